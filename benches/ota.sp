* swaldo error amplifier, open loop
.include ../cells/swaldo_bias.spice
.include ../cells/swaldo_ota.spice
.include ../cells/swaldo_dac.spice

.param vgate=1.0
.csparam vsupply={vdd}

* Supply, enable and reference
vsupply vin 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vreference vrs 0 {vref}
rreference vrs vref 1k

* Bias, amplifier and DAC at mid-scale
xbias vin 0 en vref ib_ota ib_dac ok swaldo_bias
xota vin 0 ib_ota inp vref out diode swaldo_ota
vhigh high 0 {vdd}
xdac 0 ib_dac out diode high 0 0 0 0 0 0 high high high high high swaldo_dac

* Differential input, and the output held at a gate voltage
vdiff inp vref dc 0 ac 1
vhold out 0 {vgate}

.control
set num_threads=1

* Hold out at the diode node's voltage
op
let balance_v = v(diode)
set balance = "$&balance_v"
alterparam vgate = $balance
reset
op
let vtail = v(xota.tail)
let vdiode = v(diode)
print vtail vdiode

* Transconductance and output conductance there
ac dec 10 1k 10k
let gm = mag(i(vhold))
meas ac gm1 find gm at=1k
set gm1_s = "$&gm1"
dc vhold 0.4 $&vsupply 0.002
let gout = deriv(-i(vhold))
meas dc gout_s find gout at=$balance
let gm1_us = $gm1_s*1e6
let gain_db = db($gm1_s/gout_s)
print gm1_us gain_db

* Input offset needed to hold out at source-gate drops that Mp sees in regulation
foreach drop 0.9 0.6 0.4 0.2
  let level = vsupply - $drop
  set gate_v = "$&level"
  alterparam vgate = $gate_v
  reset
  dc vdiff -0.1 0.1 0.0002
  meas dc held when i(vhold)=0
  let offset_mv = held*1000
  print offset_mv
end
.endc

.end

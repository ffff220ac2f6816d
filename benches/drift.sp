* swaldo trim code carried across the temperature range
.include ../cells/swaldo_core.spice

.param skew=5m

* Supply, reference and enable
vsupply vsup 0 {vdd}
rsupply vsup vin 0.1
vreference vrs 0 {vref}
rreference vrs vref 1k
ven ens 0 {vdd}
ren ens en 1k

* Controls held by sources, calibrating at first
vcal cals 0 {vdd}
rcal cals cal 1k
vlow lows 0 0
rstrobe lows strobe 1k

* Equalise for 50 ns at the start of each trial, as a trial's high phase does, so that the core's pass gates
* load the trial code, then release the output to integrate. eq stays low for the operating points.
veq eqs 0 dc 0 pwl(0 {vdd} 50n {vdd} 51n 0)
req eqs eq 1k
vt5 t5s 0 0
rt5 t5s t5 1k
vt4 t4s 0 0
rt4 t4s t4 1k
vt3 t3s 0 0
rt3 t3s t3 1k
vt2 t2s 0 0
rt2 t2s t2 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt0 t0s 0 0
rt0 t0s t0 1k

* The controller's input cells
xcmpin cmp 0 0 vin vin cmp_in sky130_fd_sc_hd__buf_1
xokin bias_ok 0 0 vin vin ok_in sky130_fd_sc_hd__buf_1

* Regulator with its input skewed, and a 50 uA load
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb sel inp swaldo_core
vskew inp sel dc {skew}
rload vout 0 26k

.csparam supply = {vdd}

.control
set num_threads=1
let codes = vector(2)
let outputs = vector(4)
let level = 0
let trial = 0
let bit = 0
let weight = 0
let code = 0
let index = 0
let other = 0
let out_v = 0
let diode_v = 0
let last = 0

* Find the code at each end of the range as the controller does, by deciding on out against diode
* 250 ns after the output is released
foreach temperature -40 85
  option temp = $temperature
  alter vcal dc = $&supply
  let code = 0
  let bit = 5
  while bit >= 0
    let weight = 2^bit
    let trial = code + weight
    let level = 0
    foreach position 0 1 2 3 4 5
      let level = floor(trial/2^$position) - 2*floor(trial/2^($position + 1))
      let level = level*supply
      alter vt$position dc = $&level
    end
    tran 1n 301n
    let last = length(v(xcore.out)) - 1
    let out_v = v(xcore.out)[last]
    let diode_v = v(xcore.diode)[last]
    destroy all
    echo "drift: trial $&trial, out $&out_v V, diode $&diode_v V"
    if out_v le diode_v
      let code = trial
    end
    let bit = bit - 1
  end
  let codes[index] = code
  echo "drift: code $&code at $temperature C"
  let index = index + 1
end

* Regulate at each end with its own code and with the other end's
alter vcal dc = 0
let index = 0
foreach temperature -40 85
  option temp = $temperature
  foreach which 0 1
    let other = abs($which - index)
    let trial = codes[other]
    foreach position 0 1 2 3 4 5
      let level = floor(trial/2^$position) - 2*floor(trial/2^($position + 1))
      let level = level*supply
      alter vt$position dc = $&level
    end
    op
    let outputs[2*index + $which] = v(vout)
  end
  let index = index + 1
end

* Report
let shift_cold = abs(outputs[1] - outputs[0])*1000
let shift_hot = abs(outputs[3] - outputs[2])*1000
let value = codes[0]
echo "code_cold = $&value"
let value = codes[1]
echo "code_hot = $&value"
echo "shift_cold_mv = $&shift_cold"
echo "shift_hot_mv = $&shift_hot"
let value = max(shift_cold, shift_hot)
echo "trim_drift_mv = $&value"
.endc

.end

swaldo calibration switch testbench

.include ../cells/swaldo_calsw.spice

vsup vin 0 {vdd}

* On-resistance instance
* Each terminal is held by a source through 10 Ohm, and the controls come through kit cells as in the core.
vcal cals 0 0
rcal cals calin 1k
xbcal calin 0 0 vin vin cal_h sky130_fd_sc_hd__buf_2
xical calin 0 0 vin vin cal_n sky130_fd_sc_hd__inv_2
veq eqs 0 0
req eqs eqin 1k
xbeq eqin 0 0 vin vin eq_h sky130_fd_sc_hd__buf_1
xieq eqin 0 0 vin vin eq_n sky130_fd_sc_hd__inv_1
vout outs 0 dc 1 ac 1
rout outs out 10
vgate gates 0 dc 1
rgate gates gate 10
vdiode diodes 0 dc 1
rdiode diodes diode 10
vsense senses 0 dc 1 ac 1
rsense senses sense 10
vinp inps 0 dc 1
rinp inps inp 10
vvref vrefs 0 dc {vref} ac 1
rvref vrefs vref 10
xsw vin 0 cal_h cal_n eq_h eq_n out diode gate sense vref inp swaldo_calsw

* Equaliser instance, in calibration
* out floats on 0.2 pF from 0.2 V, diode is the mirror node (5 kOhm with its gate load), and the gate is held at vin.
vcal2 cal2s 0 {vdd}
rcal2 cal2s cal2in 1k
xbcal2 cal2in 0 0 vin vin cal2_h sky130_fd_sc_hd__buf_2
xical2 cal2in 0 0 vin vin cal2_n sky130_fd_sc_hd__inv_2
veq2 eq2s 0 pulse(0 {vdd} 10n 1n 1n 100n 1)
req2 eq2s eq2in 1k
xbeq2 eq2in 0 0 vin vin eq2_h sky130_fd_sc_hd__buf_1
xieq2 eq2in 0 0 vin vin eq2_n sky130_fd_sc_hd__inv_1
cout2 out2 0 0.2p
vdiode2 diode2s 0 {vdd-0.75}
rdiode2 diode2s diode2 5k
cdiode2 diode2 0 0.5p
rgate2 vin gate2 10
cgate2 gate2 0 3p
vsense2 sense2s 0 1.2
rsense2 sense2s sense2 3k
cinp2 inp2 0 0.25p
xsw2 vin 0 cal2_h cal2_n eq2_h eq2_n out2 diode2 gate2 sense2 vref inp2 swaldo_calsw
.ic v(out2)=0.2

.csparam supply = {vdd}

.control
set num_threads=1
let omega = 2*pi*1e6
let top = 1.9
if supply lt 1.9
  let top = supply
end
let level = 0
let point = 0
let ron = vector(29)
let cap = vector(29)
let pole = vector(29)
let s3ron = vector(27)
let eqron = vector(11)
let leak = vector(29)
let inside = vector(29)
let s3vref = 0
let settle = 0
let after = 0

* Sweep S1, closed, over the gate range
* At 1 MHz the in-phase current gives Ron and the quadrature current at out gives the switch capacitance there.
echo "sweeping S1 from 0.5 V to $&top V"
while point < 29
  let level = 0.5 + (top - 0.5)*point/28
  alter vout dc = level
  alter vgate dc = level
  alter vdiode dc = level
  ac lin 1 1e6 1e6
  let ron[point] = real(v(out) - v(gate))/real(i(vgate))
  let cap[point] = imag(-i(vout))/omega
  let pole[point] = 1/(2*pi*ron[point]*(0.2e-12 + cap[point]))
  let point = point + 1
end

* Sweep S3 from sense, closed, over 0 to 1.3 V
echo "sweeping S3 from 0 V to 1.3 V"
let point = 0
while point < 27
  let level = 0.05*point
  alter vsense dc = level
  alter vinp dc = level
  ac lin 1 1e6 1e6
  let s3ron[point] = real(v(sense) - v(inp))/real(i(vinp))
  let point = point + 1
end

* Calibration state: S3 from vref, eq closed, S1 open
alter vcal dc = supply
alter veq dc = supply
alter vinp dc = 1.2
ac lin 1 1e6 1e6
let s3vref = real(v(vref) - v(inp))/real(i(vinp))

echo "sweeping eq from 0.8 V to 1.3 V"
let point = 0
while point < 11
  let level = 0.8 + 0.05*point
  alter vout dc = level
  alter vdiode dc = level
  ac lin 1 1e6 1e6
  let eqron[point] = real(v(out) - v(diode))/real(i(vdiode))
  let point = point + 1
end

* Leakage into out through S1 when open, with the gate at vin
* The figure counts out up to 0.3 V below vin, where the late decisions are taken. The top point is printed apart.
echo "sweeping S1 leakage"
alter veq dc = 0
alter vgate dc = supply
let point = 0
while point < 29
  let level = 0.5 + (top - 0.5)*point/28
  alter vout dc = level
  op
  let leak[point] = abs(i(vout))
  let inside[point] = level le supply - 0.3
  let point = point + 1
end

* Equalise for 100 ns, then release
echo "equalising out from 0.2 V"
tran 0.5n 160n
let gap = v(out2) - v(diode2)
meas tran gapin find gap at=110n > /dev/null
meas tran gapout find gap at=150n > /dev/null
let settle = gapin
let after = gapout

* Report
let value = vecmax(ron)/1e3
echo "s1_ron_kohm = $&value"
let value = vecmax(cap)*1e15
echo "s1_cap_ff = $&value"
let value = vecmin(pole)/1e6
echo "s1_pole_mhz = $&value"
let value = vecmax(leak*inside)*1e9
echo "s1_leak_na = $&value"
let value = leak[28]*1e9
echo "s1_leak_top_na = $&value"
let value = vecmax(s3ron)/1e3
echo "s3_ron_kohm = $&value"
let value = s3ron[24]/1e3
echo "s3_ron_1v2_kohm = $&value"
let value = s3vref/1e3
echo "s3_vref_ron_kohm = $&value"
let value = vecmax(eqron)/1e3
echo "eq_ron_kohm = $&value"
let value = abs(settle)*1e3
echo "eq_settle_mv = $&value"
let value = abs(after - settle)*1e3
echo "eq_inject_mv = $&value"
.endc
.end

* swaldo error amplifier, open loop
.include ../cells/swaldo_bias.spice
.include ../cells/swaldo_ota.spice
.include ../cells/swaldo_dac.spice
.include ../cells/swaldo_calsw.spice
.include ../cells/swaldo_strongarm.spice

.param vgate=1.0
.csparam supply={vdd}

* Supply, enable and reference
vsupply vin 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vreference vrs 0 {vref}
rreference vrs vref 1k

* Bias, amplifier and DAC at mid-scale
xbias vin 0 en vref ib_ota ib_dac ok 0 0 ota_tail swaldo_bias
xota vin 0 ib_ota inp inn out diode ota_tail swaldo_ota
vinn inn vref dc 0
vd5 d5 0 {vdd}
vdlow dlow 0 0
vn5 n5 0 0
vnlow nlow 0 {vdd}
xdac 0 ib_dac out diode d5 dlow dlow dlow dlow dlow n5 nlow nlow nlow nlow nlow swaldo_dac

* Differential input through the divider's source resistance, output held at a gate voltage
vdiff inps vref dc 0 ac 1
rfb inps inp 3.07k
vhold hold 0 {vgate}
lhold out hold 1e-12

* Calibration switches, comparator and wire loads, joined only for the decision noise
* S2 holds the gate at vin while calibrating, and sense is at 0 V with vout down.
vcal cal 0 {vdd}
vcaln cal_n 0 0
veq eq 0 0
veqn eq_n 0 {vdd}
vstrobe strobe 0 0
xsw vin 0 cal cal_n eq eq_n cal_out cal_diode vin 0 vrs cal_inp swaldo_calsw
xsa vin 0 strobe cal_out cal_diode cmp done swaldo_strongarm
cwout cal_out 0 20f
cwdiode cal_diode 0 20f
cwinp cal_inp 0 10f
rjoinout out cal_out 1e12 noisy=0
rjoindiode diode cal_diode 1e12 noisy=0
rjoininp inp cal_inp 1e12 noisy=0

* Park the comparator's inputs until they are joined
* Left on 1 TOhm alone, they sent every point of the DC sweeps into gmin stepping.
vpark park 0 {vdd-0.55}
rparkout cal_out park 1 noisy=0
rparkdiode cal_diode park 1 noisy=0

* Guess the bias nodes near tt until the first operating point replaces them
.param guess_pbias={vdd-0.61} guess_nbias=0.64 guess_vg={vdd-0.69} guess_rv={vref}
.param guess_vdm={vdd-0.53} guess_vtail=0.51 guess_tail=0.51 guess_mirror={vdd-0.52}
.param guess_cmpo=0.52 guess_vgood={vdd} guess_rtail=0.32 guess_rmirror={vdd-0.52}
.param guess_cmpr=0.32 guess_refgood={vdd} guess_okb=0 guess_flow={vdd}
.nodeset v(xbias.pbias)={guess_pbias} v(xbias.nbias)={guess_nbias} v(xbias.vg)={guess_vg}
+ v(xbias.rv)={guess_rv} v(xbias.vdm)={guess_vdm} v(xbias.vtail)={guess_vtail}
+ v(xbias.tail)={guess_tail} v(xbias.mirror)={guess_mirror} v(xbias.cmpo)={guess_cmpo}
+ v(xbias.vgood)={guess_vgood} v(xbias.rtail)={guess_rtail} v(xbias.rmirror)={guess_rmirror}
+ v(xbias.cmpr)={guess_cmpr} v(xbias.refgood)={guess_refgood} v(xbias.okb)={guess_okb}
+ v(xbias.flow)={guess_flow}

.control
set num_threads=1

* Mp's source-gate range, from 50 uA at ff_hot (0.16 V) to 5 mA at ss_cold (0.90 V), from the loop bench
let drops = vector(3)
let drops[0] = 0.16
let drops[1] = 0.53
let drops[2] = 0.90
let gains = vector(3)
let offsets = vector(3)
let held = vector(2)
let point = 0
let side = 0
let level = 0

* Hold out at the diode node's voltage
op
let balance_v = v(diode)
set balance = "$&balance_v"
alterparam vgate = $balance

* Seed the later analyses with this bias point
* In ngspice's HSPICE mode every DC sweep point starts cold, and from a cold start the bias
* loops need gmin stepping, up to 2 s a point at ff, 1.98 V, -40 C. Nodesets taken from this
* operating point let each point converge directly.
foreach node pbias nbias vg rv vdm vtail tail mirror cmpo vgood rtail rmirror cmpr refgood okb flow
  let guess = v(xbias.$node)
  set guess_v = "$&guess"
  alterparam guess_$node = $guess_v
end
reset
op
let vtail = v(ota_tail)
let vdiode = v(diode)
print vtail vdiode

* Transconductance, mirror pole and fb pole there
ac dec 40 1k 1g
let gm = mag(i(vhold)/v(inp))
meas ac gm1 find gm at=1k
let mirror = db(v(diode)/v(inp))
meas ac mirror_low find mirror at=1k
let mirror_edge = mirror_low - 3.0103
meas ac mirror_pole when mirror=mirror_edge fall=1
let fb = db(v(inp))
let fb_edge = -3.0103
meas ac fb_pole when fb=fb_edge fall=1
let gm1_us = gm1*1e6
let mirror_pole_mhz = mirror_pole/1e6
let fb_pole_mhz = fb_pole/1e6
print gm1_us mirror_pole_mhz fb_pole_mhz

* Trim step at the balance point, from the ends of the code range, then mid-scale again
* Each analysis starts a new plot, so the values carried across are kept in variables.
set high = "$&supply"
set transconductance = "$&gm1"
alter @vd5[dc] = 0
alter @vn5[dc] = $high
op
let zero = i(vhold)
set zero = "$&zero"
alter @vd5[dc] = $high
alter @vdlow[dc] = $high
alter @vn5[dc] = 0
alter @vnlow[dc] = 0
op
let trim_step_mv = abs(i(vhold) - $zero)/(63*$transconductance)*1000
print trim_step_mv
set step = "$&trim_step_mv"
alter @vdlow[dc] = 0
alter @vnlow[dc] = $high

* Offset that holds out 10 mV either side of each point of the range; the gain is the slope
while point < 3
  let side = 0
  while side < 2
    let level = supply - drops[point] + 0.02*side - 0.01
    set gate_v = "$&level"
    alterparam vgate = $gate_v
    reset
    dc vdiff -0.04 0.04 0.0005
    meas dc crossing when i(vhold)=0
    let held[side] = crossing
    let side = side + 1
  end
  let gains[point] = db(0.02/abs(held[1] - held[0]))
  let offsets[point] = (held[0] + held[1])*500
  let point = point + 1
end

* Report
let value = gains[0]
echo "gain_top_db = $&value"
let value = gains[1]
echo "gain_mid_db = $&value"
let value = gains[2]
echo "gain_bottom_db = $&value"
let value = vecmin(gains)
echo "gain_db = $&value"
let value = offsets[0]
echo "offset_top_mv = $&value"
let value = offsets[1]
echo "offset_mid_mv = $&value"
let value = offsets[2]
echo "offset_bottom_mv = $&value"

* Join the calibration loads, put both inputs on vref through S3 and release out at the balance point
* The hold's inductor keeps out's operating point and leaves the node free at every frequency analysed.
alterparam vgate = $balance
reset
alter rfb = 1e12
alter @rfb[noisy] = 0
alter @vdiff[acmag] = 0
alter @vinn[acmag] = 1
alter rjoinout = 1m
alter rjoindiode = 1m
alter rjoininp = 1m
alter rparkout = 1e12
alter rparkdiode = 1e12
alter lhold = 1e6

* Leave out the reference's 1 kOhm source resistance, which is the bench's and not the regulator's
alter @rreference[noisy] = 0
op

* Measure the released output's gain and pole
ac dec 20 1k 100meg
let cal_response = mag(v(out) - v(diode))
meas ac cal_gain find cal_response at=1k
let cal_response_db = db(cal_response)
let cal_edge = db(cal_gain) - 3.0103
meas ac cal_pole when cal_response_db=cal_edge fall=1
set gain_released = "$&cal_gain"
set pole_released = "$&cal_pole"

* Integrate the decision noise at the OTA input, from 30 kHz to 100 MHz
* A decision reads out 250 ns after eq opens, when the output pole still leaves a = exp(-250 ns/tau)
* of the way to go. The decision's gain is then 1 - a of the DC gain, and the output noise counts with
* the weight |1 - a exp(-j 2 pi f 250 ns)|^2. Noise below 30 kHz, 1/(2 pi e^0.577 3 us), moves the same
* bit of two searches 3 us apart alike. KLU aborts .noise, so this analysis uses Sparse.
option sparse
destroy all
noise v(out,diode) vinn dec 100 30k 100meg
setplot noise1
let remaining = exp(-2*pi*$pole_released*250n)
let weight = 1 - 2*remaining*cos(2*pi*frequency*250n) + remaining*remaining
let spread = integ(weight*onoise_spectrum*onoise_spectrum)
let last = length(frequency) - 1
let decision_noise_uv = sqrt(spread[$&last])/($gain_released*(1 - remaining))*1e6
print decision_noise_uv

* Estimate the chance of a third and a fourth search
* Two searches differ with a chance of 2 sigma/(sqrt(pi) step) for offsets spread evenly over a step.
* The noise of each search is independent of the others', so once two searches differ the third
* repeats the second's code half the time.
let third_search_pct = 200*decision_noise_uv/(sqrt(pi)*$step*1000)
let fourth_search_pct = third_search_pct/2
print third_search_pct fourth_search_pct
.endc

.end

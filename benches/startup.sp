* swaldo power-up with the controller acting
.include ../cells/swaldo_core.spice
.include controller.inc

.param rload=26k ramp=0 moving=0

* Supply steady, or ramping over 20 us with en tied to it
vsupply vsup 0 pwl(0 {ramp ? 0 : vdd} 20u {vdd})
rsupply vsup vin 0.1
ven ens 0 pwl(0 0 {ramp ? 20u : 1u} {ramp ? vdd : 0} {ramp ? 20.005u : 1.005u} {vdd})
ren ens en 1k

* Reference and 2 MHz clock
vreference vrs 0 {vref}
rreference vrs vref 1k
vclock clks 0 pulse(0 {vdd} 0 3n 3n 247n 500n)
rclock clks clk 100

* Controller, regulator and load
xctrl clk en bias_ok cmp cal eq strobe t5 t4 t3 t2 t1 t0 ready swaldo_controller
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb sel inp swaldo_core
rload vout 0 {rload}

* Input skew, zero or ramping through the calibration
* The ramp moves the offset by 3 mV in each 3 us search, about nine trim steps, so no two searches agree
* and the controller takes its fourth, the longest power-up that it allows. At half that rate two searches
* at ss_cold both ended on code 32, one of them clipped there by its own first decision.
vskew inp sel pwl(0 0 1u {moving ? -6m : 0} 13u {moving ? 6m : 0})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run en at 50 uA, en at 5 mA, the rail ramp at 1 mA, and en at 50 uA with the skew ramping, each to
* 40 us after en. The reference is up from the start, so the rail ramp also shows what the reference feeds
* an unpowered core.
foreach case 1 2 3 4
  if $case = 1
    alterparam rload=26k
    alterparam ramp=0
    alterparam moving=0
    set stop = 41u
    echo "stop 41e-6 rload 26e3 ground 1" > startup_{$case}.case
  end
  if $case = 2
    alterparam rload=260
    alterparam ramp=0
    alterparam moving=0
    set stop = 41u
    echo "stop 41e-6 rload 260 heavy_ground 1" > startup_{$case}.case
  end
  if $case = 3
    alterparam rload=1.3k
    alterparam ramp=1
    alterparam moving=0
    set stop = 60u
    echo "stop 60e-6 rload 1.3e3 ramp 20e-6" > startup_{$case}.case
  end
  if $case = 4
    alterparam rload=26k
    alterparam ramp=0
    alterparam moving=1
    set stop = 41u
    echo "stop 41e-6 rload 26e3 moving 1" > startup_{$case}.case
  end
  reset
  save v(vout) v(ready) v(en) v(vin) i(vsupply) i(vreference) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  echo "startup: case $case"
  tran 5n $stop 0 20n
  wrdata startup_{$case}.txt v(vout) v(ready) v(en) v(vin) i(vsupply) i(vreference) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  destroy all
end
.endc

.end

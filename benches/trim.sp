* swaldo trim check with a skewed input
.include ../cells/swaldo_core.spice
.include controller.inc

.param skew=0 late=0 steps=0

* Supply, reference, clock and enable
* The late reference jumps to 0.6 vref at 3.5 us and ramps to vref at 33.5 us, so that it is still rising
* while the first search runs at every corner.
vsupply vsup 0 {vdd}
rsupply vsup vin 0.1
vreference vrs 0 pwl(0 {late ? 0 : vref} 3u {late ? 0 : vref} 3.5u {late ? 0.6*vref : vref} 33.5u {vref})
rreference vrs vref 1k
vclock clks 0 pulse(0 {vdd} 0 3n 3n 247n 500n)
rclock clks clk 100
ven ens 0 pwl(0 0 1u 0 1.005u {vdd})
ren ens en 1k

* Controller, regulator and a 50 uA load
* The skew source sits between S3 and the OTA input, so it acts as the pair's offset in both phases.
xctrl clk en bias_ok cmp cal eq strobe t5 t4 t3 t2 t1 t0 ready swaldo_controller
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb sel inp swaldo_core
vskew inp sel dc {skew}
rload vout 0 26k

* Plateaus at 0.3, 1 and 5 mA from 22 us in the stepped runs, after the longest calibration of four searches
iload vout 0 pwl(0 0 22u 0 22.2u {steps ? 0.25m : 0} 26u {steps ? 0.25m : 0} 26.2u {steps ? 0.95m : 0}
+ 30u {steps ? 0.95m : 0} 30.2u {steps ? 4.95m : 0} 34u {steps ? 4.95m : 0})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power up as drawn and skewed +5 mV, each stepping through the load plateaus after calibration
* Then skewed -8 mV, skewed +5 mV with the comparator's input device 3 sigma off each way, and skewed
* -8 mV with the reference late. The comparator's offset is 12 mV rms in 20 mismatch samples of the
* strongarm bench at tt, so 3 sigma is 36 mV.
foreach run 0 1 2 3 4 5
  set skew = 5e-3
  set shift = 0
  set late = 0
  set steps = 0
  set stop = 22e-6
  if $run = 0
    set skew = 0
    set steps = 1
    set stop = 34e-6
  end
  if $run = 1
    set steps = 1
    set stop = 34e-6
  end
  if $run = 2
    set skew = -8e-3
  end
  if $run = 3
    set shift = 1
  end
  if $run = 4
    set shift = -1
  end
  if $run = 5
    set skew = -8e-3
    set late = 1
    set stop = 42e-6
  end
  alterparam skew = $skew
  alterparam late = $late
  alterparam steps = $steps
  reset
  let base = @m.xcore.xsa.xinp.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let moved = base + $shift*36e-3
  alter @m.xcore.xsa.xinp.msky130_fd_pr__nfet_01v8_lvt[delvto] = moved
  save v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  echo "trim: run $run, skew $skew V, comparator shifted $shift sigma, late reference $late, load steps $steps"
  tran 5n $stop 0 20n
  if $steps = 1
    echo "skew $skew light 22e-6 load1 3e-4 end1 26e-6 load2 1e-3 end2 30e-6 load3 5e-3 end3 34e-6 stop $stop" > trim_{$run}.case
  else
    echo "skew $skew shift $shift late $late stop $stop" > trim_{$run}.case
  end
  wrdata trim_{$run}.txt v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  destroy all
end
.endc

.end

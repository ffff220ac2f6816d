* swaldo trim check with a skewed input
.include ../cells/swaldo_core.spice
.include controller.inc

.param skew=0 late=0

* Supply, reference, clock and enable
* The late reference ramps from 3 to 9 us, after en. Each run lasts 40 us after en or more.
vsupply vsup 0 {vdd}
rsupply vsup vin 0.1
vreference vrs 0 pwl(0 {late ? 0 : vref} 3u {late ? 0 : vref} 9u {vref})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power up as drawn and with the input skewed 5 mV either way
* Then, skewed +5 mV, with the comparator's input device 3 sigma off each way, and with the reference late
* The comparator's offset is 12 mV rms in 20 mismatch samples of the strongarm bench at tt, so 3 sigma is 36 mV.
foreach run 0 1 2 3 4 5
  set skew = 5e-3
  set shift = 0
  set late = 0
  set stop = 41e-6
  if $run = 0
    set skew = 0
  end
  if $run = 2
    set skew = -5e-3
  end
  if $run = 3
    set shift = 1
  end
  if $run = 4
    set shift = -1
  end
  if $run = 5
    set late = 1
    set stop = 50e-6
  end
  alterparam skew = $skew
  alterparam late = $late
  reset
  let base = @m.xcore.xsa.xinp.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let moved = base + $shift*36e-3
  alter @m.xcore.xsa.xinp.msky130_fd_pr__nfet_01v8_lvt[delvto] = moved
  save v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  echo "trim: run $run, skew $skew V, comparator shifted $shift sigma, late reference $late"
  tran 5n $stop
  echo "skew $skew shift $shift late $late stop $stop" > trim_{$run}.case
  wrdata trim_{$run}.txt v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  destroy all
end
.endc

.end

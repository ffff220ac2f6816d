* swaldo trim check with a skewed input pair
.include ../cells/swaldo_core.spice
.include controller.inc


* Supply, reference, clock and enable
vsupply vsup 0 {vdd}
rsupply vsup vin 0.1
vreference vrs 0 {vref}
rreference vrs vref 1k
vclock clks 0 pulse(0 {vdd} 0 3n 3n 247n 500n)
rclock clks clk 100
ven ens 0 pwl(0 0 1u 0 1.005u {vdd})
ren ens en 1k

* Controller, regulator and a 50 uA load
xctrl clk en bias_ok cmp cal eq strobe t5 t4 t3 t2 t1 t0 ready swaldo_controller
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb inp inp swaldo_core
rload vout 0 26k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Power up as drawn, then with the fb input device's threshold 5 mV up and 5 mV down
foreach skew 0 5e-3 -5e-3
  reset
  let base = @m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[delvto]
  let shifted = base + $skew
  alter @m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8[delvto] = shifted
  save v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  echo "trim: input pair skewed by $skew V"
  tran 5n 20u
  echo "skew $skew stop 20e-6" > trim_{$skew}.case
  wrdata trim_{$skew}.txt v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
  destroy all
end
.endc

.end

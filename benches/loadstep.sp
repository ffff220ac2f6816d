* swaldo load step, 0.1 to 5 mA in 200 ns
.include ../cells/swaldo_core.spice
.include regulating.inc

* Regulator and load
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb inp inp swaldo_core
iload vout 0 pwl(0 100u 4u 100u 4.2u 5m 10u 5m 10.2u 100u 16u 100u)

.control
set num_threads=1
save v(vout)
tran 2n 16u
wrdata loadstep.txt v(vout)
meas tran before find v(vout) at=3.9u
meas tran lowest min v(vout) from=4u to=10u
meas tran loaded find v(vout) at=9.9u
meas tran highest max v(vout) from=10u to=16u
meas tran after find v(vout) at=15.9u
let undershoot_mv = (before - lowest)*1000
let overshoot_mv = (highest - after)*1000
let load_reg_mv = (before - loaded)*1000
print undershoot_mv overshoot_mv load_reg_mv
.endc

.end

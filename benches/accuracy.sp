* swaldo output error over line and load, calibrated and at mid-scale
.include ../cells/swaldo_core.spice
.include controller.inc

* Supply: calibrate at the corner's rail, then step through 1.98 and 1.62 V
vsupply vsup 0 pwl(0 {vdd} 18u {vdd} 18.5u 1.98 26u 1.98 26.5u 1.62 34u 1.62 34.5u 1.98 42u 1.98 42.5u 1.62 50u 1.62)
rsupply vsup vin 0.1

* Reference, clock and enable
vreference vrs 0 {vref}
rreference vrs vref 1k
vclock clks 0 pulse(0 {vdd} 0 3n 3n 247n 500n)
rclock clks clk 100
ven ens 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren ens en 1k

* Controller, and kit gates that force mid-scale from 34 us
xctrl clk en bias_ok cmp cal eq strobe c5 c4 c3 c2 c1 c0 ready swaldo_controller
vforce forces 0 pwl(0 0 34u 0 34.005u {vdd})
rforce forces force 1k
xf5 force c5 0 0 vin vin t5 sky130_fd_sc_hd__or2_1
xf4 force c4 0 0 vin vin t4 sky130_fd_sc_hd__and2b_1
xf3 force c3 0 0 vin vin t3 sky130_fd_sc_hd__and2b_1
xf2 force c2 0 0 vin vin t2 sky130_fd_sc_hd__and2b_1
xf1 force c1 0 0 vin vin t1 sky130_fd_sc_hd__and2b_1
xf0 force c0 0 0 vin vin t0 sky130_fd_sc_hd__and2b_1

* Regulator; 50 uA in the resistor, 4.95 mA more on the heavy plateaus
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb inp inp swaldo_core
rload vout 0 26k
iload vout 0 pwl(0 0 22u 0 22.5u 4.95m 30u 4.95m 30.5u 0 38u 0 38.5u 4.95m 46u 4.95m 46.5u 0 50u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(ready)
* Step at most 50 ns. Between the clock edges a longer step changes no figure, and the clock edges
* set the step while calibrating.
echo "accuracy: calibration, then eight plateaus, 50 us"
tran 5n 50u 0 50n
wrdata accuracy.txt v(vout) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(ready)

* Name the last microsecond of each plateau and when to read the code
echo "window 21e-6 22e-6 trimmed" > accuracy.case
echo "window 25e-6 26e-6 trimmed" >> accuracy.case
echo "window 29e-6 30e-6 trimmed" >> accuracy.case
echo "window 33e-6 34e-6 trimmed" >> accuracy.case
echo "window 37e-6 38e-6 untrimmed" >> accuracy.case
echo "window 41e-6 42e-6 untrimmed" >> accuracy.case
echo "window 45e-6 46e-6 untrimmed" >> accuracy.case
echo "window 49e-6 50e-6 untrimmed" >> accuracy.case
echo "code 32e-6" >> accuracy.case
.endc

.end

* swaldo controller smoke bench
.include controller.inc

.csparam vhalf={vdd/2}

* Feed the rail
vsupply vin 0 {vdd}

* Drive the 2 MHz clock
vclock clk_source 0 pulse(0 {vdd} 0 3n 3n 247n 500n)
rclock clk_source clk 1k
cclock clk 0 10f                                  $ wire load estimate and clock pin

* Drop enable for 1 us in the middle of the first search
ven en_source 0 pwl(0 0 1.13u 0 1.133u {vdd} 5.13u {vdd} 5.133u 0 6.13u 0 6.133u {vdd})
ren en_source en 1k
cen en 0 5f                                       $ wire load estimate and input pin

* Drop bias_ok for 1 us once the restarted calibration is done
vok ok_source 0 pwl(0 0 0.3u 0 0.303u {vdd} 23.23u {vdd} 23.233u 0 24.23u 0 24.233u {vdd})
rok ok_source ok_a 1k
cok ok_a 0 5f                                     $ wire load estimate
xbok ok_a 0 0 vin vin bias_ok sky130_fd_sc_hd__buf_1
cbias_ok bias_ok 0 5f                             $ wire load estimate and input pin

* Run the controller in d_cosim
xctrl clk en bias_ok cmp cal eq strobe t5 t4 t3 t2 t1 t0 ready swaldo_controller

* Buffer its outputs on vin, as the core does
xbcal cal 0 0 vin vin cal_h sky130_fd_sc_hd__buf_2
xical cal 0 0 vin vin cal_n sky130_fd_sc_hd__inv_2
xbeq eq 0 0 vin vin eq_h sky130_fd_sc_hd__buf_1
xieq eq 0 0 vin vin eq_n sky130_fd_sc_hd__inv_1
xbstrobe strobe 0 0 vin vin strobe_h sky130_fd_sc_hd__buf_2
xbt5 t5 0 0 vin vin d5 sky130_fd_sc_hd__buf_1
xit5 t5 0 0 vin vin n5 sky130_fd_sc_hd__inv_1
xbt4 t4 0 0 vin vin d4 sky130_fd_sc_hd__buf_1
xit4 t4 0 0 vin vin n4 sky130_fd_sc_hd__inv_1
xbt3 t3 0 0 vin vin d3 sky130_fd_sc_hd__buf_1
xit3 t3 0 0 vin vin n3 sky130_fd_sc_hd__inv_1
xbt2 t2 0 0 vin vin d2 sky130_fd_sc_hd__buf_1
xit2 t2 0 0 vin vin n2 sky130_fd_sc_hd__inv_1
xbt1 t1 0 0 vin vin d1 sky130_fd_sc_hd__buf_1
xit1 t1 0 0 vin vin n1 sky130_fd_sc_hd__inv_1
xbt0 t0 0 0 vin vin d0 sky130_fd_sc_hd__buf_1
xit0 t0 0 0 vin vin n0 sky130_fd_sc_hd__inv_1
xbready ready 0 0 vin vin ready_h sky130_fd_sc_hd__buf_1

* Load the buffers with their next stages
ccal_h cal_h 0 30f                                $ switch gates S2 S3 and wire, estimate
ccal_n cal_n 0 40f                                $ switch gates S1 S3 and the pass clamp, estimate
ceq_h eq_h 0 10f                                  $ equalising switch and wire, estimate
ceq_n eq_n 0 10f                                  $ equalising switch and wire, estimate
cstrobe_h strobe_h 0 40f                          $ StrongARM clocked devices and wire, estimate
cd5 d5 0 10f                                      $ DAC steering gates and wire, estimate
cn5 n5 0 10f
cd4 d4 0 10f
cn4 n4 0 10f
cd3 d3 0 10f
cn3 n3 0 10f
cd2 d2 0 10f
cn2 n2 0 10f
cd1 d1 0 10f
cn1 n1 0 10f
cd0 d0 0 10f
cn0 n0 0 10f
cready_h ready_h 0 10f                            $ test pin wire, estimate

* Stand in for the comparator and its SR latch
* Decide high when the buffered code is above 19, and hold the decision from
* one rising strobe to the next. Each search then lands on 19 (010011)
* through decisions 1 0 1 1 0 0 from the MSB down, so the second search agrees
* with the first and the controller stops after two.
* The code is taken 125 ns into each low phase, while the output integrates,
* because at the strobe trim already shows the next trial.
bdecide decide 0 v = {vdd} * ((v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4 + v(d1)*2 + v(d0)) > 19.5 * {vdd})
ain_cmp [decide strobe_h clk] [decide_d strobe_h_d clk_d] to_bench_logic
amid clk_d mid_d integrating
ahold decide_d mid_d null null held_d null decision_latch
alatch held_d strobe_h_d null null cmp_latch_d null decision_latch
.model integrating d_inverter rise_delay=125n fall_delay=125n
.model decision_latch d_dff clk_delay=200p ic=0
.model to_bench_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_bench_logic dac_bridge out_low=0 out_high={vdd} t_rise=300p t_fall=300p
aout_cmp [cmp_latch_d] [cmp_a_source] from_bench_logic
rcmp cmp_a_source cmp_a 1k
ccmp_a cmp_a 0 5f                                 $ wire load estimate
xbcmp cmp_a 0 0 vin vin cmp sky130_fd_sc_hd__buf_1
ccmp cmp 0 5f                                     $ wire load estimate and input pin

.control
set num_threads=1
save v(en) v(bias_ok) v(ready_h) v(strobe_h) v(cal_h) v(eq_h) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
echo "ctrl: running 42 us with the controller in d_cosim"
tran 20n 42u

* Time each calibration after its restart
meas tran en_restart when v(en)=$&vhalf rise=2
meas tran ready_first when v(ready_h)=$&vhalf rise=1
meas tran ok_restart when v(bias_ok)=$&vhalf rise=2
meas tran ready_second when v(ready_h)=$&vhalf rise=2
let ready_us = (ready_first - en_restart) * 1e6
let rerun_us = (ready_second - ok_restart) * 1e6

* Read the code in reset, after the first calibration and at the end
let code = (v(d5) gt vhalf)*32 + (v(d4) gt vhalf)*16 + (v(d3) gt vhalf)*8 + (v(d2) gt vhalf)*4 + (v(d1) gt vhalf)*2 + (v(d0) gt vhalf)
meas tran start_cal min v(cal_h) from=0 to=1u
meas tran reset_code find code at=6u
meas tran reset_cal find v(cal_h) at=6u
meas tran reset_eq find v(eq_h) at=6u
meas tran trim_code find code at=22u
let rerun_code = code[length(code) - 1]

* Count strobe pulses from the restart to ready
let high = v(strobe_h) gt vhalf
let points = length(high)
let rising = high[1, points - 1] gt high[0, points - 2]
let window = (time[1, points - 1] gt en_restart) * (time[1, points - 1] lt ready_first + 1u)
let strobes = mean(rising * window) * (points - 1)

* Check the reset state from the operating point on and while en is low
let reset_ok = (start_cal gt vhalf) * (reset_code eq 0) * (reset_cal gt vhalf) * (reset_eq lt vhalf)

print ready_us
print strobes
print reset_ok
print rerun_us
print rerun_code
echo "ctrl: done"
.endc

.end

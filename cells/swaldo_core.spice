* swaldo analog top

.subckt swaldo_core vin vss vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb sense sel inp

* Buffer the controller's outputs on vin
xbcal cal vss vss vin vin cal_h sky130_fd_sc_hd__buf_2
xical cal vss vss vin vin cal_n sky130_fd_sc_hd__inv_2
xbstrobe strobe vss vss vin vin strobe_h sky130_fd_sc_hd__buf_2

* Hold eq off until the comparator has decided
* The comparator is strobed on the clock edge that starts the next equalisation, so while strobe is high
* and the latch has not set its done flag, eq is held off. The two delay cells let the hold-off rise
* first at ss_cold (one was 0.1 ns short of it there), and keep the switch closed until the trim
* register has taken the decision at the falling edge.
xdeq1 eq vss vss vin vin eq_delay sky130_fd_sc_hd__dlygate4sd3_1
xdeq2 eq_delay vss vss vin vin eq_late sky130_fd_sc_hd__dlygate4sd3_1
xwait done strobe vss vss vin vin deciding sky130_fd_sc_hd__and2b_1
xgeq deciding eq_late vss vss vin vin eq_go sky130_fd_sc_hd__and2b_1
xbeq eq_go vss vss vin vin eq_h sky130_fd_sc_hd__buf_1
xieq eq_go vss vss vin vin eq_n sky130_fd_sc_hd__inv_1

* Hold the trim code outside the equalisation
* The controller sets the next trial bit, and the decided bit from cmp, on the same clock edge that strobes
* the comparator. Transparent latches pass the code only while eq is applied, or once calibrated, so the
* DAC's switches never move while the latch decides or while the output integrates.
xopen eq_go cal_h vss vss vin vin code_open sky130_fd_sc_hd__or2b_1
xlt5 t5 code_open vss vss vin vin l5 sky130_fd_sc_hd__dlxtp_1
xlt4 t4 code_open vss vss vin vin l4 sky130_fd_sc_hd__dlxtp_1
xlt3 t3 code_open vss vss vin vin l3 sky130_fd_sc_hd__dlxtp_1
xlt2 t2 code_open vss vss vin vin l2 sky130_fd_sc_hd__dlxtp_1
xlt1 t1 code_open vss vss vin vin l1 sky130_fd_sc_hd__dlxtp_1
xlt0 t0 code_open vss vss vin vin l0 sky130_fd_sc_hd__dlxtp_1

xbt5 l5 vss vss vin vin d5 sky130_fd_sc_hd__buf_1
xit5 l5 vss vss vin vin n5 sky130_fd_sc_hd__inv_1
xbt4 l4 vss vss vin vin d4 sky130_fd_sc_hd__buf_1
xit4 l4 vss vss vin vin n4 sky130_fd_sc_hd__inv_1
xbt3 l3 vss vss vin vin d3 sky130_fd_sc_hd__buf_1
xit3 l3 vss vss vin vin n3 sky130_fd_sc_hd__inv_1
xbt2 l2 vss vss vin vin d2 sky130_fd_sc_hd__buf_1
xit2 l2 vss vss vin vin n2 sky130_fd_sc_hd__inv_1
xbt1 l1 vss vss vin vin d1 sky130_fd_sc_hd__buf_1
xit1 l1 vss vss vin vin n1 sky130_fd_sc_hd__inv_1
xbt0 l0 vss vss vin vin d0 sky130_fd_sc_hd__buf_1
xit0 l0 vss vss vin vin n0 sky130_fd_sc_hd__inv_1

* Buffer the outputs to the controller
xbcmp cmp_a vss vss vin vin cmp sky130_fd_sc_hd__buf_1
xbok ok_a vss vss vin vin bias_ok sky130_fd_sc_hd__buf_1

* Bias and error amplifier
xbias vin vss en vref ib_ota ib_dac ok_a boost boost_dac ota_tail swaldo_bias
xota vin vss ib_ota inp vref out diode ota_tail swaldo_ota
xdac vss ib_dac out diode d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0 swaldo_dac

* Calibration switches and comparator
xsw vin vss cal_h cal_n eq_h eq_n out diode gate sense vref sel swaldo_calsw
xsa vin vss strobe_h out diode cmp_a done swaldo_strongarm

* Pass device, Miller network and output
xpass vin gate vout rep cal_n b boost boost_dac swaldo_pass
xcomp vss gate vout rep cx b swaldo_comp
xdiv vout fb vss swaldo_divider
xcout vout vss swaldo_cout

* Wire load estimates between the blocks
cwgate gate vss 50f $ OTA and S1 to the pass device and Cc
cwout out vss 20f $ OTA output to S1, the DAC and the comparator
cwdiode diode vss 20f $ mirror diode to the DAC and the comparator
cwfb fb vss 20f $ divider tap to S3
cwinp inp vss 10f $ S3 to the OTA input
cwvout vout vss 100f $ output bus from the pass device to the divider and Miller network

.ends swaldo_core

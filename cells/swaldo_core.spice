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
* the comparator. A pass gate on each bit lets the code through only while eq is applied, or once
* calibrated, so the DAC's switches never move while the latch decides or while the output integrates.
* Each bit is held on its buffers' gates for at most one low phase and one decision, about 250 ns.
xopen eq_go cal_h vss vss vin vin code_open sky130_fd_sc_hd__or2b_1
xhold code_open vss vss vin vin code_hold sky130_fd_sc_hd__inv_1
xpn5 l5 code_open t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes a logic level
xpp5 l5 code_hold t5 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regular Vt, since its gate swings the full rail
xpn4 l4 code_open t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp4 l4 code_hold t4 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn3 l3 code_open t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp3 l3 code_hold t3 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn2 l2 code_open t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp2 l2 code_hold t2 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn1 l1 code_open t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp1 l1 code_hold t1 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn0 l0 code_open t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp0 l0 code_hold t0 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

* swaldo pass device

.subckt swaldo_pass vin gate vout rep cal_n b boost boost_dac

* Pass device and its 1:60 replica
xmp vout gate vin vin sky130_fd_pr__pfet_01v8_lvt w=1440 l=0.6 nf=120 ad=418 as=421 pd=1510 ps=1534 $ carries 5 mA at ss_cold with the gate near 0.75 V, and its 0.6 um length keeps the gate 0.2 V below vin at ff_hot and light load
xmrep rep gate vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=2 ad=7.0 as=10.4 pd=25.2 ps=49.2 $ two of Mp's 12 um fingers, N = 60

* Boost replicas, one of Mp's fingers each
xmb mb gate vin vin sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ I(Mp)/120, to the OTA tail
xmbd mbd gate vin vin sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ I(Mp)/120, to the DAC reference

* Hold both drains at vout
xmbc boost b mb mb sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one finger of Mzb at its current density
xmbdc boost_dac b mbd mbd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Hold Mp off while calibrating
xms2 gate cal_n vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 3 pF to vin within 100 ns

* Wire load estimates
cwgate gate vin 60f $ gate bus over the pass device's n-well
cwrep rep vin 10f
cwboost boost vin 10f
cwboostd boost_dac vin 10f

.ends swaldo_pass

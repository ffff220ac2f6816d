* swaldo calibration switches

.subckt swaldo_calsw vin vss cal cal_n eq eq_n out diode gate sense vref inp

* S1, OTA output to pass gate
* The PMOS half is split in two, and in calibration the shunt pulls their common node to vss. Then the gate,
* which sits at vin in calibration, leaks into vss instead of out, and the out-side PMOS has its gate above
* its source. A single lvt PMOS put 1.3 uA into out at ff_hot, ten times the trim LSB.
xs1n out cal_n gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries the low end of the gate range
xs1pa mid cal gate vin sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ two in series, 4.2 kOhm worst with xs1n at ss_cold
xs1pb out cal mid vin sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1shunt mid cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only sinks leakage

* S3, OTA input from sense in regulation
xs3sn inp cal_n sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ passes fb from 0 V at start-up
xs3sp inp cal sense vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 3.4 kOhm worst, near 1 kOhm at 1.2 V

* S3, OTA input from vref in calibration
* The PMOS's drain diffusion sits in an n-well on vin, so a reference that is up before the rail would
* forward-bias it. The series resistor limits that current below 1 uA, and once the rail is up a PMOS with
* its well on vref bypasses the resistor, so the input is not left on 1.6 MOhm to recover from kickback.
xrv1 vref rv1 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ twenty in series, 1.6 MOhm at tt
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv3 rv2 rv3 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv4 rv3 rv4 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv5 rv4 rv5 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv6 rv5 rv6 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv7 rv6 rv7 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv8 rv7 rv8 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv9 rv8 rv9 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv10 rv9 rv10 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv11 rv10 rv11 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv12 rv11 rv12 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv13 rv12 rv13 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv14 rv13 rv14 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv15 rv14 rv15 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv16 rv15 rv16 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv17 rv16 rv17 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv18 rv17 rv18 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv19 rv18 rv19 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrv20 rv19 vrefr vss sky130_fd_pr__res_high_po w=0.35 l=80
xbyp vrefr bypass vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.2 V of drive, under 20 kOhm; long, so it leaks little while off
xbyu bypass vin vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the bypass off until vin nears vref; outdrives xbyd
xbyd bypass vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, turns the bypass on once xbyu is off
xs3rn inp cal vrefr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static node, a few kOhm is enough
xs3rp inp cal_n vrefr vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Equaliser, out to diode
xeqn out eq diode vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 35 kOhm worst, settles 0.2 pF in 50 ns
xeqp out eq_n diode vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches xeqn, 1 to 2.5 mV injected into 0.2 pF

* Wire load estimates
cwout out vss 5f
cwgate gate vss 10f
cwmid mid vss 5f
cwinp inp vss 5f
cwsense sense vss 5f
cwvref vrefr vss 5f
cwbypass bypass vss 2f
cwdiode diode vss 5f
cwcal cal vss 10f
cwcaln cal_n vss 10f
cweq eq vss 5f
cweqn eq_n vss 5f

.ends swaldo_calsw

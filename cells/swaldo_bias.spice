* swaldo bias and supply good

.subckt swaldo_bias vin vss en vref ib_ota ib_dac bias_ok boost boost_dac ota_tail

* Beta multiplier core
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for low Vds sensitivity

* K = 4 units
xn2a pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2d pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 nbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.625 uA
xp2 pbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference unit

* Degeneration, three in series set 0.625 uA
xr1 degen deg1 vss sky130_fd_pr__res_high_po w=0.35 l=33
xr2 deg1 deg2 vss sky130_fd_pr__res_high_po w=0.35 l=33
xr3 deg2 vss vss sky130_fd_pr__res_high_po w=0.35 l=33

* OTA tail reference, three units
xo1 ib_ota pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I0 of 44 uA at tt, for 26 dB at 100 kHz and 50 uA at ss_hot
xo2 ib_ota pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3 ib_ota pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Boost into the OTA tail, seven times Mb's current
xbn1 boost boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of two units, the OTA tail's own size
xbn2 boost boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt1 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fourteen units in parallel with the tail, 270 uA at 5 mA and tt
xbt2 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt3 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt4 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt5 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt6 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt7 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt8 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt9 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt10 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt11 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt12 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt13 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt14 ota_tail boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Boost to the DAC reference, Mbd's current over 19.0
* The share sets how the trim step follows gm1 as the tail grows. It is set by the trim bench's
* 5 mA case, which errs low at ss_cold and high at ff_hot by about equal amounts.
xdn1 boost_dac boost_dac vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2 boost_dac boost_dac vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3 boost_dac boost_dac vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn4 boost_dac boost_dac vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn5 boost_dac boost_dac vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdno dac_boost_mirror boost_dac vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=2 ad=0.3 as=0.3 pd=2.68 ps=2.68
xdpd dac_boost_mirror dac_boost_mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpo ib_dac dac_boost_mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC reference from vref across a resistor
* The trim step at the OTA input is Iu/gm1. The beta multiplier sets gm1 near ln(K)/R, flat in temperature,
* so Iu comes from vref over the same resistor type rather than from the bias, whose current grows with T.
xvn1 vdm rv vtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rv on the diode side
xvn2 vg vref vtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, a few mV of offset
xvm1 vdm vdm vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.62 V
xvm2 vg vdm vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.62 V
xvt vtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xvp1 rv vg vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units carry 1.31 uA at tt
xvp2 rv vg vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvp3 rv vg vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvd1 ib_dac vg vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 0.87 uA, for a step of 0.33 to 0.35 mV at I0 and a range of 10.5 mV each way
xvd2 ib_dac vg vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc vg rv sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.25 pF Miller; 0.5 pF slewed too slowly to start within 2 us
xvoff vg en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xrd1 rv rd1 vss sky130_fd_pr__res_high_po w=0.35 l=76 $ twelve in series, 0.92 MOhm; same type as the bias resistor
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd10 rd9 rd10 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.35 l=76
xrd12 rd11 vss vss sky130_fd_pr__res_high_po w=0.35 l=76

* Enable
xeni enb en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xenin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoffp pbias en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage

* Start-up
* The kick pulls pbias down while down is high, and down falls once two nbias units
* outdraw the weak pull-up. The MIM cap lifts down on a fast rail ramp, before the
* long pull-up stack conducts.
xpre down en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ presets the kick while off

* Weak pull-up
xpu1 pu1 enb vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 pu2 enb pu1 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu3 pu3 enb pu2 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu4 down enb pu3 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcup down vin sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 75 fF, lifts down on a fast rail ramp

* Pull-down, two units beat the pull-up
xpda down nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdb down nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick
xkick pbias down kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits the kick overshoot
xkicken kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the kick while off

* Bias-up flag
xflp flow pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit
xfln flow down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Supply divider of 43 units, tap at 34/43 of vin, rising trip near 1.52 V
xdv1 vin dv1 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv2 dv1 dv2 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv3 dv2 dv3 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv4 dv3 dv4 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv5 dv4 dv5 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv6 dv5 dv6 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv7 dv6 dv7 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv8 dv7 dv8 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv9 dv8 tap vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv10 tap dv10 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv11 dv10 dv11 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv12 dv11 dv12 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv13 dv12 dv13 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv14 dv13 dv14 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv15 dv14 dv15 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv16 dv15 dv16 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv17 dv16 dv17 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv18 dv17 dv18 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv19 dv18 dv19 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv20 dv19 dv20 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv21 dv20 dv21 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv22 dv21 dv22 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv23 dv22 dv23 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv24 dv23 dv24 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv25 dv24 dv25 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv26 dv25 dv26 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv27 dv26 dv27 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv28 dv27 dv28 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv29 dv28 dv29 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv30 dv29 dv30 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv31 dv30 dv31 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv32 dv31 dv32 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv33 dv32 dv33 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv34 dv33 dv34 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv35 dv34 dv35 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv36 dv35 dv36 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv37 dv36 dv37 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv38 dv37 dv38 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv39 dv38 dv39 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv40 dv39 dv40 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv41 dv40 dv41 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv42 dv41 dv42 vss sky130_fd_pr__res_high_po w=0.35 l=42
xdv43 dv42 dvbot vss sky130_fd_pr__res_high_po w=0.35 l=42

* Divider switch
xdven dvbot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.2% of the divider

* Hysteresis, tap at 34/41 of vin while bias_ok is high, falling trip near 1.45 V
xhys dv2 okb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small against 2 units

* Comparator, cmpo low when the tap is above vref
xcin cmpo tap tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 for offset
xcref mirror vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 for offset
xcmd mirror mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.45 V
xcmo cmpo mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.45 V
xctail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xcoff cmpo en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage

* Reference-present comparator, cmpr low when vref is above the tap at 22/43 of vin
* The tap sits at 0.83 to 1.06 V over the supply range, so calibration waits for the reference.
xrin cmpr vref rtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 for offset
xrref rmirror dv21 rtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 for offset
xrmd rmirror rmirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.45 V
xrmo cmpr rmirror vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.45 V
xrtail rtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xroff cmpr en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xrcmp cmpr vin sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, holds cmpr high through a fast rail ramp
xr2p refgood cmpr vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outdrives the sink
xr2n refgood nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter unit
xr2off refgood down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Second stage
xccmp cmpo vin sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, holds cmpo high through a fast rail ramp
xc2p vgood cmpo vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outdrives the sink, long for low leakage
xc2n vgood nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about a quarter unit
xc2off vgood down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Output gate
* Every input reads bad while the bias is down, since down clears flow, vgood and refgood,
* so bias_ok stays low through a rail ramp. The MIM caps hold cmpo and okb near vin
* while their pull-ups carry no current yet.
xgp1 okb en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xgp2 okb flow vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xgp3 okb vgood vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xgp4 okb refgood vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage

* Pull-down stack of four
xgn1 okb en gn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 gn1 flow gn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn3 gn2 vgood gn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn4 gn3 refgood vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Output
xcokb okb vin sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, holds okb high through a fast rail ramp
xokp bias_ok okb vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
xokn bias_ok okb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds bias_ok low on a fast rail ramp

* Wire load estimates
cw1 pbias vss 20f
cw2 nbias vss 10f
cw3 degen vss 5f
cw4 ib_ota vss 10f
cw5 ib_dac vss 10f
cw6 down vss 5f
cw7 flow vss 5f
cw8 tap vss 10f
cw9 cmpo vss 5f
cw10 vgood vss 5f
cw11 okb vss 5f
cw12 bias_ok vss 10f
cw13 enb vss 5f
cw14 vg vss 5f
cw15 rv vss 10f
cw16 cmpr vss 5f
cw17 refgood vss 5f
cw18 boost vss 10f
cw19 boost_dac vss 10f
cw20 dac_boost_mirror vss 5f

.ends swaldo_bias

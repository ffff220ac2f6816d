* swaldo StrongARM comparator

.subckt swaldo_strongarm vin vss clk inp inn cmp done

* Tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regular Vt, off with clk low
xinp p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 um2, offset small against the OTA's gain
xinn q inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kickback compensation
* Each input drives two devices with drain and source tied, one on clk and one on done. The short one on clk
* lifts the input as clk rises, ahead of the pair pulling it down, and its size balances the two over the
* decision, so the high-impedance inp and the slower inn come out even. A full 2/0.5 copy there left inp up to
* 12 mV high at the decision. The one on done returns the rest of the pair's charge once the latch has decided,
* so inp is not left 17 mV low for the next trial.
xkinp clk inp clk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkinn clk inn clk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdinp done inp done vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkdinn done inn done vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decision flag, high once set or reset is high
xdonep1 donemid set vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdonep2 doneb reset donemid vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdonen1 doneb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdonen2 doneb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdoneip done doneb vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 1 um long, off with the full supply across it while idle
xdonein done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cross-coupled latch
xnx x y p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xny y x q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx x y vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, regenerates from 1.62 V at ss_cold
xpy y x vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, regenerates from 1.62 V at ss_cold

* Reset while clk is low
xrx x clk vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, resets over the whole low phase
xry y clk vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp p clk vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrq q clk vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverters
* They give x and y equal loads whatever the latch holds. Driving the latch gates directly made the decision
* follow the stored state by more than 0.5 mV.
xisetn set x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisetp set x vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regular Vt for low leakage at ff_hot
xiresetn reset y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiresetp reset y vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regular Vt for low leakage at ff_hot

* SR latch, NOR pair, holds cmp until the next decision
xcmpn1 cmp reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpn2 cmp cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpp1 cmps reset vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regular Vt for low leakage at ff_hot
xcmpp2 cmp cmpb cmps vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcmpbn1 cmpb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpbn2 cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpbp1 cmpbs set vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcmpbp2 cmpb cmp cmpbs vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Wire load estimates
cwinp inp vss 3f
cwinn inn vss 3f
cwclk clk vss 5f
cwtail tail vss 2f
cwp p vss 2f
cwq q vss 2f
cwx x vss 3f
cwy y vss 3f
cwset set vss 2f
cwreset reset vss 2f
cwcmp cmp vss 5f
cwcmpb cmpb vss 3f
cwdoneb doneb vss 2f
cwdone done vss 3f

.ends swaldo_strongarm

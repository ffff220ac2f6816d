* swaldo error amplifier

.subckt swaldo_ota vin vss ib inp inn out diode

* Tail mirror, 1:24 from the bias
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA reference unit
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=24 ad=7.0 as=7.5 pd=31 ps=33.5 $ 24 units, 60 uA at tt; 18 left psrr_100k at 25.4 dB at ss_hot

* Input pair, fb on the diode side
xm1 diode inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 $ weak inversion, 465 uS at 30 uA; L 4 for gain, 320 um2 for offset, fb pole 42 MHz
xm2 out inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 $ same as xm1

* Mirror
xm3 diode diode vin vin sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=12 ad=34.8 as=40.6 pd=244 ps=284 $ deep weak inversion, for what gain is left with 0.16 V across xm4; mirror pole 27 MHz
xm4 out diode vin vin sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=12 ad=34.8 as=40.6 pd=244 ps=284 $ L 2 for gain and supply rejection

.ends swaldo_ota

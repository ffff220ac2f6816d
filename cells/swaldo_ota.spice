* swaldo error amplifier

.subckt swaldo_ota vin vss ib inp inn out diode tail

* Tail mirror, 1:24 from the bias
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.87 uA reference unit at tt
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=24 ad=7.0 as=7.5 pd=31 ps=33.5 $ sets I0 to 44 uA at tt, and the boost adds to it at tail

* Input pair in weak inversion at I0, fb on the diode side
xm1 diode inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 $ 4 um long for gain and 320 um2 for offset, which leaves the fb pole near 42 MHz
xm2 out inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 $ same as xm1

* Mirror
xm3 diode diode vin vin sky130_fd_pr__pfet_01v8_lvt w=240 l=3 nf=12 ad=34.8 as=40.6 pd=244 ps=284 $ deep weak inversion at I0, for what gain is left with 0.16 V across xm4
xm4 out diode vin vin sky130_fd_pr__pfet_01v8_lvt w=240 l=3 nf=12 ad=34.8 as=40.6 pd=244 ps=284 $ L 3 for gain with the boosted tail, which sets psrr_dc at 5 mA

.ends swaldo_ota

* swaldo error amplifier

.subckt swaldo_ota vin vss ib inp inn out diode

* Tail mirror, 1:18 from the bias
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA reference unit
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=18 ad=10.4 as=11.6 pd=46.4 ps=50.4 $ 18 units, 45 uA at tt

* Input pair, fb on the diode side
xm1 diode inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=29.0 pd=84.6 ps=104.6 $ 430 uS at 22 uA; L 2 for gain and supply rejection, 160 um2 for offset
xm2 out inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=29.0 pd=84.6 ps=104.6 $ same as xm1

* Mirror
xm3 diode diode vin vin sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=12 ad=69.6 as=81.2 pd=247 ps=287 $ near near weak inversion, so out swings to 0.15 V below vin
xm4 out diode vin vin sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=12 ad=69.6 as=81.2 pd=247 ps=287 $ L 2 sets the gain and the supply rejection at ss_cold

* Wire load estimates
cwout out vss 15f
cwdiode diode vss 15f
cwtail tail vss 10f
cwinp inp vss 10f

.ends swaldo_ota

* swaldo Miller network

.subckt swaldo_comp vss gate vout rep x b

* Miller capacitor, top plate on the gate
xcc1 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 11 units of 1.82 pF, Cc = 20 pF
xcc2 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc9 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc11 gate x sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Nulling device on the output side
xmz x b vout vout sky130_fd_pr__pfet_01v8_lvt w=180 l=0.6 nf=15 ad=24.4 as=27.8 pd=182.7 ps=206.4 $ in triode, where Rz gm(Mp) = (W/L)p / (W/L)z = 8 in strong inversion and 8.7 to 9.8 over the loads at tt
xmzb b b vout vout sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=2 ad=7.0 as=10.4 pd=25.2 ps=49.2 $ Mp/60 at Mp's current density, sets node B

* Replica cascode, holds rep at vout
xmcas d1 b rep rep sky130_fd_pr__pfet_01v8_lvt w=24 l=0.6 nf=2 ad=7.0 as=10.4 pd=25.2 ps=49.2 $ matches Mzb, so rep sits at vout

* Iz mirror
xmn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=8.7 pd=21.2 ps=41.2 $ 100 uA at 5 mA load with 0.2 V of Vds
xmn2 b d1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=8.7 pd=21.2 ps=41.2 $ same as xmn1

.ends swaldo_comp

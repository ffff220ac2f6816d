* swaldo output capacitor
* Typed out by cells/swaldo_cout.py; edit that script, not this file.

.subckt swaldo_cout vout vss

* 110 units of 1.82 pF, top plate on vout
xc1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc21 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc23 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc25 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc27 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc29 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc31 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc32 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc33 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc34 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc35 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc36 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc37 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc38 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc39 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc40 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc41 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc42 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc43 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc44 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc45 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc46 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc47 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc48 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc49 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc50 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc51 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc52 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc53 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc54 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc55 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc56 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc57 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc58 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc59 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc60 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc61 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc62 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc63 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc64 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc65 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc66 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc67 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc68 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc69 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc70 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc71 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc72 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc73 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc74 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc75 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc76 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc77 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc78 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc79 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc80 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc81 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc82 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc83 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc84 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc85 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc86 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc87 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc88 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc89 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc90 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc91 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc92 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc93 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc94 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc95 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc96 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc97 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc98 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc99 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc100 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc101 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc102 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc103 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc104 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc105 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc106 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc107 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc108 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc109 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc110 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Wire load estimate
cwout vout vss 0.5p $ output bus across the array

.ends swaldo_cout

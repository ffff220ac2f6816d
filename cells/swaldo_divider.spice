* swaldo feedback divider

.subckt swaldo_divider vout fb vss

* One unit above fb, twelve below
xr1 vout fb vss sky130_fd_pr__res_high_po w=2.85 l=28 $ 3.33 kOhm unit, 30 uA string; 80 um2 for ratio matching
xr2 fb n2 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr9 n8 n9 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr10 n9 n10 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr11 n10 n11 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr12 n11 n12 vss sky130_fd_pr__res_high_po w=2.85 l=28
xr13 n12 vss vss sky130_fd_pr__res_high_po w=2.85 l=28

* Wire load estimate
cwfb fb vss 20f

.ends swaldo_divider

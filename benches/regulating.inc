* Supply, reference and static controls for a regulating core

* Supply and reference
vsupply vsup 0 {vdd}
rsupply vsup vin 0.1
vreference vrs 0 {vref}
rreference vrs vref 1k

* Controls: enabled, loop closed, mid-scale trim
ven ens 0 {vdd}
ren ens en 1k
vlow lows 0 0
rcal lows cal 1k
req lows eq 1k
rstrobe lows strobe 1k
vhigh highs 0 {vdd}
rt5 highs t5 1k
rt4 lows t4 1k
rt3 lows t3 1k
rt2 lows t2 1k
rt1 lows t1 1k
rt0 lows t0 1k

* The controller's input cells
xcmpin cmp 0 0 vin vin cmp_in sky130_fd_sc_hd__buf_1
xokin bias_ok 0 0 vin vin ok_in sky130_fd_sc_hd__buf_1

* swaldo model parameters of the pass device, Miller network and output
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* Pass device with its Miller network, vout held, at a 50 uA load
vsupl vinl 0 {vdd}
xpassl vinl gatel voutpl repl vinl bl 0 0 swaldo_pass
xcompl 0 gatel voutcl repl xl bl swaldo_comp
vsensel voutpl voutl 0
vsensecl voutcl voutl 0
voutl voutl 0 1.30
vgatel gatel 0 1.0
ixl voutl xl 0

* The same at a 5 mA load
vsuph vinh 0 {vdd}
xpassh vinh gateh voutph reph vinh bh 0 0 swaldo_pass
xcomph 0 gateh voutch reph xh bh swaldo_comp
vsenseh voutph vouth 0
vsensech voutch vouth 0
vouth vouth 0 1.30
vgateh gateh 0 1.0
ixh vouth xh 0

* Divider and output capacitor
vdiv voutd 0 1.30
xdiv voutd fbd 0 swaldo_divider
vcout voutc 0 1.30
xcout voutc 0 swaldo_cout

.csparam supply={vdd}

.control
set num_threads=1
let omega = 2*pi*100e3

* Divider ratio and load
op
let beta = v(fbd)/1.30
echo "beta = $&beta"
let g_div = -i(vdiv)/1.30
echo "g_div = $&g_div"

* Find the gate that carries each load with the divider's current, sweeping down from off
let i_light = 50u + 1.30*g_div
let i_heavy = 5m + 1.30*g_div
echo "i_light = $&i_light"
echo "i_heavy = $&i_heavy"
set ilight = "$&i_light"
set iheavy = "$&i_heavy"
dc vgatel 2.0 0.5 -1m
meas dc gate_light find v(gatel) when i(vsensel)=$ilight
set light = "$&gate_light"
echo "gate_light = $light"
dc vgateh 2.0 0.5 -1m
meas dc gate_heavy find v(gateh) when i(vsenseh)=$iheavy
set heavy = "$&gate_heavy"
echo "gate_heavy = $heavy"
alter @vgatel[dc] = $light
alter @vgateh[dc] = $heavy

* Drive the gate
alter @vgatel[acmag] = 1
alter @vgateh[acmag] = 1
alter @vcout[acmag] = 1
ac lin 1 100k 100k
let gm_light = -real(i(vsensel))
echo "gm_light = $&gm_light"
let gm_heavy = -real(i(vsenseh))
echo "gm_heavy = $&gm_heavy"
let cgd_light = imag(i(vsensel))/omega
echo "cgd_light = $&cgd_light"
let cgd_heavy = imag(i(vsenseh))/omega
echo "cgd_heavy = $&cgd_heavy"
let miller_light = imag(i(vsensecl))/omega
echo "miller_light = $&miller_light"
let miller_heavy = imag(i(vsensech))/omega
echo "miller_heavy = $&miller_heavy"
let cgs_light = -imag(i(vgatel))/omega - cgd_light - miller_light
echo "cgs_light = $&cgs_light"
let cgs_heavy = -imag(i(vgateh))/omega - cgd_heavy - miller_heavy
echo "cgs_heavy = $&cgs_heavy"
let c_out = -imag(i(vcout))/omega
echo "c_out = $&c_out"
alter @vgatel[acmag] = 0
alter @vgateh[acmag] = 0
alter @vcout[acmag] = 0

* Drive vout
alter @voutl[acmag] = 1
alter @vouth[acmag] = 1
ac lin 1 100k 100k
let gds_light = -real(i(vsensel))
echo "gds_light = $&gds_light"
let gds_heavy = -real(i(vsenseh))
echo "gds_heavy = $&gds_heavy"
alter @voutl[acmag] = 0
alter @vouth[acmag] = 0

* Drive node x, where Rz meets Cc
alter @ixl[acmag] = 1
alter @ixh[acmag] = 1
ac lin 1 100k 100k
let rz_light = 1/real(1/(v(xl) - v(voutl)))
echo "rz_light = $&rz_light"
let rz_heavy = 1/real(1/(v(xh) - v(vouth)))
echo "rz_heavy = $&rz_heavy"
let cc_light = imag(1/(v(xl) - v(voutl)))/omega
echo "cc_light = $&cc_light"
let cc_heavy = imag(1/(v(xh) - v(vouth)))/omega
echo "cc_heavy = $&cc_heavy"

.endc

.end

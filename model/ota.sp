* swaldo model parameters of the error amplifier
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include gates.spice

* Error amplifier with its bias, DAC and boost, output held at the gate for 50 uA
* The pass device sits at the same gate on a supply of its own, so that the supply
* and output drives below reach the amplifier alone.
vsupl vinl 0 {vdd}
venl enl 0 {vdd}
vrefl vrefl 0 {vref}
xbiasl vinl 0 enl vrefl ibsl ibdl okl boostl boostdl btl swaldo_bias
vibl ibsl ibl 0
vbtl btl taill 0
xotal vinl vssl ibl inpl vrefl outl diodel taill swaldo_ota
vtaill vssl 0 0
vdiffl inpl vrefl 0
vholdl outl 0 {gate_light}
xdacl 0 ibdl outl diodel d5 dlow dlow dlow dlow dlow n5 nlow nlow nlow nlow nlow swaldo_dac
vpasssl pvinl 0 {vdd}
vpgatel pgatel 0 {gate_light}
xpassl pvinl pgatel pvoutl prepl pvinl pbl boostl boostdl swaldo_pass
xcompl 0 pgatel pvoutl prepl pxl pbl swaldo_comp
vpvoutl pvoutl 0 1.30

* The same at the gate for 5 mA
vsuph vinh 0 {vdd}
venh enh 0 {vdd}
vrefh vrefh 0 {vref}
xbiash vinh 0 enh vrefh ibsh ibdh okh boosth boostdh bth swaldo_bias
vibh ibsh ibh 0
vbth bth tailh 0
xotah vinh vssh ibh inph vrefh outh diodeh tailh swaldo_ota
vtailh vssh 0 0
vdiffh inph vrefh 0
vholdh outh 0 {gate_heavy}
xdach 0 ibdh outh diodeh d5 dlow dlow dlow dlow dlow n5 nlow nlow nlow nlow nlow swaldo_dac
vpasssh pvinh 0 {vdd}
vpgateh pgateh 0 {gate_heavy}
xpassh pvinh pgateh pvouth preph pvinh pbh boosth boostdh swaldo_pass
xcomph 0 pgateh pvouth preph pxh pbh swaldo_comp
vpvouth pvouth 0 1.30

* The same calibrating, with the pass device held off and no boost
vsupc vinc 0 {vdd}
venc enc 0 {vdd}
vrefc vrefc 0 {vref}
xbiasc vinc 0 enc vrefc ibsc ibdc okc boostc boostdc btc swaldo_bias
vibc ibsc ibc 0
vbtc btc tailc 0
xotac vinc vssc ibc inpc vrefc outc diodec tailc swaldo_ota
vtailc vssc 0 0
vdiffc inpc vrefc 0
vholdc outc 0 {gate_light}
xdacc 0 ibdc outc diodec d5 dlow dlow dlow dlow dlow n5 nlow nlow nlow nlow nlow swaldo_dac
vpasssc pvinc 0 {vdd}
xpassc pvinc pvinc pvoutc prepc pvinc pbc boostc boostdc swaldo_pass
xcompc 0 pvinc pvoutc prepc pxc pbc swaldo_comp
vpvoutc pvoutc 0 1.30

* Trim code, mid-scale to start
vd5 d5 0 {vdd}
vdlow dlow 0 0
vn5 n5 0 0
vnlow nlow 0 {vdd}

.csparam supply={vdd}

.control
set num_threads=1
set supply = "$&supply"

* Tail current, the pair's share of the OTA's vss current and the boost, and the output current at mid-scale
op
let tail_calibrating = i(vtailc) - i(vibc) - i(vbtc)
echo "tail_calibrating = $&tail_calibrating"
let tail_light = i(vtaill) - i(vibl) - i(vbtl)
echo "tail_light = $&tail_light"
let tail_heavy = i(vtailh) - i(vibh) - i(vbth)
echo "tail_heavy = $&tail_heavy"
let mid_heavy = i(vholdh)
echo "mid_heavy = $&mid_heavy"

* Trim step from the ends of the code range
alter @vd5[dc] = 0
alter @vn5[dc] = $supply
op
let zero_calibrating = i(vholdc)
echo "zero_calibrating = $&zero_calibrating"
let zero_heavy = i(vholdh)
echo "zero_heavy = $&zero_heavy"
alter @vd5[dc] = $supply
alter @vdlow[dc] = $supply
alter @vn5[dc] = 0
alter @vnlow[dc] = 0
op
let full_calibrating = i(vholdc)
echo "full_calibrating = $&full_calibrating"
let full_heavy = i(vholdh)
echo "full_heavy = $&full_heavy"
alter @vdlow[dc] = 0
alter @vnlow[dc] = $supply

* Drive the input
alter @vdiffc[acmag] = 1
alter @vdiffl[acmag] = 1
alter @vdiffh[acmag] = 1
ac lin 1 100k 100k
let gm1_calibrating = real(i(vholdc))
echo "gm1_calibrating = $&gm1_calibrating"
let gm1_light = real(i(vholdl))
echo "gm1_light = $&gm1_light"
let gm1_heavy = real(i(vholdh))
echo "gm1_heavy = $&gm1_heavy"
alter @vdiffc[acmag] = 0
alter @vdiffl[acmag] = 0
alter @vdiffh[acmag] = 0

* Drive the output
alter @vholdl[acmag] = 1
alter @vholdh[acmag] = 1
ac lin 1 100k 100k
let go_light = -real(i(vholdl))
echo "go_light = $&go_light"
let go_heavy = -real(i(vholdh))
echo "go_heavy = $&go_heavy"
alter @vholdl[acmag] = 0
alter @vholdh[acmag] = 0

* Drive the supply
alter @vsupl[acmag] = 1
alter @vsuph[acmag] = 1
ac lin 1 100k 100k
let gsup_light = real(i(vholdl))
echo "gsup_light = $&gsup_light"
let gsup_heavy = real(i(vholdh))
echo "gsup_heavy = $&gsup_heavy"

.endc

.end

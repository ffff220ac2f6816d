* swaldo model parameters of the error amplifier
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include gates.spice

* Error amplifier with its bias and DAC, output held at the gate for 50 uA
vsupl vinl 0 {vdd}
venl enl 0 {vdd}
vrefl vrefl 0 {vref}
xbiasl vinl 0 enl vrefl ibl ibdl okl swaldo_bias
xotal vinl taill ibl inpl vrefl outl diodel swaldo_ota
vtaill taill 0 0
vdiffl inpl vrefl 0
vholdl outl 0 {gate_light}
xdacl 0 ibdl outl diodel d5 dlow dlow dlow dlow dlow n5 nlow nlow nlow nlow nlow swaldo_dac

* The same at the gate for 5 mA
vsuph vinh 0 {vdd}
venh enh 0 {vdd}
vrefh vrefh 0 {vref}
xbiash vinh 0 enh vrefh ibh ibdh okh swaldo_bias
xotah vinh tailh ibh inph vrefh outh diodeh swaldo_ota
vtailh tailh 0 0
vdiffh inph vrefh 0
vholdh outh 0 {gate_heavy}
xdach 0 ibdh outh diodeh d5 dlow dlow dlow dlow dlow n5 nlow nlow nlow nlow nlow swaldo_dac

* Trim code, mid-scale to start
vd5 d5 0 {vdd}
vdlow dlow 0 0
vn5 n5 0 0
vnlow nlow 0 {vdd}

.csparam supply={vdd}

.control
set num_threads=1
set supply = "$&supply"

* Tail current and output current at mid-scale
op
let tail_light = i(vtaill)
echo "tail_light = $&tail_light"
let tail_heavy = i(vtailh)
echo "tail_heavy = $&tail_heavy"
let mid_heavy = i(vholdh)
echo "mid_heavy = $&mid_heavy"

* Trim step from the ends of the code range
alter @vd5[dc] = 0
alter @vn5[dc] = $supply
op
let zero_heavy = i(vholdh)
echo "zero_heavy = $&zero_heavy"
alter @vd5[dc] = $supply
alter @vdlow[dc] = $supply
alter @vn5[dc] = 0
alter @vnlow[dc] = 0
op
let full_heavy = i(vholdh)
echo "full_heavy = $&full_heavy"
alter @vdlow[dc] = 0
alter @vnlow[dc] = $supply

* Drive the input
alter @vdiffl[acmag] = 1
alter @vdiffh[acmag] = 1
ac lin 1 100k 100k
let gm1_light = real(i(vholdl))
echo "gm1_light = $&gm1_light"
let gm1_heavy = real(i(vholdh))
echo "gm1_heavy = $&gm1_heavy"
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

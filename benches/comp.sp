swaldo Miller network testbench
.include ../cells/swaldo_comp.spice
.include ../cells/swaldo_pass.spice

* Bias a copy for gm at 50 uA
vsupgl vsupgl 0 {vdd}
rsupgl vsupgl vingl 0.1
xpassgl vingl gategl voutpgl repgl vingl bgl 0 0 swaldo_pass
xcompgl 0 gategl voutgl repgl xgl bgl swaldo_comp
vsensegl voutpgl voutgl 0
voutgl voutsgl 0 1.30
routgl voutsgl voutgl 0.1
iloadgl voutgl 0 50u
vgategl gategl 0 dc 1.0 ac 1

* Bias a copy for Rz at 50 uA
vsuprl vsuprl 0 {vdd}
rsuprl vsuprl vinrl 0.1
xpassrl vinrl gaterl voutprl reprl vinrl brl 0 0 swaldo_pass
xcomprl 0 gaterl voutrl reprl xrl brl swaldo_comp
vsenserl voutprl voutrl 0
voutrl voutsrl 0 1.30
routrl voutsrl voutrl 0.1
iloadrl voutrl 0 50u
vgaterl gaterl 0 1.0
iacrl voutrl xrl dc 0 ac 1

* Bias a copy for gm at 5 mA
vsupgh vsupgh 0 {vdd}
rsupgh vsupgh vingh 0.1
xpassgh vingh gategh voutpgh repgh vingh bgh 0 0 swaldo_pass
xcompgh 0 gategh voutgh repgh xgh bgh swaldo_comp
vsensegh voutpgh voutgh 0
voutgh voutsgh 0 1.30
routgh voutsgh voutgh 0.1
iloadgh voutgh 0 5m
vgategh gategh 0 dc 1.0 ac 1

* Bias a copy for Rz at 5 mA
vsuprh vsuprh 0 {vdd}
rsuprh vsuprh vinrh 0.1
xpassrh vinrh gaterh voutprh reprh vinrh brh 0 0 swaldo_pass
xcomprh 0 gaterh voutrh reprh xrh brh swaldo_comp
vsenserh voutprh voutrh 0
voutrh voutsrh 0 1.30
routrh voutsrh voutrh 0.1
iloadrh voutrh 0 5m
vgaterh gaterh 0 1.0
iacrh voutrh xrh dc 0 ac 1

.control
set num_threads=1

* Find the gate that carries each load, sweeping down from off
dc vgategl 2.0 0.5 -1m
meas dc gate_light find v(gategl) when i(vsensegl)=50u
set gate_light = $&gate_light
dc vgategh 2.0 0.5 -1m
meas dc gate_heavy find v(gategh) when i(vsensegh)=5m
set gate_heavy = $&gate_heavy

* Hold both copies of each load there
alter @vgategl[dc] = $gate_light
alter @vgaterl[dc] = $gate_light
alter @vgategh[dc] = $gate_heavy
alter @vgaterh[dc] = $gate_heavy
op
let mp_light_ua = i(vsensegl)*1e6
let mp_heavy_ua = i(vsensegh)*1e6
let rep_light_mv = (v(reprl) - v(voutrl))*1000
let rep_heavy_mv = (v(reprh) - v(voutrh))*1000
print mp_light_ua mp_heavy_ua rep_light_mv rep_heavy_mv

* Compare the source-gate voltages of Mp and of Mz
let vsg_mp_light_mv = (v(vinrl) - v(gaterl))*1000
let vsg_mz_light_mv = (v(voutrl) - v(brl))*1000
let vsg_mp_heavy_mv = (v(vinrh) - v(gaterh))*1000
let vsg_mz_heavy_mv = (v(voutrh) - v(brh))*1000
print vsg_mp_light_mv vsg_mz_light_mv vsg_mp_heavy_mv vsg_mz_heavy_mv

* Measure at 1 kHz, where Cc is far above Rz
ac lin 1 1k 1k

* Take gm from Mp's drain current over its own source-gate swing
let gm_light = -real(i(vsensegl)/(v(gategl) - v(vingl)))
let gm_heavy = -real(i(vsensegh)/(v(gategh) - v(vingh)))

* Take Rz from 1 A driven from vout into x
let rz_light = real(v(xrl) - v(voutrl))
let rz_heavy = real(v(xrh) - v(voutrh))

* Judge the product against its aim of 9.4
let rz_gm_light = rz_light*gm_light
let rz_gm_heavy = rz_heavy*gm_heavy
let error_light = abs(rz_gm_light/9.4 - 1)*100
let error_heavy = abs(rz_gm_heavy/9.4 - 1)*100
let rz_tracking = error_light
if error_heavy > error_light
  let rz_tracking = error_heavy
end

let value = rz_light/1000
echo "rz_light_kohm = $&value"
let value = rz_heavy/1000
echo "rz_heavy_kohm = $&value"
let value = gm_light*1000
echo "gm_light_ms = $&value"
let value = gm_heavy*1000
echo "gm_heavy_ms = $&value"
echo "rz_gm_light = $&rz_gm_light"
echo "rz_gm_heavy = $&rz_gm_heavy"
echo "rz_tracking_pct = $&rz_tracking"
.endc

.end

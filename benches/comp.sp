swaldo Miller network testbench
.include ../cells/swaldo_comp.spice

* Bias one copy at 50 uA of load, where the replica gives Iz = 0.833 uA
vinl vin 0 {vdd}
voutl voutls 0 1.30
routl voutls voutl 10
vgatel gatels 0 1.0
rgatel gatels gatel 1k
izl vin repl 0.833u
iacl voutl xl dc 0 ac 1
xcompl 0 gatel voutl repl xl swaldo_comp

* Bias another at 5 mA, with Iz = 83.3 uA
vouth vouths 0 1.30
routh vouths vouth 10
vgateh gatehs 0 1.0
rgateh gatehs gateh 1k
izh vin reph 83.3u
iach vouth xh dc 0 ac 1
xcomph 0 gateh vouth reph xh swaldo_comp

.control
set num_threads=1

* Find where the cascode holds rep
op
let rep_light_mv = (v(repl) - v(voutl))*1000
let rep_heavy_mv = (v(reph) - v(vouth))*1000
print rep_light_mv rep_heavy_mv

* Measure Rz with 1 A from vout into x at 1 kHz, where Cc is far above Rz
ac lin 1 1k 1k
let rz_light = real(v(xl) - v(voutl))
let rz_heavy = real(v(xh) - v(vouth))
let value = rz_light/1000
echo "rz_light_kohm = $&value"
let value = rz_heavy/1000
echo "rz_heavy_kohm = $&value"
.endc

.end

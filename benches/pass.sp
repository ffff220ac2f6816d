* swaldo pass device replicas
.include ../cells/swaldo_pass.spice
.include ../cells/swaldo_comp.spice

* Pass device with its Miller network, vout held at 1.30 V
vsupply vin 0 {vdd}
vgate gate 0 1.0
xpass vin gate drain rep vin b boost boost_dac swaldo_pass
xcomp 0 gate vout rep x b swaldo_comp
vsense drain vout 0
vout vout 0 1.30

* Replica outputs into NMOS diodes like the bias block's
vsenseb boost nb 0
xnb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsensed boost_dac nd 0
xnd1 nd nd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 nd nd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
let ratios = vector(12)
let point = 0

* Sweep the gate down from off and read both replicas where Mp carries each load
dc vgate 2.0 0.5 -1m
let mb = i(vsenseb)*120/i(vsense)
let mbd = i(vsensed)*120/i(vsense)
foreach load 50u 100u 300u 1m 2.5m 5m
  meas dc ratio_b find mb when i(vsense)=$load
  meas dc ratio_d find mbd when i(vsense)=$load
  echo "pass: I(Mb) 120/I(Mp) $&ratio_b and I(Mbd) 120/I(Mp) $&ratio_d at $load"
  let ratios[point] = ratio_b
  let ratios[point + 1] = ratio_d
  let point = point + 2
end

* Report the ends and the worst distance from 1
let value = ratios[0]
echo "mb_ratio_light = $&value"
let value = ratios[10]
echo "mb_ratio_heavy = $&value"
let value = ratios[1]
echo "mbd_ratio_light = $&value"
let value = ratios[11]
echo "mbd_ratio_heavy = $&value"
let value = vecmax(abs(ratios - 1))*100
echo "replica_error_pct = $&value"
.endc

.end

* swaldo loop stability
.include ../cells/swaldo_core.spice

.param iload=50u

.include regulating.inc

* Regulator and load
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb sense inp inp swaldo_core
iload vout 0 {iload}

* Tian probe between the divider and the OTA's feedback input
vprobe sense fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* Test current through Mz alone, from vout into node X
irz vout xcore.cx dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let products = vector(6)
let point = 0
let gmp = 0
let rz = 0
foreach load 50u 100u 300u 1m 2.5m 5m
  alterparam iload=$load
  reset
  op
  let vgate = v(xcore.gate)
  let vdiode = v(xcore.diode)
  let vout_op = v(vout)
  let gmp = @m.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
  print vout_op vgate vdiode gmp

  * Rz from a test current into X at 1 kHz, where Cc is far above it
  alter @irz[acmag] = 1
  ac lin 1 1k 1k
  let rz = real(v(xcore.cx) - v(vout))
  let products[point] = rz*gmp
  echo "loop: Rz $&rz Ohm, gm(Mp) $&gmp S at $load"
  alter @irz[acmag] = 0
  let point = point + 1

  * Inject a voltage, then a current, at the break
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 100 1g
  set vplot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 100 1g

  * Keep both injections for the loop gain
  let vfb = {$vplot}.v(fb)
  let vsense = {$vplot}.v(sense)
  let iprobe = i(vprobe)
  wrdata loop_{$load}.txt vfb vsense iprobe
  destroy all
end

* Report Rz gm(Mp) at both ends and its worst distance from the aim of 9.4, 0.75 of the value that puts the zero on the output pole
let value = products[0]
echo "rz_gm_light = $&value"
let value = products[5]
echo "rz_gm_heavy = $&value"
let value = vecmax(abs(products/9.4 - 1))*100
echo "rz_tracking_pct = $&value"
.endc

.end

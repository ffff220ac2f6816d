* swaldo loop stability below the rated load
.include ../../cells/swaldo_core.spice

.param iload=10u

.include ../../benches/regulating.inc

* Regulator and load
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb sense inp inp swaldo_core
iload vout 0 {iload}

* Tian probe between the divider and the OTA's feedback input
vprobe sense fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach load 0 10u
  alterparam iload=$load
  reset
  op
  let vout_op = v(vout)
  print vout_op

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
.endc

.end

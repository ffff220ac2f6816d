* swaldo supply tone at 5 mA and 50 uA, transistors
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ROOT/cells/swaldo_core.spice
.include ROOT/benches/regulating.inc

.param iload=5m

* Regulator and load
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb inp inp swaldo_core
iload vout 0 {iload}

.csparam supply={vdd}

.control
set num_threads=1
set supply = "$&supply"

* Tone on the supply from the operating point on, at 5 mA
alter @vsupply[sin] = [ $supply 0.02 100k ]
tran 5n 40u 0 20n
linearize v(vout) v(vin)
wrdata transistor_vout.txt v(vout) v(vin)

* The same at 50 uA
alterparam iload = 50u
reset
alter @vsupply[sin] = [ $supply 0.02 100k ]
tran 5n 40u 0 20n
linearize v(vout) v(vin)
wrdata transistor_vout_light.txt v(vout) v(vin)
.endc

.end

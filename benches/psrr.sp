* swaldo supply rejection at 5 mA
.include ../cells/swaldo_core.spice

.param iload=5m

.include regulating.inc

* Regulator and load
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb inp inp swaldo_core
iload vout 0 {iload}

* Ripple on the supply
.control
set num_threads=1
alter @vsupply[acmag] = 1
op
ac dec 20 1 100meg
let rejection = db(v(vin)/v(vout))
meas ac dc_db find rejection at=10
meas ac f100k_db find rejection at=100k
meas ac f1m_db find rejection at=1meg
wrdata psrr.txt rejection
.endc

.end

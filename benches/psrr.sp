* swaldo supply rejection at 5 mA and 50 uA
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

* Heavy load
op
ac dec 20 1 100meg
let rejection = db(v(vin)/v(vout))
meas ac dc_db find rejection at=10
meas ac f100k_db find rejection at=100k
meas ac f1m_db find rejection at=1meg
wrdata psrr.txt rejection

* Light load, where the OTA tail is I0 alone
alterparam iload = 50u
reset
alter @vsupply[acmag] = 1
op
ac dec 20 1 100meg
let rejection = db(v(vin)/v(vout))
meas ac light_dc_db find rejection at=10
meas ac light_f100k_db find rejection at=100k
meas ac light_f1m_db find rejection at=1meg
wrdata psrr_light.txt rejection
.endc

.end

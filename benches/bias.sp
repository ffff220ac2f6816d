* swaldo bias start-up and supply good
.include ../cells/swaldo_bias.spice

* Reference, shared by every copy
vref refsrc 0 {vref}
rref refsrc ref 1k

* Supply ramp with en tied high
vsup1 vin1 0 pwl(0 0 2u {vdd})
ren1 vin1 en1 10k
xbias1 vin1 0 en1 ref ota1 dac1 ok1 0 0 0 swaldo_bias
vmo1 ota1 lo1 0
xlo1 lo1 lo1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmd1 dac1 ld1 0
xld1 ld1 ld1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf1 ok1 0 0 vin1 vin1 okx1 sky130_fd_sc_hd__buf_1

* Enable step at a steady supply
vsup2 vin2 0 {vdd}
ven2 ensrc2 0 pulse(0 {vdd} 1u 5n 5n 1 2)
ren2 ensrc2 en2 1k
xbias2 vin2 0 en2 ref ota2 dac2 ok2 0 0 0 swaldo_bias
vmo2 ota2 lo2 0
xlo2 lo2 lo2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmd2 dac2 ld2 0
xld2 ld2 ld2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2 ok2 0 0 vin2 vin2 okx2 sky130_fd_sc_hd__buf_1

* Supply sweep at 10 mV/us through both thresholds
vsup3 vin3 0 pwl(0 1.35 2u 1.35 3u 1.46 19u 1.62 20u 1.50 32u 1.38)
ren3 vin3 en3 10k
xbias3 vin3 0 en3 ref ota3 dac3 ok3 0 0 0 swaldo_bias
xlo3 ota3 ota3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld3 dac3 dac3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf3 ok3 0 0 vin3 vin3 okx3 sky130_fd_sc_hd__buf_1

* Outputs held at 0.9 V for compliance
vsup4 vin4 0 {vdd}
ren4 vin4 en4 10k
xbias4 vin4 0 en4 ref ota4 dac4 ok4 0 0 0 swaldo_bias
vmo4 ota4 0 0.9
vmd4 dac4 0 0.9
xbuf4 ok4 0 0 vin4 vin4 okx4 sky130_fd_sc_hd__buf_1

* Use gear integration, since trapezoidal rings on the diode-load currents
.option method=gear

.control
set num_threads=1
save i(vmo1) i(vmd1) i(vmo2) i(vmd2) i(vmo4) i(vmd4) i(vsup2) v(vin2) v(vin1) v(ok1) v(en2) v(ok2) v(vin3) v(ok3)
save v(ota2) v(dac2) v(xbias2.pbias) v(xbias2.nbias) v(xbias2.degen) v(xbias2.down) v(xbias2.tap) v(xbias2.tail) v(xbias2.mirror) v(xbias2.cmpo) v(xbias2.vgood) v(xbias2.flow)
tran 5n 32u 0 20n uic

* Take final values at the end of the run
let last = length(time) - 1
let vdd = v(vin2)[last]
let fo1 = i(vmo1)[last]
let fd1 = i(vmd1)[last]
let fo2 = i(vmo2)[last]
let fd2 = i(vmd2)[last]

* Find the last sample outside the 10% band
let out1 = (abs(i(vmo1) - fo1) gt 0.1 * fo1) or (abs(i(vmd1) - fd1) gt 0.1 * fd1)
let out2 = (abs(i(vmo2) - fo2) gt 0.1 * fo2) or (abs(i(vmd2) - fd2) gt 0.1 * fd2)
let last1 = vecmax(time * out1)
let last2 = vecmax(time * out2)

* Time start from the ramp end and from en at half swing
let half = vdd / 2
meas tran en_half when v(en2)=$&half rise=1
let start_us = (last1 - 2u) * 1e6
if start_us < 0
  let start_us = 0
end
print start_us
let start_us = (last2 - en_half) * 1e6
if start_us < 0
  let start_us = 0
end
print start_us

* Report final currents and the supply current with en low
let ib_ota_ua = fo2 * 1e6
let ib_dac_ua = fd2 * 1e6
let idd_ua = -i(vsup2)[last] * 1e6
meas tran idd_off avg i(vsup2) from=0.8u to=0.95u
let idd_off_na = -idd_off * 1e9
print ib_ota_ua ib_dac_ua idd_ua idd_off_na

* Report bias_ok edges after en
let low = 0.1 * vdd
let high = 0.9 * vdd
meas tran ok_rise trig v(ok2) val=$&low rise=1 td=0.99u targ v(ok2) val=$&high rise=1 td=0.99u
meas tran ok_half when v(ok2)=$&half rise=1 td=0.99u
let ok_rise_ns = ok_rise * 1e9
let ok_delay_us = (ok_half - en_half) * 1e6
meas tran ok_ramp_v find v(vin1) when v(ok1)=0.7 rise=1
print ok_rise_ns ok_delay_us ok_ramp_v

* Report the highest bias_ok level while it must stay low
let ramp_low_end = 1.4 / vdd * 2u
meas tran ok_ramp_max max v(ok1) from=0 to=$&ramp_low_end
meas tran ok_off_max max v(ok2) from=0 to=0.99u
meas tran ok_sweep_max max v(ok3) from=0 to=3u
let ok_low_max_v = ok_ramp_max
if ok_off_max > ok_low_max_v
  let ok_low_max_v = ok_off_max
end
if ok_sweep_max > ok_low_max_v
  let ok_low_max_v = ok_sweep_max
end
print ok_low_max_v

* Report the thresholds from the slow sweep
meas tran ok_on_v find v(vin3) when v(ok3)=0.7 rise=1 td=3u
meas tran ok_off_v find v(vin3) when v(ok3)=0.7 fall=1 td=3u
print ok_on_v ok_off_v

* Report the start-up overshoot of ib_ota
meas tran ib_ota_peak max i(vmo2) from=1u to=4u
let ib_ota_peak_ua = ib_ota_peak * 1e6
print ib_ota_peak_ua

* Report compliance with the outputs at 0.9 V
let ib_ota_09_ua = i(vmo4)[last] * 1e6
let ib_dac_09_ua = i(vmd4)[last] * 1e6
print ib_ota_09_ua ib_dac_09_ua

* Report node voltages with en high
let v_pbias = v(xbias2.pbias)[last]
let v_nbias = v(xbias2.nbias)[last]
let v_degen = v(xbias2.degen)[last]
let v_down = v(xbias2.down)[last]
let v_tap = v(xbias2.tap)[last]
let v_tail = v(xbias2.tail)[last]
let v_mirror = v(xbias2.mirror)[last]
let v_cmpo = v(xbias2.cmpo)[last]
let v_vgood = v(xbias2.vgood)[last]
let v_flow = v(xbias2.flow)[last]
let v_ota = v(ota2)[last]
let v_dac = v(dac2)[last]
print v_pbias v_nbias v_degen v_down v_tap v_tail v_mirror v_cmpo v_vgood v_flow v_ota v_dac
.endc
.end

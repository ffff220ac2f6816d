swaldo trim DAC testbench

.include ../cells/swaldo_dac.spice

* Supply and bias current
* ib stays at its typical 1.1 uA at every corner, so the step only shows the DAC's own drift.
vsup vin 0 {vdd}
ibias vin ib 1.1u

* Output nodes, held through 100 Ohm
vout outs 0 1.9
rout outs out 100
vdiode diodes 0 1.0
rdiode diodes diode 100

* Bit lines, driven rail to rail through 1 kOhm
vd5 d5s 0 0
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
vn5 n5s 0 {vdd}
vn4 n4s 0 {vdd}
vn3 n3s 0 {vdd}
vn2 n2s 0 {vdd}
vn1 n1s 0 {vdd}
vn0 n0s 0 {vdd}
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
rn5 n5s n5 1k
rn4 n4s n4 1k
rn3 n3s n3 1k
rn2 n2s n2 1k
rn1 n1s n1 1k
rn0 n0s n0 1k

xdac 0 ib out diode d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0 swaldo_dac

.csparam supply = {vdd}

.control
set num_threads=1
save i(vout) i(vdiode) v(xdac.m5_0)
let result = vector(14)
let leak = vector(2)
let idiff = vector(64)
let headroom = 0
let pass = 0
let code = 0
let rest = 0
let bit = 0
let von = 0
let voff = 0

* Step through every code with out high, then low
foreach level 1.9 0.5
  alter vout dc = $level
  echo "stepping 64 codes with out at $level V"
  let code = 0
  while code < 64
    let rest = code
    foreach bitno 0 1 2 3 4 5
      let bit = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      let von = bit*supply
      let voff = supply - von
      alter vd$bitno dc = von
      alter vn$bitno dc = voff
    end
    op
    let idiff[code] = i(vout) - i(vdiode)
    if code eq 0
      let leak[0] = abs(i(vdiode))
      let headroom = v(xdac.m5_0)
    end
    if code eq 63
      let leak[1] = abs(i(vout))
    end
    let code = code + 1
  end

  * Reduce to step, range, DNL and monotonicity
  * The step is taken as I(diode) - I(out), which moves by 2 Iu a code.
  let base = 7*pass
  let result[base] = (idiff[63] - idiff[0])/63*1e9
  let result[base+1] = (idiff[63] - idiff[0])/2*1e9
  let result[base+2] = vecmax(abs((idiff[1,63] - idiff[0,62])*1e9/result[base] - 1))
  let result[base+3] = vecmin(idiff[1,63] - idiff[0,62]) gt 0
  let result[base+4] = leak[0]*1e9
  let result[base+5] = leak[1]*1e9
  let result[base+6] = headroom
  let pass = pass + 1
end

* Report
let value = result[0]
echo "lsb_na = $&value"
let value = result[1]
echo "range_na = $&value"
let value = result[2]
echo "dnl_lsb = $&value"
let value = result[3]
echo "monotonic = $&value"
let value = vecmax(result[4,5])
echo "leak_na = $&value"
let value = result[7]
echo "lsb_low_na = $&value"
let value = result[8]
echo "range_low_na = $&value"
let value = result[9]
echo "dnl_low_lsb = $&value"
let value = result[10]
echo "monotonic_low = $&value"
let value = vecmax(result[11,12])
echo "leak_low_na = $&value"
let value = result[13]
echo "sink_vds_low_v = $&value"
.endc
.end

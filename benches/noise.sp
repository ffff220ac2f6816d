* swaldo output noise of the regulating loop
.include ../cells/swaldo_core.spice

.param iload=5m

.include regulating.inc

* Regulator and load
xcore vin 0 vout vref en cal eq strobe t5 t4 t3 t2 t1 t0 cmp bias_ok fb fb inp inp swaldo_core
iload vout 0 {iload}

* Lone divider unit, to show that the kit's poly resistors make thermal noise
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po w=2.85 l=28
ircheck 0 rcheck dc 1u ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach load 5m 50u
  alterparam iload=$load
  reset

  * A noise input with no AC value aborts the analysis, so give the supply one
  alter @vsupply[acmag] = 1

  * Leave out the reference's 1 kOhm source resistance, which is the bench's and not the regulator's
  alter @rreference[noisy] = 0
  op
  let vout_op = v(vout)
  print vout_op

  * Spectrum and its integral from 10 Hz to 1 MHz
  destroy all
  noise v(vout) vsupply dec 20 10 1meg
  let total_uv = noise2.onoise_total*1e6
  echo "noise_uv_$load = $&total_uv"
  setplot noise1
  wrdata noise_{$load}.txt onoise_spectrum

  * Spot noise at 100 kHz
  destroy all
  noise v(vout) vsupply lin 1 100k 100k
  let spot_nv = noise1.onoise_spectrum*1e9
  echo "spot_100k_nv_$load = $&spot_nv"
  destroy all
end

* Poly resistor noise against 4kTR at 27 C
alter @ircheck[acmag] = 1
op
let rcheck_ohm = v(rcheck)/1u
set rcheck = "$&rcheck_ohm"
destroy all
noise v(rcheck) ircheck lin 1 1k 1k
let ratio = noise1.onoise_spectrum/sqrt(4*boltz*300.15*$rcheck)
echo "poly_noise_ratio = $&ratio"
.endc

.end

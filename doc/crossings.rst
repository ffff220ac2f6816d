Crossings
=========

.. Written by benches/record_crossings.py (make crossings); edit that script, not this file.

Each bench ran once, without mismatch, at each point below (``signoff sim runs/crossings.toml BENCH --corner CORNER [--at vdd=V --at temp=T] --samples 0``, commit 2b353c1, with the drawn blocks extracted). A corner's resistors and capacitors stay at its own skew when --at moves its supply and temperature. A bench with no row of its own (strongarm) shows the figures it printed.

.. list-table::
   :header-rows: 1

   * - Point
     - Bench
     - Row
     - Figure
     - Limit
     - Status
   * - ss_cold
     - startup
     - function_tt
     - 1.28577 mV
     - at most 12
     - met
   * - ss_cold
     - startup
     - function
     - 1.28577 mV
     - at most 12
     - met
   * - ss_cold
     - startup
     - startup
     - 17.901 us
     - at most 20
     - met
   * - ss_cold
     - startup
     - ground_current
     - 72.6723 uA
     - at most 120
     - met
   * - ss_cold
     - startup
     - vref_unpowered
     - 0.433233 uA
     - at most 1
     - met
   * - ss_cold
     - loop
     - phase_margin
     - 61.9586 deg
     - at least 45
     - met
   * - ss_cold
     - loop
     - phase_margin_55
     - 61.9586 deg
     - at least 55
     - met
   * - ss_cold
     - psrr
     - psrr_dc
     - 64.61044 dB
     - at least 50
     - met
   * - ss_cold
     - psrr
     - psrr_100k
     - 37.9897 dB
     - at least 26
     - met
   * - ss_cold
     - psrr
     - psrr_1m
     - 17.98685 dB
     - at least 20
     - missed
   * - ss_cold
     - loadstep
     - undershoot
     - 99.3 mV
     - at most 200
     - met
   * - ss_cold
     - trim
     - trim_skew
     - 0.457521 mV
     - at most 1.5
     - met
   * - ss_cold
     - trim
     - trim_skew_5ma
     - 1.41875 mV
     - at most 1.5
     - met
   * - ss_cold
     - trim
     - trim_step
     - 0.361111 mV
     - at most 0.5
     - met
   * - ss_cold
     - trim
     - trim_range
     - 11.375 mV
     - at least 8
     - met
   * - ss_cold
     - trim
     - trim_comparator
     - 0.745577 mV
     - at most 0.5
     - missed
   * - ss_cold
     - trim
     - trim_late_reference
     - 7.97302e-06 mV
     - at most 1.5
     - met
   * - ss_cold
     - bias
     - bias_startup
     - 1.47117 us
     - at most 2
     - met
   * - ss_cold
     - pass
     - replica_ratio
     - 1.92893 %
     - at most 15
     - met
   * - ss_cold
     - ota
     - ota_trim_step
     - 0.3694873 mV
     - at most 0.5
     - met
   * - ss_cold
     - ota
     - ota_gain
     - 29.4254 dB
     - at least 50
     - missed
   * - ss_cold
     - ota
     - mirror_pole
     - 11.08979 MHz
     - at least 40
     - missed
   * - ss_cold
     - ota
     - fb_pole
     - 41.59545 MHz
     - at least 40
     - met
   * - ss_cold
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ss_cold
     - met
   * - ss_cold
     - calsw
     - s1_pole
     - 162.8 MHz
     - at least 50
     - met
   * - ss_cold
     - strongarm
     - (none)
     -
     - delay_ns=1.3287, offset_mv=0.63281, offset_cm0v8_mv=-0.13281, offset_cm1v0_mv=0.63281, offset_cm1v45_mv=-0.21094, kick_mv=3.0707, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=0.16271
     - printed
   * - ss_cold at 1.98 V, -40 C
     - startup
     - function_tt
     - 1.38523 mV
     - at most 12
     - met
   * - ss_cold at 1.98 V, -40 C
     - startup
     - function
     - 1.38523 mV
     - at most 12
     - met
   * - ss_cold at 1.98 V, -40 C
     - startup
     - startup
     - 17.9009 us
     - at most 20
     - met
   * - ss_cold at 1.98 V, -40 C
     - startup
     - ground_current
     - 74.7678 uA
     - at most 120
     - met
   * - ss_cold at 1.98 V, -40 C
     - startup
     - vref_unpowered
     - 0.433233 uA
     - at most 1
     - met
   * - ss_cold at 1.98 V, -40 C
     - loop
     - phase_margin
     - 61.1423 deg
     - at least 45
     - met
   * - ss_cold at 1.98 V, -40 C
     - loop
     - phase_margin_55
     - 61.1423 deg
     - at least 55
     - met
   * - ss_cold at 1.98 V, -40 C
     - psrr
     - psrr_dc
     - 72.97943 dB
     - at least 50
     - met
   * - ss_cold at 1.98 V, -40 C
     - psrr
     - psrr_100k
     - 38.6026 dB
     - at least 26
     - met
   * - ss_cold at 1.98 V, -40 C
     - psrr
     - psrr_1m
     - 18.59007 dB
     - at least 20
     - missed
   * - ss_cold at 1.98 V, -40 C
     - loadstep
     - undershoot
     - 98.256 mV
     - at most 200
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_skew
     - 0.341328 mV
     - at most 1.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_skew_5ma
     - 1.32138 mV
     - at most 1.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_step
     - 0.351351 mV
     - at most 0.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_range
     - 11.0676 mV
     - at least 8
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_comparator
     - 0.72552 mV
     - at most 0.5
     - missed
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_late_reference
     - 7.74369e-06 mV
     - at most 1.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - bias
     - bias_startup
     - 1.166525 us
     - at most 2
     - met
   * - ss_cold at 1.98 V, -40 C
     - pass
     - replica_ratio
     - 1.53408 %
     - at most 15
     - met
   * - ss_cold at 1.98 V, -40 C
     - ota
     - ota_trim_step
     - 0.3547895 mV
     - at most 0.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - ota
     - ota_gain
     - 29.2648 dB
     - at least 50
     - missed
   * - ss_cold at 1.98 V, -40 C
     - ota
     - mirror_pole
     - 11.46983 MHz
     - at least 40
     - missed
   * - ss_cold at 1.98 V, -40 C
     - ota
     - fb_pole
     - 41.74406 MHz
     - at least 40
     - met
   * - ss_cold at 1.98 V, -40 C
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ss_cold temp=-40.0 vdd=1.98
     - met
   * - ss_cold at 1.98 V, -40 C
     - calsw
     - s1_pole
     - 520.771 MHz
     - at least 50
     - met
   * - ss_cold at 1.98 V, -40 C
     - strongarm
     - (none)
     -
     - delay_ns=1.1245, offset_mv=0.78906, offset_cm0v8_mv=-0.78906, offset_cm1v0_mv=0.33594, offset_cm1v45_mv=0.61719, kick_mv=3.891, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=0.17569
     - printed
   * - ss_hot
     - startup
     - function_tt
     - 1.92806 mV
     - at most 12
     - met
   * - ss_hot
     - startup
     - function
     - 1.92806 mV
     - at most 12
     - met
   * - ss_hot
     - startup
     - startup
     - 16.611 us
     - at most 20
     - met
   * - ss_hot
     - startup
     - ground_current
     - 82.1741 uA
     - at most 120
     - met
   * - ss_hot
     - startup
     - vref_unpowered
     - 0.502993 uA
     - at most 1
     - met
   * - ss_hot
     - loop
     - phase_margin
     - 63.8139 deg
     - at least 45
     - met
   * - ss_hot
     - loop
     - phase_margin_55
     - 63.8139 deg
     - at least 55
     - met
   * - ss_hot
     - psrr
     - psrr_dc
     - 54.54551 dB
     - at least 50
     - met
   * - ss_hot
     - psrr
     - psrr_100k
     - 34.47891 dB
     - at least 26
     - met
   * - ss_hot
     - psrr
     - psrr_1m
     - 14.52322 dB
     - at least 20
     - missed
   * - ss_hot
     - loadstep
     - undershoot
     - 143.079 mV
     - at most 200
     - met
   * - ss_hot
     - trim
     - trim_skew
     - 0.383495 mV
     - at most 1.5
     - met
   * - ss_hot
     - trim
     - trim_skew_5ma
     - 0.486181 mV
     - at most 1.5
     - met
   * - ss_hot
     - trim
     - trim_step
     - 0.361111 mV
     - at most 0.5
     - met
   * - ss_hot
     - trim
     - trim_range
     - 11.375 mV
     - at least 8
     - met
   * - ss_hot
     - trim
     - trim_comparator
     - 0.752084 mV
     - at most 0.5
     - missed
   * - ss_hot
     - trim
     - trim_late_reference
     - 6.18281e-06 mV
     - at most 1.5
     - met
   * - ss_hot
     - bias
     - bias_startup
     - 1.226152 us
     - at most 2
     - met
   * - ss_hot
     - pass
     - replica_ratio
     - 1.6784 %
     - at most 15
     - met
   * - ss_hot
     - ota
     - ota_trim_step
     - 0.3597944 mV
     - at most 0.5
     - met
   * - ss_hot
     - ota
     - ota_gain
     - 22.1081 dB
     - at least 50
     - missed
   * - ss_hot
     - ota
     - mirror_pole
     - 9.007062 MHz
     - at least 40
     - missed
   * - ss_hot
     - ota
     - fb_pole
     - 43.35806 MHz
     - at least 40
     - met
   * - ss_hot
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ss_hot
     - met
   * - ss_hot
     - calsw
     - s1_pole
     - 302.471 MHz
     - at least 50
     - met
   * - ss_hot
     - strongarm
     - (none)
     -
     - delay_ns=1.2465, offset_mv=1.0234, offset_cm0v8_mv=0.38281, offset_cm1v0_mv=1.0234, offset_cm1v45_mv=0.61719, kick_mv=2.6097, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=2.3451
     - printed
   * - ss_hot at 1.98 V, 85 C
     - startup
     - function_tt
     - 2.07228 mV
     - at most 12
     - met
   * - ss_hot at 1.98 V, 85 C
     - startup
     - function
     - 2.07228 mV
     - at most 12
     - met
   * - ss_hot at 1.98 V, 85 C
     - startup
     - startup
     - 16.6309 us
     - at most 20
     - met
   * - ss_hot at 1.98 V, 85 C
     - startup
     - ground_current
     - 83.9895 uA
     - at most 120
     - met
   * - ss_hot at 1.98 V, 85 C
     - startup
     - vref_unpowered
     - 0.502993 uA
     - at most 1
     - met
   * - ss_hot at 1.98 V, 85 C
     - loop
     - phase_margin
     - 63.0376 deg
     - at least 45
     - met
   * - ss_hot at 1.98 V, 85 C
     - loop
     - phase_margin_55
     - 63.0376 deg
     - at least 55
     - met
   * - ss_hot at 1.98 V, 85 C
     - psrr
     - psrr_dc
     - 71.24775 dB
     - at least 50
     - met
   * - ss_hot at 1.98 V, 85 C
     - psrr
     - psrr_100k
     - 35.90761 dB
     - at least 26
     - met
   * - ss_hot at 1.98 V, 85 C
     - psrr
     - psrr_1m
     - 15.89923 dB
     - at least 20
     - missed
   * - ss_hot at 1.98 V, 85 C
     - loadstep
     - undershoot
     - 141.239 mV
     - at most 200
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_skew
     - 0.250628 mV
     - at most 1.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_skew_5ma
     - 0.586244 mV
     - at most 1.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_step
     - 0.351351 mV
     - at most 0.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_range
     - 11.0676 mV
     - at least 8
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_comparator
     - 0.737756 mV
     - at most 0.5
     - missed
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_late_reference
     - 3.84389e-06 mV
     - at most 1.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - bias
     - bias_startup
     - 0.9802294 us
     - at most 2
     - met
   * - ss_hot at 1.98 V, 85 C
     - pass
     - replica_ratio
     - 0.81407 %
     - at most 15
     - met
   * - ss_hot at 1.98 V, 85 C
     - ota
     - ota_trim_step
     - 0.349845 mV
     - at most 0.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - ota
     - ota_gain
     - 21.9002 dB
     - at least 50
     - missed
   * - ss_hot at 1.98 V, 85 C
     - ota
     - mirror_pole
     - 9.197458 MHz
     - at least 40
     - missed
   * - ss_hot at 1.98 V, 85 C
     - ota
     - fb_pole
     - 43.44003 MHz
     - at least 40
     - met
   * - ss_hot at 1.98 V, 85 C
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ss_hot temp=85.0 vdd=1.98
     - met
   * - ss_hot at 1.98 V, 85 C
     - calsw
     - s1_pole
     - 527.733 MHz
     - at least 50
     - met
   * - ss_hot at 1.98 V, 85 C
     - strongarm
     - (none)
     -
     - delay_ns=1.1084, offset_mv=1.1953, offset_cm0v8_mv=-0.24219, offset_cm1v0_mv=0.71094, offset_cm1v45_mv=1.1953, kick_mv=3.4438, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=3.7059
     - printed
   * - ff_hot at 1.62 V, -40 C
     - startup
     - function_tt
     - 1.4913 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, -40 C
     - startup
     - function
     - 1.4913 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, -40 C
     - startup
     - startup
     - 16.2809 us
     - at most 20
     - met
   * - ff_hot at 1.62 V, -40 C
     - startup
     - ground_current
     - 95.0858 uA
     - at most 120
     - met
   * - ff_hot at 1.62 V, -40 C
     - startup
     - vref_unpowered
     - 0.641918 uA
     - at most 1
     - met
   * - ff_hot at 1.62 V, -40 C
     - loop
     - phase_margin
     - 56.811 deg
     - at least 45
     - met
   * - ff_hot at 1.62 V, -40 C
     - loop
     - phase_margin_55
     - 56.811 deg
     - at least 55
     - met
   * - ff_hot at 1.62 V, -40 C
     - psrr
     - psrr_dc
     - 64.54387 dB
     - at least 50
     - met
   * - ff_hot at 1.62 V, -40 C
     - psrr
     - psrr_100k
     - 40.07522 dB
     - at least 26
     - met
   * - ff_hot at 1.62 V, -40 C
     - psrr
     - psrr_1m
     - 20.06845 dB
     - at least 20
     - met
   * - ff_hot at 1.62 V, -40 C
     - loadstep
     - undershoot
     - 92.267 mV
     - at most 200
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_skew
     - 0.323575 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_skew_5ma
     - 0.812775 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_step
     - 0.361111 mV
     - at most 0.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_range
     - 11.375 mV
     - at least 8
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_comparator
     - 0.757838 mV
     - at most 0.5
     - missed
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_late_reference
     - 3.31368e-06 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - bias
     - bias_startup
     - 0.9144659 us
     - at most 2
     - met
   * - ff_hot at 1.62 V, -40 C
     - pass
     - replica_ratio
     - 3.7608 %
     - at most 15
     - met
   * - ff_hot at 1.62 V, -40 C
     - ota
     - ota_trim_step
     - 0.3658872 mV
     - at most 0.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - ota
     - ota_gain
     - 26.8522 dB
     - at least 50
     - missed
   * - ff_hot at 1.62 V, -40 C
     - ota
     - mirror_pole
     - 11.61414 MHz
     - at least 40
     - missed
   * - ff_hot at 1.62 V, -40 C
     - ota
     - fb_pole
     - 41.34736 MHz
     - at least 40
     - met
   * - ff_hot at 1.62 V, -40 C
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ff_hot temp=-40.0 vdd=1.62
     - met
   * - ff_hot at 1.62 V, -40 C
     - calsw
     - s1_pole
     - 471.614 MHz
     - at least 50
     - met
   * - ff_hot at 1.62 V, -40 C
     - strongarm
     - (none)
     -
     - delay_ns=0.8381, offset_mv=0.77344, offset_cm0v8_mv=0.0078125, offset_cm1v0_mv=0.77344, offset_cm1v45_mv=-0.24219, kick_mv=3.0067, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=0.18932
     - printed
   * - ff_hot at 1.62 V, 85 C
     - startup
     - function_tt
     - 6.33529 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, 85 C
     - startup
     - function
     - 6.33529 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, 85 C
     - startup
     - startup
     - 15.3479 us
     - at most 20
     - met
   * - ff_hot at 1.62 V, 85 C
     - startup
     - ground_current
     - 107.381 uA
     - at most 120
     - met
   * - ff_hot at 1.62 V, 85 C
     - startup
     - vref_unpowered
     - 0.721277 uA
     - at most 1
     - met
   * - ff_hot at 1.62 V, 85 C
     - loop
     - phase_margin
     - 61.1468 deg
     - at least 45
     - met
   * - ff_hot at 1.62 V, 85 C
     - loop
     - phase_margin_55
     - 61.1468 deg
     - at least 55
     - met
   * - ff_hot at 1.62 V, 85 C
     - psrr
     - psrr_dc
     - 51.57029 dB
     - at least 50
     - met
   * - ff_hot at 1.62 V, 85 C
     - psrr
     - psrr_100k
     - 36.34547 dB
     - at least 26
     - met
   * - ff_hot at 1.62 V, 85 C
     - psrr
     - psrr_1m
     - 16.45905 dB
     - at least 20
     - missed
   * - ff_hot at 1.62 V, 85 C
     - loadstep
     - undershoot
     - 136.576 mV
     - at most 200
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_skew
     - 0.153213 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_skew_5ma
     - 1.28826 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_step
     - 0.361111 mV
     - at most 0.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_range
     - 11.375 mV
     - at least 8
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_comparator
     - 0.767966 mV
     - at most 0.5
     - missed
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_late_reference
     - 2.73779e-06 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - bias
     - bias_startup
     - 0.9808573 us
     - at most 2
     - met
   * - ff_hot at 1.62 V, 85 C
     - pass
     - replica_ratio
     - 4.9807 %
     - at most 15
     - met
   * - ff_hot at 1.62 V, 85 C
     - ota
     - ota_trim_step
     - 0.36222 mV
     - at most 0.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - ota
     - ota_gain
     - 18.5445 dB
     - at least 50
     - missed
   * - ff_hot at 1.62 V, 85 C
     - ota
     - mirror_pole
     - 9.540111 MHz
     - at least 40
     - missed
   * - ff_hot at 1.62 V, 85 C
     - ota
     - fb_pole
     - 42.99968 MHz
     - at least 40
     - met
   * - ff_hot at 1.62 V, 85 C
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ff_hot temp=85.0 vdd=1.62
     - met
   * - ff_hot at 1.62 V, 85 C
     - calsw
     - s1_pole
     - 508.596 MHz
     - at least 50
     - met
   * - ff_hot at 1.62 V, 85 C
     - strongarm
     - (none)
     -
     - delay_ns=0.8622, offset_mv=1.0234, offset_cm0v8_mv=0.36719, offset_cm1v0_mv=1.0234, offset_cm1v45_mv=0.63281, kick_mv=2.9129, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=63.431
     - printed
   * - ff_hot at 1.98 V, -40 C
     - startup
     - function_tt
     - 1.60877 mV
     - at most 12
     - met
   * - ff_hot at 1.98 V, -40 C
     - startup
     - function
     - 1.60877 mV
     - at most 12
     - met
   * - ff_hot at 1.98 V, -40 C
     - startup
     - startup
     - 16.2656 us
     - at most 20
     - met
   * - ff_hot at 1.98 V, -40 C
     - startup
     - ground_current
     - 97.6011 uA
     - at most 120
     - met
   * - ff_hot at 1.98 V, -40 C
     - startup
     - vref_unpowered
     - 0.641918 uA
     - at most 1
     - met
   * - ff_hot at 1.98 V, -40 C
     - loop
     - phase_margin
     - 56.468 deg
     - at least 45
     - met
   * - ff_hot at 1.98 V, -40 C
     - loop
     - phase_margin_55
     - 56.468 deg
     - at least 55
     - met
   * - ff_hot at 1.98 V, -40 C
     - psrr
     - psrr_dc
     - 73.35419 dB
     - at least 50
     - met
   * - ff_hot at 1.98 V, -40 C
     - psrr
     - psrr_100k
     - 40.85852 dB
     - at least 26
     - met
   * - ff_hot at 1.98 V, -40 C
     - psrr
     - psrr_1m
     - 20.8397 dB
     - at least 20
     - met
   * - ff_hot at 1.98 V, -40 C
     - loadstep
     - undershoot
     - 91.441 mV
     - at most 200
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_skew
     - 0.225015 mV
     - at most 1.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_skew_5ma
     - 0.703913 mV
     - at most 1.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_step
     - 0.351351 mV
     - at most 0.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_range
     - 11.0676 mV
     - at least 8
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_comparator
     - 0.370997 mV
     - at most 0.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_late_reference
     - 3.24047e-06 mV
     - at most 1.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - bias
     - bias_startup
     - 0.6883425 us
     - at most 2
     - met
   * - ff_hot at 1.98 V, -40 C
     - pass
     - replica_ratio
     - 3.0939 %
     - at most 15
     - met
   * - ff_hot at 1.98 V, -40 C
     - ota
     - ota_trim_step
     - 0.3539724 mV
     - at most 0.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - ota
     - ota_gain
     - 26.6216 dB
     - at least 50
     - missed
   * - ff_hot at 1.98 V, -40 C
     - ota
     - mirror_pole
     - 11.89546 MHz
     - at least 40
     - missed
   * - ff_hot at 1.98 V, -40 C
     - ota
     - fb_pole
     - 41.41346 MHz
     - at least 40
     - met
   * - ff_hot at 1.98 V, -40 C
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ff_hot temp=-40.0 vdd=1.98
     - met
   * - ff_hot at 1.98 V, -40 C
     - calsw
     - s1_pole
     - 856.117 MHz
     - at least 50
     - met
   * - ff_hot at 1.98 V, -40 C
     - strongarm
     - (none)
     -
     - delay_ns=0.7423, offset_mv=0.66406, offset_cm0v8_mv=-0.66406, offset_cm1v0_mv=0.49219, offset_cm1v45_mv=0.63281, kick_mv=4.0031, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=0.28791
     - printed
   * - ff_hot
     - startup
     - function_tt
     - 8.49369 mV
     - at most 12
     - met
   * - ff_hot
     - startup
     - function
     - 8.49369 mV
     - at most 12
     - met
   * - ff_hot
     - startup
     - startup
     - 15.3241 us
     - at most 20
     - met
   * - ff_hot
     - startup
     - ground_current
     - 109.698 uA
     - at most 120
     - met
   * - ff_hot
     - startup
     - vref_unpowered
     - 0.721277 uA
     - at most 1
     - met
   * - ff_hot
     - loop
     - phase_margin
     - 59.3979 deg
     - at least 45
     - met
   * - ff_hot
     - loop
     - phase_margin_55
     - 59.3979 deg
     - at least 55
     - met
   * - ff_hot
     - psrr
     - psrr_dc
     - 66.64832 dB
     - at least 50
     - met
   * - ff_hot
     - psrr
     - psrr_100k
     - 38.11705 dB
     - at least 26
     - met
   * - ff_hot
     - psrr
     - psrr_1m
     - 18.09847 dB
     - at least 20
     - missed
   * - ff_hot
     - loadstep
     - undershoot
     - 136.134 mV
     - at most 200
     - met
   * - ff_hot
     - trim
     - trim_skew
     - 0.0895456 mV
     - at most 1.5
     - met
   * - ff_hot
     - trim
     - trim_skew_5ma
     - 1.39062 mV
     - at most 1.5
     - met
   * - ff_hot
     - trim
     - trim_step
     - 0.351351 mV
     - at most 0.5
     - met
   * - ff_hot
     - trim
     - trim_range
     - 11.0676 mV
     - at least 8
     - met
   * - ff_hot
     - trim
     - trim_comparator
     - 0.755386 mV
     - at most 0.5
     - missed
   * - ff_hot
     - trim
     - trim_late_reference
     - 1.92553e-06 mV
     - at most 1.5
     - met
   * - ff_hot
     - bias
     - bias_startup
     - 0.7713447 us
     - at most 2
     - met
   * - ff_hot
     - pass
     - replica_ratio
     - 3.9946 %
     - at most 15
     - met
   * - ff_hot
     - ota
     - ota_trim_step
     - 0.3536041 mV
     - at most 0.5
     - met
   * - ff_hot
     - ota
     - ota_gain
     - 18.3172 dB
     - at least 50
     - missed
   * - ff_hot
     - ota
     - mirror_pole
     - 9.699073 MHz
     - at least 40
     - missed
   * - ff_hot
     - ota
     - fb_pole
     - 43.04233 MHz
     - at least 40
     - met
   * - ff_hot
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at ff_hot
     - met
   * - ff_hot
     - calsw
     - s1_pole
     - 758.718 MHz
     - at least 50
     - met
   * - ff_hot
     - strongarm
     - (none)
     -
     - delay_ns=0.8081, offset_mv=1.2422, offset_cm0v8_mv=-0.28906, offset_cm1v0_mv=0.72656, offset_cm1v45_mv=1.2422, kick_mv=3.8728, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=116
     - printed
   * - tt_rc_high
     - startup
     - function_tt
     - 1.73065 mV
     - at most 12
     - met
   * - tt_rc_high
     - startup
     - function
     - 1.73065 mV
     - at most 12
     - met
   * - tt_rc_high
     - startup
     - startup
     - 16.6909 us
     - at most 20
     - met
   * - tt_rc_high
     - startup
     - ground_current
     - 78.0808 uA
     - at most 120
     - met
   * - tt_rc_high
     - startup
     - vref_unpowered
     - 0.501879 uA
     - at most 1
     - met
   * - tt_rc_high
     - loop
     - phase_margin
     - 61.8315 deg
     - at least 45
     - met
   * - tt_rc_high
     - loop
     - phase_margin_55
     - 61.8315 deg
     - at least 55
     - met
   * - tt_rc_high
     - psrr
     - psrr_dc
     - 70.60845 dB
     - at least 50
     - met
   * - tt_rc_high
     - psrr
     - psrr_100k
     - 36.9136 dB
     - at least 26
     - met
   * - tt_rc_high
     - psrr
     - psrr_1m
     - 16.90195 dB
     - at least 20
     - missed
   * - tt_rc_high
     - loadstep
     - undershoot
     - 125.681 mV
     - at most 200
     - met
   * - tt_rc_high
     - trim
     - trim_skew
     - 0.283025 mV
     - at most 1.5
     - met
   * - tt_rc_high
     - trim
     - trim_skew_5ma
     - 0.143793 mV
     - at most 1.5
     - met
   * - tt_rc_high
     - trim
     - trim_step
     - 0.351351 mV
     - at most 0.5
     - met
   * - tt_rc_high
     - trim
     - trim_range
     - 11.0676 mV
     - at least 8
     - met
   * - tt_rc_high
     - trim
     - trim_comparator
     - 0.733421 mV
     - at most 0.5
     - missed
   * - tt_rc_high
     - trim
     - trim_late_reference
     - 5.24051e-06 mV
     - at most 1.5
     - met
   * - tt_rc_high
     - bias
     - bias_startup
     - 1.07384 us
     - at most 2
     - met
   * - tt_rc_high
     - pass
     - replica_ratio
     - 1.8323 %
     - at most 15
     - met
   * - tt_rc_high
     - ota
     - ota_trim_step
     - 0.3522538 mV
     - at most 0.5
     - met
   * - tt_rc_high
     - ota
     - ota_gain
     - 25.0533 dB
     - at least 50
     - missed
   * - tt_rc_high
     - ota
     - mirror_pole
     - 9.154716 MHz
     - at least 40
     - missed
   * - tt_rc_high
     - ota
     - fb_pole
     - 42.81537 MHz
     - at least 40
     - met
   * - tt_rc_high
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at tt_rc_high
     - met
   * - tt_rc_high
     - calsw
     - s1_pole
     - 521.641 MHz
     - at least 50
     - met
   * - tt_rc_high
     - strongarm
     - (none)
     -
     - delay_ns=0.9418, offset_mv=0.80469, offset_cm0v8_mv=-0.070312, offset_cm1v0_mv=0.80469, offset_cm1v45_mv=0.78906, kick_mv=3.2161, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=0.93245
     - printed
   * - tt_rc_low
     - startup
     - function_tt
     - 1.882 mV
     - at most 12
     - met
   * - tt_rc_low
     - startup
     - function
     - 1.882 mV
     - at most 12
     - met
   * - tt_rc_low
     - startup
     - startup
     - 16.1457 us
     - at most 20
     - met
   * - tt_rc_low
     - startup
     - ground_current
     - 104.598 uA
     - at most 120
     - met
   * - tt_rc_low
     - startup
     - vref_unpowered
     - 0.658575 uA
     - at most 1
     - met
   * - tt_rc_low
     - loop
     - phase_margin
     - 57.5974 deg
     - at least 45
     - met
   * - tt_rc_low
     - loop
     - phase_margin_55
     - 57.5974 deg
     - at least 55
     - met
   * - tt_rc_low
     - psrr
     - psrr_dc
     - 71.38563 dB
     - at least 50
     - met
   * - tt_rc_low
     - psrr
     - psrr_100k
     - 38.9964 dB
     - at least 26
     - met
   * - tt_rc_low
     - psrr
     - psrr_1m
     - 18.97368 dB
     - at least 20
     - missed
   * - tt_rc_low
     - loadstep
     - undershoot
     - 113.515 mV
     - at most 200
     - met
   * - tt_rc_low
     - trim
     - trim_skew
     - 0.22537 mV
     - at most 1.5
     - met
   * - tt_rc_low
     - trim
     - trim_skew_5ma
     - 0.196237 mV
     - at most 1.5
     - met
   * - tt_rc_low
     - trim
     - trim_step
     - 0.361111 mV
     - at most 0.5
     - met
   * - tt_rc_low
     - trim
     - trim_range
     - 11.375 mV
     - at least 8
     - met
   * - tt_rc_low
     - trim
     - trim_comparator
     - 0.766732 mV
     - at most 0.5
     - missed
   * - tt_rc_low
     - trim
     - trim_late_reference
     - 2.02746e-06 mV
     - at most 1.5
     - met
   * - tt_rc_low
     - bias
     - bias_startup
     - 0.8859504 us
     - at most 2
     - met
   * - tt_rc_low
     - pass
     - replica_ratio
     - 1.8323 %
     - at most 15
     - met
   * - tt_rc_low
     - ota
     - ota_trim_step
     - 0.3631445 mV
     - at most 0.5
     - met
   * - tt_rc_low
     - ota
     - ota_gain
     - 22.7189 dB
     - at least 50
     - missed
   * - tt_rc_low
     - ota
     - mirror_pole
     - 11.10396 MHz
     - at least 40
     - missed
   * - tt_rc_low
     - ota
     - fb_pole
     - 42.39443 MHz
     - at least 40
     - met
   * - tt_rc_low
     - dac
     - dac_monotonic
     -
     - 1 (at least 1) at tt_rc_low
     - met
   * - tt_rc_low
     - calsw
     - s1_pole
     - 521.641 MHz
     - at least 50
     - met
   * - tt_rc_low
     - strongarm
     - (none)
     -
     - delay_ns=0.9418, offset_mv=0.80469, offset_cm0v8_mv=-0.070312, offset_cm1v0_mv=0.80469, offset_cm1v45_mv=0.78906, kick_mv=3.2161, cm0v8_plus2mv_ok=1, cm0v8_minus2mv_ok=1, cm1v45_plus2mv_ok=1, cm1v45_minus2mv_ok=1, idle_na=0.93245
     - printed

Rows not met at a crossing:

- psrr_1m at ss_cold: missed, 17.98685 dB (at least 20)
- trim_comparator at ss_cold: missed, 0.745577 mV (at most 0.5)
- ota_gain at ss_cold: missed, 29.4254 dB (at least 50)
- mirror_pole at ss_cold: missed, 11.08979 MHz (at least 40)
- psrr_1m at ss_cold at 1.98 V, -40 C: missed, 18.59007 dB (at least 20)
- trim_comparator at ss_cold at 1.98 V, -40 C: missed, 0.72552 mV (at most 0.5)
- ota_gain at ss_cold at 1.98 V, -40 C: missed, 29.2648 dB (at least 50)
- mirror_pole at ss_cold at 1.98 V, -40 C: missed, 11.46983 MHz (at least 40)
- psrr_1m at ss_hot: missed, 14.52322 dB (at least 20)
- trim_comparator at ss_hot: missed, 0.752084 mV (at most 0.5)
- ota_gain at ss_hot: missed, 22.1081 dB (at least 50)
- mirror_pole at ss_hot: missed, 9.007062 MHz (at least 40)
- psrr_1m at ss_hot at 1.98 V, 85 C: missed, 15.89923 dB (at least 20)
- trim_comparator at ss_hot at 1.98 V, 85 C: missed, 0.737756 mV (at most 0.5)
- ota_gain at ss_hot at 1.98 V, 85 C: missed, 21.9002 dB (at least 50)
- mirror_pole at ss_hot at 1.98 V, 85 C: missed, 9.197458 MHz (at least 40)
- trim_comparator at ff_hot at 1.62 V, -40 C: missed, 0.757838 mV (at most 0.5)
- ota_gain at ff_hot at 1.62 V, -40 C: missed, 26.8522 dB (at least 50)
- mirror_pole at ff_hot at 1.62 V, -40 C: missed, 11.61414 MHz (at least 40)
- psrr_1m at ff_hot at 1.62 V, 85 C: missed, 16.45905 dB (at least 20)
- trim_comparator at ff_hot at 1.62 V, 85 C: missed, 0.767966 mV (at most 0.5)
- ota_gain at ff_hot at 1.62 V, 85 C: missed, 18.5445 dB (at least 50)
- mirror_pole at ff_hot at 1.62 V, 85 C: missed, 9.540111 MHz (at least 40)
- ota_gain at ff_hot at 1.98 V, -40 C: missed, 26.6216 dB (at least 50)
- mirror_pole at ff_hot at 1.98 V, -40 C: missed, 11.89546 MHz (at least 40)
- psrr_1m at ff_hot: missed, 18.09847 dB (at least 20)
- trim_comparator at ff_hot: missed, 0.755386 mV (at most 0.5)
- ota_gain at ff_hot: missed, 18.3172 dB (at least 50)
- mirror_pole at ff_hot: missed, 9.699073 MHz (at least 40)
- psrr_1m at tt_rc_high: missed, 16.90195 dB (at least 20)
- trim_comparator at tt_rc_high: missed, 0.733421 mV (at most 0.5)
- ota_gain at tt_rc_high: missed, 25.0533 dB (at least 50)
- mirror_pole at tt_rc_high: missed, 9.154716 MHz (at least 40)
- psrr_1m at tt_rc_low: missed, 18.97368 dB (at least 20)
- trim_comparator at tt_rc_low: missed, 0.766732 mV (at most 0.5)
- ota_gain at tt_rc_low: missed, 22.7189 dB (at least 50)
- mirror_pole at tt_rc_low: missed, 11.10396 MHz (at least 40)

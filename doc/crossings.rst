Crossings
=========

.. Written by benches/record_crossings.py (make crossings); edit that script, not this file.

Each bench ran once, without mismatch, at each point below (``signoff sim runs/crossings.toml BENCH --corner CORNER [--at vdd=V --at temp=T] --samples 0``, commit 19acaeb, with the drawn blocks extracted). A corner's resistors and capacitors stay at its own skew when --at moves its supply and temperature. A bench with no row of its own (strongarm) shows the figures it printed.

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
     - 1.79224 mV
     - at most 12
     - met
   * - ss_cold
     - startup
     - function
     - 1.79224 mV
     - at most 12
     - met
   * - ss_cold
     - startup
     - startup
     - 11.4529 us
     - at most 20
     - met
   * - ss_cold
     - startup
     - ground_current
     - 84.5337 uA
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
     - 60.5611 deg
     - at least 45
     - met
   * - ss_cold
     - loop
     - phase_margin_55
     - 60.5611 deg
     - at least 55
     - met
   * - ss_cold
     - psrr
     - psrr_dc
     - 52.11755 dB
     - at least 50
     - met
   * - ss_cold
     - psrr
     - psrr_100k
     - 27.74211 dB
     - at least 26
     - met
   * - ss_cold
     - psrr
     - psrr_1m
     - 8.13013 dB
     - at least 20
     - missed
   * - ss_cold
     - loadstep
     - undershoot
     - 127.449 mV
     - at most 200
     - met
   * - ss_cold
     - trim
     - trim_skew
     - 0.106191 mV
     - at most 1.5
     - met
   * - ss_cold
     - trim
     - trim_step
     - 0.384615 mV
     - at most 0.5
     - met
   * - ss_cold
     - trim
     - trim_range
     - 12.1154 mV
     - at least 8
     - met
   * - ss_cold
     - trim
     - trim_comparator
     - 0.425034 mV
     - at most 0.5
     - met
   * - ss_cold
     - trim
     - trim_late_reference
     - 1.00011e-07 mV
     - at most 1.5
     - met
   * - ss_cold
     - bias
     - bias_startup
     - 1.36536 us
     - at most 2
     - met
   * - ss_cold
     - ota
     - ota_gain
     - 27.3388 dB
     - at least 50
     - missed
   * - ss_cold
     - ota
     - mirror_pole
     - 26.59207 MHz
     - at least 40
     - missed
   * - ss_cold
     - ota
     - fb_pole
     - 40.86515 MHz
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
     - delay_ns=1.1023, offset_mv=7.3047, offset_cm0v8_mv=-4.4766, offset_cm1v0_mv=-5.9766, offset_cmhigh_mv=-7.3047, kick_mv=2.0768, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=0.15785
     - printed
   * - ss_cold at 1.98 V, -40 C
     - startup
     - function_tt
     - 1.84817 mV
     - at most 12
     - met
   * - ss_cold at 1.98 V, -40 C
     - startup
     - function
     - 1.84817 mV
     - at most 12
     - met
   * - ss_cold at 1.98 V, -40 C
     - startup
     - startup
     - 11.3679 us
     - at most 20
     - met
   * - ss_cold at 1.98 V, -40 C
     - startup
     - ground_current
     - 87.493 uA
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
     - 60.3143 deg
     - at least 45
     - met
   * - ss_cold at 1.98 V, -40 C
     - loop
     - phase_margin_55
     - 60.3143 deg
     - at least 55
     - met
   * - ss_cold at 1.98 V, -40 C
     - psrr
     - psrr_dc
     - 63.53935 dB
     - at least 50
     - met
   * - ss_cold at 1.98 V, -40 C
     - psrr
     - psrr_100k
     - 28.52555 dB
     - at least 26
     - met
   * - ss_cold at 1.98 V, -40 C
     - psrr
     - psrr_1m
     - 8.823219 dB
     - at least 20
     - missed
   * - ss_cold at 1.98 V, -40 C
     - loadstep
     - undershoot
     - 126.938 mV
     - at most 200
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_skew
     - 0.116854 mV
     - at most 1.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_step
     - 0.384615 mV
     - at most 0.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_range
     - 12.1154 mV
     - at least 8
     - met
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_comparator
     - 0.816159 mV
     - at most 0.5
     - missed
   * - ss_cold at 1.98 V, -40 C
     - trim
     - trim_late_reference
     - 9.38947e-08 mV
     - at most 1.5
     - met
   * - ss_cold at 1.98 V, -40 C
     - bias
     - bias_startup
     - 1.03388 us
     - at most 2
     - met
   * - ss_cold at 1.98 V, -40 C
     - ota
     - ota_gain
     - 27.1584 dB
     - at least 50
     - missed
   * - ss_cold at 1.98 V, -40 C
     - ota
     - mirror_pole
     - 27.60302 MHz
     - at least 40
     - missed
   * - ss_cold at 1.98 V, -40 C
     - ota
     - fb_pole
     - 41.05851 MHz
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
     - delay_ns=0.9191, offset_mv=11.805, offset_cm0v8_mv=-5.1016, offset_cm1v0_mv=-6.1797, offset_cmhigh_mv=-11.805, kick_mv=2.7466, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=0.16974
     - printed
   * - ss_hot
     - startup
     - function_tt
     - 2.51511 mV
     - at most 12
     - met
   * - ss_hot
     - startup
     - function
     - 2.51511 mV
     - at most 12
     - met
   * - ss_hot
     - startup
     - startup
     - 10.3079 us
     - at most 20
     - met
   * - ss_hot
     - startup
     - ground_current
     - 99.8227 uA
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
     - 61.869 deg
     - at least 45
     - met
   * - ss_hot
     - loop
     - phase_margin_55
     - 61.869 deg
     - at least 55
     - met
   * - ss_hot
     - psrr
     - psrr_dc
     - 50.04651 dB
     - at least 50
     - met
   * - ss_hot
     - psrr
     - psrr_100k
     - 26.61963 dB
     - at least 26
     - met
   * - ss_hot
     - psrr
     - psrr_1m
     - 7.096274 dB
     - at least 20
     - missed
   * - ss_hot
     - loadstep
     - undershoot
     - 176.677 mV
     - at most 200
     - met
   * - ss_hot
     - trim
     - trim_skew
     - 0.0251805 mV
     - at most 1.5
     - met
   * - ss_hot
     - trim
     - trim_step
     - 0.384615 mV
     - at most 0.5
     - met
   * - ss_hot
     - trim
     - trim_range
     - 12.1154 mV
     - at least 8
     - met
   * - ss_hot
     - trim
     - trim_comparator
     - 0.418259 mV
     - at most 0.5
     - met
   * - ss_hot
     - trim
     - trim_late_reference
     - 8.18436e-08 mV
     - at most 1.5
     - met
   * - ss_hot
     - bias
     - bias_startup
     - 1.324153 us
     - at most 2
     - met
   * - ss_hot
     - ota
     - ota_gain
     - 19.9984 dB
     - at least 50
     - missed
   * - ss_hot
     - ota
     - mirror_pole
     - 21.98491 MHz
     - at least 40
     - missed
   * - ss_hot
     - ota
     - fb_pole
     - 42.57326 MHz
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
     - delay_ns=0.995, offset_mv=7.7891, offset_cm0v8_mv=-4.9922, offset_cm1v0_mv=-6.5391, offset_cmhigh_mv=-7.7891, kick_mv=1.703, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=2.2681
     - printed
   * - ss_hot at 1.98 V, 85 C
     - startup
     - function_tt
     - 2.72575 mV
     - at most 12
     - met
   * - ss_hot at 1.98 V, 85 C
     - startup
     - function
     - 2.72575 mV
     - at most 12
     - met
   * - ss_hot at 1.98 V, 85 C
     - startup
     - startup
     - 10.2729 us
     - at most 20
     - met
   * - ss_hot at 1.98 V, 85 C
     - startup
     - ground_current
     - 102.422 uA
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
     - 61.6593 deg
     - at least 45
     - met
   * - ss_hot at 1.98 V, 85 C
     - loop
     - phase_margin_55
     - 61.6593 deg
     - at least 55
     - met
   * - ss_hot at 1.98 V, 85 C
     - psrr
     - psrr_dc
     - 63.14456 dB
     - at least 50
     - met
   * - ss_hot at 1.98 V, 85 C
     - psrr
     - psrr_100k
     - 27.97646 dB
     - at least 26
     - met
   * - ss_hot at 1.98 V, 85 C
     - psrr
     - psrr_1m
     - 8.283618 dB
     - at least 20
     - missed
   * - ss_hot at 1.98 V, 85 C
     - loadstep
     - undershoot
     - 174.299 mV
     - at most 200
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_skew
     - 0.270683 mV
     - at most 1.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_step
     - 0.37037 mV
     - at most 0.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_range
     - 11.6667 mV
     - at least 8
     - met
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_comparator
     - 0.811866 mV
     - at most 0.5
     - missed
   * - ss_hot at 1.98 V, 85 C
     - trim
     - trim_late_reference
     - 4.25584e-08 mV
     - at most 1.5
     - met
   * - ss_hot at 1.98 V, 85 C
     - bias
     - bias_startup
     - 1.042242 us
     - at most 2
     - met
   * - ss_hot at 1.98 V, 85 C
     - ota
     - ota_gain
     - 19.784 dB
     - at least 50
     - missed
   * - ss_hot at 1.98 V, 85 C
     - ota
     - mirror_pole
     - 22.48643 MHz
     - at least 40
     - missed
   * - ss_hot at 1.98 V, 85 C
     - ota
     - fb_pole
     - 42.67063 MHz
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
     - delay_ns=0.8801, offset_mv=12.008, offset_cm0v8_mv=-5.6172, offset_cm1v0_mv=-6.7891, offset_cmhigh_mv=-12.008, kick_mv=2.3165, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=3.6198
     - printed
   * - ff_hot at 1.62 V, -40 C
     - startup
     - function_tt
     - 1.9402 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, -40 C
     - startup
     - function
     - 1.9402 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, -40 C
     - startup
     - startup
     - 10.0929 us
     - at most 20
     - met
   * - ff_hot at 1.62 V, -40 C
     - startup
     - ground_current
     - 111.285 uA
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
     - 56.7952 deg
     - at least 45
     - met
   * - ff_hot at 1.62 V, -40 C
     - loop
     - phase_margin_55
     - 56.7952 deg
     - at least 55
     - met
   * - ff_hot at 1.62 V, -40 C
     - psrr
     - psrr_dc
     - 55.87772 dB
     - at least 50
     - met
   * - ff_hot at 1.62 V, -40 C
     - psrr
     - psrr_100k
     - 31.3229 dB
     - at least 26
     - met
   * - ff_hot at 1.62 V, -40 C
     - psrr
     - psrr_1m
     - 11.4495 dB
     - at least 20
     - missed
   * - ff_hot at 1.62 V, -40 C
     - loadstep
     - undershoot
     - 109.439 mV
     - at most 200
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_skew
     - 0.261677 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_step
     - 0.4 mV
     - at most 0.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_range
     - 12.6 mV
     - at least 8
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_comparator
     - 0.429791 mV
     - at most 0.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - trim
     - trim_late_reference
     - 9.74556e-08 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, -40 C
     - bias
     - bias_startup
     - 0.9054547 us
     - at most 2
     - met
   * - ff_hot at 1.62 V, -40 C
     - ota
     - ota_gain
     - 24.7832 dB
     - at least 50
     - missed
   * - ff_hot at 1.62 V, -40 C
     - ota
     - mirror_pole
     - 28.65331 MHz
     - at least 40
     - missed
   * - ff_hot at 1.62 V, -40 C
     - ota
     - fb_pole
     - 40.65948 MHz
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
     - delay_ns=0.6788, offset_mv=7.6953, offset_cm0v8_mv=-4.7734, offset_cm1v0_mv=-6.3203, offset_cmhigh_mv=-7.6953, kick_mv=2.1429, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=0.18332
     - printed
   * - ff_hot at 1.62 V, 85 C
     - startup
     - function_tt
     - 7.77979 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, 85 C
     - startup
     - function
     - 7.77979 mV
     - at most 12
     - met
   * - ff_hot at 1.62 V, 85 C
     - startup
     - startup
     - 9.54291 us
     - at most 20
     - met
   * - ff_hot at 1.62 V, 85 C
     - startup
     - ground_current
     - 131.075 uA
     - at most 120
     - missed
   * - ff_hot at 1.62 V, 85 C
     - startup
     - vref_unpowered
     - 0.721277 uA
     - at most 1
     - met
   * - ff_hot at 1.62 V, 85 C
     - loop
     - phase_margin
     - 61.1785 deg
     - at least 45
     - met
   * - ff_hot at 1.62 V, 85 C
     - loop
     - phase_margin_55
     - 61.1785 deg
     - at least 55
     - met
   * - ff_hot at 1.62 V, 85 C
     - psrr
     - psrr_dc
     - 50.73042 dB
     - at least 50
     - met
   * - ff_hot at 1.62 V, 85 C
     - psrr
     - psrr_100k
     - 29.87715 dB
     - at least 26
     - met
   * - ff_hot at 1.62 V, 85 C
     - psrr
     - psrr_1m
     - 10.07228 dB
     - at least 20
     - missed
   * - ff_hot at 1.62 V, 85 C
     - loadstep
     - undershoot
     - 155.071 mV
     - at most 200
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_skew
     - 0.238197 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_step
     - 0.4 mV
     - at most 0.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_range
     - 12.6 mV
     - at least 8
     - met
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_comparator
     - 0.854229 mV
     - at most 0.5
     - missed
   * - ff_hot at 1.62 V, 85 C
     - trim
     - trim_late_reference
     - 2.22045e-13 mV
     - at most 1.5
     - met
   * - ff_hot at 1.62 V, 85 C
     - bias
     - bias_startup
     - 1.153743 us
     - at most 2
     - met
   * - ff_hot at 1.62 V, 85 C
     - ota
     - ota_gain
     - 16.5302 dB
     - at least 50
     - missed
   * - ff_hot at 1.62 V, 85 C
     - ota
     - mirror_pole
     - 23.72823 MHz
     - at least 40
     - missed
   * - ff_hot at 1.62 V, 85 C
     - ota
     - fb_pole
     - 42.19842 MHz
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
     - delay_ns=0.6712, offset_mv=8.2266, offset_cm0v8_mv=-5.4141, offset_cm1v0_mv=-6.9609, offset_cmhigh_mv=-8.2266, kick_mv=2.056, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=58.7
     - printed
   * - ff_hot at 1.98 V, -40 C
     - startup
     - function_tt
     - 2.11419 mV
     - at most 12
     - met
   * - ff_hot at 1.98 V, -40 C
     - startup
     - function
     - 2.11419 mV
     - at most 12
     - met
   * - ff_hot at 1.98 V, -40 C
     - startup
     - startup
     - 10.0529 us
     - at most 20
     - met
   * - ff_hot at 1.98 V, -40 C
     - startup
     - ground_current
     - 114.807 uA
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
     - 56.3493 deg
     - at least 45
     - met
   * - ff_hot at 1.98 V, -40 C
     - loop
     - phase_margin_55
     - 56.3493 deg
     - at least 55
     - met
   * - ff_hot at 1.98 V, -40 C
     - psrr
     - psrr_dc
     - 64.65525 dB
     - at least 50
     - met
   * - ff_hot at 1.98 V, -40 C
     - psrr
     - psrr_100k
     - 32.22367 dB
     - at least 26
     - met
   * - ff_hot at 1.98 V, -40 C
     - psrr
     - psrr_1m
     - 12.30851 dB
     - at least 20
     - missed
   * - ff_hot at 1.98 V, -40 C
     - loadstep
     - undershoot
     - 108.047 mV
     - at most 200
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_skew
     - 0.0241464 mV
     - at most 1.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_step
     - 0.384615 mV
     - at most 0.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_range
     - 12.1154 mV
     - at least 8
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_comparator
     - 0.415058 mV
     - at most 0.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - trim
     - trim_late_reference
     - 5.38527e-08 mV
     - at most 1.5
     - met
   * - ff_hot at 1.98 V, -40 C
     - bias
     - bias_startup
     - 0.6794723 us
     - at most 2
     - met
   * - ff_hot at 1.98 V, -40 C
     - ota
     - ota_gain
     -
     - 1 of 1 runs gave no value: at ff_hot temp=-40.0 vdd=1.98, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ota.ff_hot.vdd1.98.temp-40/spec/ota/ff_hot_temp_-40.0_vdd_1.98/run.log
     - not measured
   * - ff_hot at 1.98 V, -40 C
     - ota
     - mirror_pole
     -
     - 1 of 1 runs gave no value: at ff_hot temp=-40.0 vdd=1.98, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ota.ff_hot.vdd1.98.temp-40/spec/ota/ff_hot_temp_-40.0_vdd_1.98/run.log
     - not measured
   * - ff_hot at 1.98 V, -40 C
     - ota
     - fb_pole
     -
     - 1 of 1 runs gave no value: at ff_hot temp=-40.0 vdd=1.98, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ota.ff_hot.vdd1.98.temp-40/spec/ota/ff_hot_temp_-40.0_vdd_1.98/run.log
     - not measured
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
     - delay_ns=0.5912, offset_mv=12.414, offset_cm0v8_mv=-5.4453, offset_cm1v0_mv=-6.5234, offset_cmhigh_mv=-12.414, kick_mv=2.8835, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=0.28067
     - printed
   * - ff_hot
     - startup
     - function_tt
     - 10.2812 mV
     - at most 12
     - met
   * - ff_hot
     - startup
     - function
     - 10.2812 mV
     - at most 12
     - met
   * - ff_hot
     - startup
     - startup
     - 9.5079 us
     - at most 20
     - met
   * - ff_hot
     - startup
     - ground_current
     - 134.313 uA
     - at most 120
     - missed
   * - ff_hot
     - startup
     - vref_unpowered
     - 0.721277 uA
     - at most 1
     - met
   * - ff_hot
     - loop
     - phase_margin
     - 62.7499 deg
     - at least 45
     - met
   * - ff_hot
     - loop
     - phase_margin_55
     - 62.7499 deg
     - at least 55
     - met
   * - ff_hot
     - psrr
     - psrr_dc
     - 63.9533 dB
     - at least 50
     - met
   * - ff_hot
     - psrr
     - psrr_100k
     - 31.55852 dB
     - at least 26
     - met
   * - ff_hot
     - psrr
     - psrr_1m
     - 11.63749 dB
     - at least 20
     - missed
   * - ff_hot
     - loadstep
     - undershoot
     - 153.723 mV
     - at most 200
     - met
   * - ff_hot
     - trim
     - trim_skew
     - 0.04649 mV
     - at most 1.5
     - met
   * - ff_hot
     - trim
     - trim_step
     - 0.384615 mV
     - at most 0.5
     - met
   * - ff_hot
     - trim
     - trim_range
     - 12.1154 mV
     - at least 8
     - met
   * - ff_hot
     - trim
     - trim_comparator
     - 0.829781 mV
     - at most 0.5
     - missed
   * - ff_hot
     - trim
     - trim_late_reference
     - 0 mV
     - at most 1.5
     - met
   * - ff_hot
     - bias
     - bias_startup
     - 1.027812 us
     - at most 2
     - met
   * - ff_hot
     - ota
     - ota_gain
     - 16.3048 dB
     - at least 50
     - missed
   * - ff_hot
     - ota
     - mirror_pole
     - 24.15313 MHz
     - at least 40
     - missed
   * - ff_hot
     - ota
     - fb_pole
     - 42.24978 MHz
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
     - delay_ns=0.6209, offset_mv=12.383, offset_cm0v8_mv=-6.0703, offset_cm1v0_mv=-7.2578, offset_cmhigh_mv=-12.383, kick_mv=2.7439, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=110.76
     - printed
   * - tt_rc_high
     - startup
     - function_tt
     - 2.25385 mV
     - at most 12
     - met
   * - tt_rc_high
     - startup
     - function
     - 2.25385 mV
     - at most 12
     - met
   * - tt_rc_high
     - startup
     - startup
     - 10.3729 us
     - at most 20
     - met
   * - tt_rc_high
     - startup
     - ground_current
     - 92.5401 uA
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
     - 62.7734 deg
     - at least 45
     - met
   * - tt_rc_high
     - loop
     - phase_margin_55
     - 62.7734 deg
     - at least 55
     - met
   * - tt_rc_high
     - psrr
     - psrr_dc
     - 60.94991 dB
     - at least 50
     - met
   * - tt_rc_high
     - psrr
     - psrr_100k
     - 27.84572 dB
     - at least 26
     - met
   * - tt_rc_high
     - psrr
     - psrr_1m
     - 8.175553 dB
     - at least 20
     - missed
   * - tt_rc_high
     - loadstep
     - undershoot
     - 161.562 mV
     - at most 200
     - met
   * - tt_rc_high
     - trim
     - trim_skew
     - 0.108975 mV
     - at most 1.5
     - met
   * - tt_rc_high
     - trim
     - trim_step
     - 0.384615 mV
     - at most 0.5
     - met
   * - tt_rc_high
     - trim
     - trim_range
     - 12.1154 mV
     - at least 8
     - met
   * - tt_rc_high
     - trim
     - trim_comparator
     - 0.816677 mV
     - at most 0.5
     - missed
   * - tt_rc_high
     - trim
     - trim_late_reference
     - 6.10016e-08 mV
     - at most 1.5
     - met
   * - tt_rc_high
     - bias
     - bias_startup
     - 1.018666 us
     - at most 2
     - met
   * - tt_rc_high
     - ota
     - ota_gain
     - 23.0012 dB
     - at least 50
     - missed
   * - tt_rc_high
     - ota
     - mirror_pole
     - 22.23754 MHz
     - at least 40
     - missed
   * - tt_rc_high
     - ota
     - fb_pole
     - 42.06133 MHz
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
     - delay_ns=0.7555, offset_mv=9.7734, offset_cm0v8_mv=-5.1641, offset_cm1v0_mv=-6.4766, offset_cmhigh_mv=-9.7734, kick_mv=2.2331, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=0.90609
     - printed
   * - tt_rc_low
     - startup
     - function_tt
     - 2.49272 mV
     - at most 12
     - met
   * - tt_rc_low
     - startup
     - function
     - 2.49272 mV
     - at most 12
     - met
   * - tt_rc_low
     - startup
     - startup
     - 9.94291 us
     - at most 20
     - met
   * - tt_rc_low
     - startup
     - ground_current
     - 126.751 uA
     - at most 120
     - missed
   * - tt_rc_low
     - startup
     - vref_unpowered
     - 0.658575 uA
     - at most 1
     - met
   * - tt_rc_low
     - loop
     - phase_margin
     - 56.5244 deg
     - at least 45
     - met
   * - tt_rc_low
     - loop
     - phase_margin_55
     - 56.5244 deg
     - at least 55
     - met
   * - tt_rc_low
     - psrr
     - psrr_dc
     - 61.08989 dB
     - at least 50
     - met
   * - tt_rc_low
     - psrr
     - psrr_100k
     - 31.79989 dB
     - at least 26
     - met
   * - tt_rc_low
     - psrr
     - psrr_1m
     - 11.88005 dB
     - at least 20
     - missed
   * - tt_rc_low
     - loadstep
     - undershoot
     - 129.043 mV
     - at most 200
     - met
   * - tt_rc_low
     - trim
     - trim_skew
     - 0.261723 mV
     - at most 1.5
     - met
   * - tt_rc_low
     - trim
     - trim_step
     - 0.4 mV
     - at most 0.5
     - met
   * - tt_rc_low
     - trim
     - trim_range
     - 12.6 mV
     - at least 8
     - met
   * - tt_rc_low
     - trim
     - trim_comparator
     - 0.429468 mV
     - at most 0.5
     - met
   * - tt_rc_low
     - trim
     - trim_late_reference
     - 9.00695e-08 mV
     - at most 1.5
     - met
   * - tt_rc_low
     - bias
     - bias_startup
     - 0.9301169 us
     - at most 2
     - met
   * - tt_rc_low
     - ota
     - ota_gain
     - 20.5126 dB
     - at least 50
     - missed
   * - tt_rc_low
     - ota
     - mirror_pole
     - 27.49398 MHz
     - at least 40
     - missed
   * - tt_rc_low
     - ota
     - fb_pole
     - 41.62813 MHz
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
     - delay_ns=0.7555, offset_mv=9.7734, offset_cm0v8_mv=-5.1641, offset_cm1v0_mv=-6.4766, offset_cmhigh_mv=-9.7734, kick_mv=2.2331, cm0v8_plus_ok=1, cm0v8_minus_ok=1, cmhigh_plus_ok=1, cmhigh_minus_ok=1, idle_na=0.90609
     - printed

Rows not met at a crossing:

- psrr_1m at ss_cold: missed, 8.13013 dB (at least 20)
- ota_gain at ss_cold: missed, 27.3388 dB (at least 50)
- mirror_pole at ss_cold: missed, 26.59207 MHz (at least 40)
- psrr_1m at ss_cold at 1.98 V, -40 C: missed, 8.823219 dB (at least 20)
- trim_comparator at ss_cold at 1.98 V, -40 C: missed, 0.816159 mV (at most 0.5)
- ota_gain at ss_cold at 1.98 V, -40 C: missed, 27.1584 dB (at least 50)
- mirror_pole at ss_cold at 1.98 V, -40 C: missed, 27.60302 MHz (at least 40)
- psrr_1m at ss_hot: missed, 7.096274 dB (at least 20)
- ota_gain at ss_hot: missed, 19.9984 dB (at least 50)
- mirror_pole at ss_hot: missed, 21.98491 MHz (at least 40)
- psrr_1m at ss_hot at 1.98 V, 85 C: missed, 8.283618 dB (at least 20)
- trim_comparator at ss_hot at 1.98 V, 85 C: missed, 0.811866 mV (at most 0.5)
- ota_gain at ss_hot at 1.98 V, 85 C: missed, 19.784 dB (at least 50)
- mirror_pole at ss_hot at 1.98 V, 85 C: missed, 22.48643 MHz (at least 40)
- psrr_1m at ff_hot at 1.62 V, -40 C: missed, 11.4495 dB (at least 20)
- ota_gain at ff_hot at 1.62 V, -40 C: missed, 24.7832 dB (at least 50)
- mirror_pole at ff_hot at 1.62 V, -40 C: missed, 28.65331 MHz (at least 40)
- ground_current at ff_hot at 1.62 V, 85 C: missed, 131.075 uA (at most 120)
- psrr_1m at ff_hot at 1.62 V, 85 C: missed, 10.07228 dB (at least 20)
- trim_comparator at ff_hot at 1.62 V, 85 C: missed, 0.854229 mV (at most 0.5)
- ota_gain at ff_hot at 1.62 V, 85 C: missed, 16.5302 dB (at least 50)
- mirror_pole at ff_hot at 1.62 V, 85 C: missed, 23.72823 MHz (at least 40)
- psrr_1m at ff_hot at 1.98 V, -40 C: missed, 12.30851 dB (at least 20)
- ota_gain at ff_hot at 1.98 V, -40 C: not measured,   (1 of 1 runs gave no value: at ff_hot temp=-40.0 vdd=1.98, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ota.ff_hot.vdd1.98.temp-40/spec/ota/ff_hot_temp_-40.0_vdd_1.98/run.log)
- mirror_pole at ff_hot at 1.98 V, -40 C: not measured,   (1 of 1 runs gave no value: at ff_hot temp=-40.0 vdd=1.98, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ota.ff_hot.vdd1.98.temp-40/spec/ota/ff_hot_temp_-40.0_vdd_1.98/run.log)
- fb_pole at ff_hot at 1.98 V, -40 C: not measured,   (1 of 1 runs gave no value: at ff_hot temp=-40.0 vdd=1.98, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/ota.ff_hot.vdd1.98.temp-40/spec/ota/ff_hot_temp_-40.0_vdd_1.98/run.log)
- ground_current at ff_hot: missed, 134.313 uA (at most 120)
- psrr_1m at ff_hot: missed, 11.63749 dB (at least 20)
- trim_comparator at ff_hot: missed, 0.829781 mV (at most 0.5)
- ota_gain at ff_hot: missed, 16.3048 dB (at least 50)
- mirror_pole at ff_hot: missed, 24.15313 MHz (at least 40)
- psrr_1m at tt_rc_high: missed, 8.175553 dB (at least 20)
- trim_comparator at tt_rc_high: missed, 0.816677 mV (at most 0.5)
- ota_gain at tt_rc_high: missed, 23.0012 dB (at least 50)
- mirror_pole at tt_rc_high: missed, 22.23754 MHz (at least 40)
- ground_current at tt_rc_low: missed, 126.751 uA (at most 120)
- psrr_1m at tt_rc_low: missed, 11.88005 dB (at least 20)
- ota_gain at tt_rc_low: missed, 20.5126 dB (at least 50)
- mirror_pole at tt_rc_low: missed, 27.49398 MHz (at least 40)

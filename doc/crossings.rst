Crossings
=========

.. Written by benches/record_crossings.py (make crossings); edit that script, not this file.

Each bench ran once, without mismatch, at each point below (`signoff sim runs/crossings.toml BENCH --corner CORNER [--at vdd=V,temp=T] --samples 0`, commit 1ee2cc0, schematic). A corner's resistors and capacitors stay at its own skew when --at moves its supply and temperature.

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
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - startup
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - loop
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - psrr
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - loadstep
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - trim
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - bias
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - ota
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - dac
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - calsw
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_cold at 1.98 V, -40 C
     - strongarm
     - (none)
     -
     - the bench printed no row
     - no rows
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
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - startup
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - loop
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - psrr
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - loadstep
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - trim
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - bias
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - ota
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - dac
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - calsw
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ss_hot at 1.98 V, 85 C
     - strongarm
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - startup
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - loop
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - psrr
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - loadstep
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - trim
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - bias
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - ota
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - dac
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - calsw
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, -40 C
     - strongarm
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - startup
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - loop
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - psrr
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - loadstep
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - trim
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - bias
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - ota
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - dac
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - calsw
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.62 V, 85 C
     - strongarm
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - startup
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - loop
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - psrr
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - loadstep
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - trim
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - bias
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - ota
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - dac
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - calsw
     - (none)
     -
     - the bench printed no row
     - no rows
   * - ff_hot at 1.98 V, -40 C
     - strongarm
     - (none)
     -
     - the bench printed no row
     - no rows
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
     - the bench printed no row
     - no rows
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
     - the bench printed no row
     - no rows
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
     - the bench printed no row
     - no rows

Rows not met at a crossing:

- psrr_1m at ss_cold: missed, 8.13013 dB (at least 20)
- ota_gain at ss_cold: missed, 27.3388 dB (at least 50)
- mirror_pole at ss_cold: missed, 26.59207 MHz (at least 40)
- (none) at ss_cold: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ss_cold at 1.98 V, -40 C: no rows,   (the bench printed no row)
- psrr_1m at ss_hot: missed, 7.096274 dB (at least 20)
- ota_gain at ss_hot: missed, 19.9984 dB (at least 50)
- mirror_pole at ss_hot: missed, 21.98491 MHz (at least 40)
- (none) at ss_hot: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ss_hot at 1.98 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.62 V, 85 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- (none) at ff_hot at 1.98 V, -40 C: no rows,   (the bench printed no row)
- ground_current at ff_hot: missed, 134.313 uA (at most 120)
- psrr_1m at ff_hot: missed, 11.63749 dB (at least 20)
- trim_comparator at ff_hot: missed, 0.829781 mV (at most 0.5)
- ota_gain at ff_hot: missed, 16.3048 dB (at least 50)
- mirror_pole at ff_hot: missed, 24.15313 MHz (at least 40)
- (none) at ff_hot: no rows,   (the bench printed no row)
- psrr_1m at tt_rc_high: missed, 8.175553 dB (at least 20)
- trim_comparator at tt_rc_high: missed, 0.816677 mV (at most 0.5)
- ota_gain at tt_rc_high: missed, 23.0012 dB (at least 50)
- mirror_pole at tt_rc_high: missed, 22.23754 MHz (at least 40)
- (none) at tt_rc_high: no rows,   (the bench printed no row)
- ground_current at tt_rc_low: missed, 126.751 uA (at most 120)
- psrr_1m at tt_rc_low: missed, 11.88005 dB (at least 20)
- ota_gain at tt_rc_low: missed, 20.5126 dB (at least 50)
- mirror_pole at tt_rc_low: missed, 27.49398 MHz (at least 40)
- (none) at tt_rc_low: no rows,   (the bench printed no row)

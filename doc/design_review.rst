Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case that they worked through by hand, with its fix and the test or run that now covers it. Rows marked *pending* name the item of ``signoff/pending`` that holds them open. Figures in the first table come from the CI run of commit 13b9b4b, when they were first recorded. Figures in the block-run section come from ``make blocks`` at commit 41f332b.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - From the moment cal falls, fb on the OTA's inverting input makes the loop positive through the inverting pass device, and vout stays at 0 V.
     - Blocks every row
     - fb reaches the diode-side input through S3 and vref drives the output-side input. The comparator and controller signs follow from that.
     - startup bench at tt (row function_tt); trim bench
   * - 2
     - At ss_cold and 1.62 V, pfet_01v8's threshold leaves Mp needing a gate near 0.25 V and pushes the OTA mirror's diode node below its tail node.
     - Blocks several rows at ss_cold
     - Mp, its replicas, the OTA mirror, Mz, Mzb and S1's PMOS are pfet_01v8_lvt.
     - ota and bias benches print their node voltages (``make blocks`` ran them at ss_cold); the loop bench prints gate, tail, diode and node B at each load in CI
   * - 3
     - At ss_cold and 5 mA, Mz on the gate side has no gate bias, so Rz grows tenfold.
     - Blocks phase_margin at ss_cold
     - Mz sits between node X and vout, Mzb's source is on vout, and the replica's cascode holds Mrep's drain at vout.
     - loop bench prints V(B) at every load (0.43 V at ss_cold and 5 mA)
   * - 4
     - At ff_hot and 50 uA, the gate-node pole falls to 0.84 of the unity-gain frequency.
     - Blocks phase_margin
     - Cc of 20 pF with a 45 uA tail, 30 uA in the divider, Rz aimed below the cancelling value.
     - loop bench at ff_hot
   * - 5
     - With N = 500 the replica chain's devices are under 1 um\ :sup:`2` and Rz moves by half at 1 sigma of mismatch.
     - Eats the Rz window
     - N = 60 here, with every chain device at 14 um\ :sup:`2`.
     - loop bench over 10 mismatch samples (row phase_margin_mismatch)
   * - 6
     - At ss_cold and 5 mA the unity-gain frequency falls, leaving under 1 dB of rejection margin at 100 kHz.
     - Eats the psrr_100k margin
     - Unity-gain frequency centred near 3 MHz at tt.
     - psrr bench at ss_cold (row psrr_100k)
   * - 7
     - A steered bit moves the OTA current by twice its weight, so the trim step and range must both hold across the 1.54-fold temperature drift of Iu/gm1.
     - Eats the trim range or the half-step budget
     - Iu near 80 nA at tt from a 14-unit reference, step at most 0.5 mV and range at least 8 mV at the OTA input.
     - dac bench over all codes at every corner (row dac_monotonic); trim bench at every corner (rows trim_step and trim_range); accuracy bench prints the code
   * - 8
     - At ss_cold and 1.62 V, an NMOS and a regular PMOS in S1 are both off for a gate between 0.77 and 1.0 V, which puts a 0.8 MHz pole in the loop.
     - Blocks phase_margin at ss_cold
     - S1 is an lvt transmission gate.
     - calsw bench sweeps the node from 0.5 V to the rail at every corner (row s1_pole)
   * - 9
     - With en high while vin ramps over 20 us, the bias comes up before the OTA and comparator work, so the top bits are decided wrongly and frozen.
     - Blocks function after a rail ramp
     - bias_ok also needs vin above about 1.52 V, with hysteresis, and its fall restarts the search.
     - startup bench, rail-ramp case; bias bench prints the thresholds
   * - 10
     - The plan's margin counted only the gate-node pole. With the mirror and fb poles at their old 15 MHz floor the margin was 44 degrees.
     - Blocks phase_margin
     - The margin is simulated with every pole present.
     - loop bench at every corner
   * - 11
     - At ss_cold, a 14 uA tail slews the gate too slowly for a 0.1 to 5 mA step, giving about 210 mV of undershoot.
     - Risks undershoot
     - 45 uA tail at tt from a constant-gm bias (33 uA at ss_cold).
     - loadstep bench at ss_cold (row undershoot)
   * - 12
     - Once the OTA is drawn, a planted fault in its schematic changes nothing, because the extracted netlist is simulated.
     - Breaks the faults check
     - The model-moving fault goes into the bias block, which is never drawn.
     - faults check: fault-bias-quarter-ratio fails psrr_100k, and its second entry fails the model's row model_psrr_100k

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - S1
     - The DAC's bias could be left unconnected with every row still met, because the untrimmed offset and the other errors fit in 12 mV and row function has no mismatch.
     - The trim could be dead and ship
     - A bench powers the regulator up as drawn and with the fb input device's threshold moved 5 mV up and 5 mV down, and compares the calibrated outputs.
     - trim bench at every corner (row trim_skew, at most 1.5 mV)

Block runs at ss_cold
---------------------

Findings 2, 7 and 8 ask for each block's shortest bench at ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high). ``make blocks`` ran the bias, ota, dac, calsw and strongarm benches at tt, ss_cold and ff_hot on the schematic at commit 41f332b on 2026-12-25 (none of these benches holds the pass device, which is all that changed since), and every run completed. The ss_cold results:

.. list-table::
   :header-rows: 1

   * - Block
     - Figure at ss_cold
     - Headroom it shows
   * - swaldo_bias
     - OTA reference 1.81 uA (OTA tail 33 uA), output mirror gate at 0.85 V
     - output devices saturated with their load held at 0.9 V (current within 0.8%)
   * - swaldo_ota
     - tail node 0.456 V, diode node 0.903 V, gm1 408 uS, gain 37.9 dB
     - input pair has 0.45 V across it on the diode side
   * - swaldo_dac
     - step 157 nA (twice Iu), range 4.95 uA, monotonic
     - unit sinks saturated with out at 0.5 V
   * - swaldo_calsw
     - S1 at most 4.2 kOhm from 0.5 V to the rail, pole 163 MHz with the OTA output node
     - above the 50 MHz floor of finding 8
   * - swaldo_strongarm
     - offset 0.65 mV without mismatch, 5.1 ns to decide 2 mV at 0.8 V common mode
     - decides at both ends of its 0.8 to 1.45 V input range

The loop bench prints the same nodes in the whole regulator: at ss_cold and 5 mA the gate is at 0.73 V and node B at 0.43 V, above the 0.15 V that the Iz sink needs.

Cases from the review of the first cut
--------------------------------------

The first cut was reviewed once it met every transistor row at three corners. Its findings came from reading the netlists and benches and from three cases simulated at tt. Figures below marked *of record* come from ``signoff run signoff/swaldo.toml`` at commit 966c49d, on the extracted error amplifier, Miller network and DAC; the rest name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - C1
     - The lock gained the ss_hot corner (ss, 1.62 V, 85 C), where psrr_dc was 48.5 dB at 5 mA against 50 dB.
     - Blocks psrr_dc
     - The OTA's pair went from L = 2 um to 4 um, and its tail from 18 to 24 units.
     - psrr bench at four corners (row psrr_dc, 50.05 dB at ss_hot of record)
   * - R1
     - The OTA's gain was 38 dB at every corner against 50 dB, which cost psrr_dc, load regulation and the trim's worth over mismatch.
     - Eats every DC margin
     - Pair 80/4 um, mirror 240/2 um in deep weak inversion, 24-unit tail: 38 to 40 dB in the middle and at the bottom of the gate range, 16 to 27 dB at the top, where the mirror's output device has 0.16 V across it. 50 dB is out of reach for this topology on the kit, and the mirror pole is 22 to 31 MHz against the plan's 40 MHz (three attempts in the design notes).
     - ota bench at four corners, printing the gain at both ends and in the middle (rows ota_gain, mirror_pole and fb_pole; the first two are open)
   * - R2
     - The margins at the worst corner were not shown beside the limits.
     - Hides thin margins
     - The README's results table gives each row's worst figure and corner, the aim beside the limit, and whether an aim is missed.
     - README, from the run of record
   * - R3
     - The comparator's offset reaches the trim divided only by the OTA's gain, about 0.56 mV from the 0.42/0.15 um pair against the plan's 0.2 mV. The design note that said 0.1 mV was wrong.
     - Eats the trim budget
     - Pair 2/0.5 um with its kickback dummies scaled to match, 12 mV rms over 20 samples. The note is corrected. At ff_hot a 3-sigma offset still moves the code by two steps.
     - trim bench, comparator moved by 3 sigma each way (row trim_comparator, met at three corners, open at ff_hot with 0.85 mV)
   * - R4
     - bias_ok ignored the reference, so a reference that arrived after en gave an empty calibration that was never redone.
     - Wrong trim, silently
     - A second comparator in the bias block holds bias_ok low until vref is above 22/43 of vin, so a reference that comes or returns restarts the search.
     - trim bench, reference ramping from 3 to 9 us with the +5 mV skew (row trim_late_reference, no shift at any corner of record)
   * - R5
     - S3's PMOS put a p+ diffusion on vref in an n-well on vin, so a reference up before the rail fed 212 uA into the well.
     - Loads the reference
     - 1.6 MOhm of res_high_po in series with S3's reference branch, bypassed by a PMOS with its well on vref once vin is up. The port table now says what vref feeds.
     - startup bench, rail-ramp case with the reference up from the start through 1 kOhm (row vref_unpowered, 0.72 uA at ff_hot of record; the calibrated result is row function)
   * - R6
     - The DAC's unit current followed the bias, so Iu/gm1 rose 1.54 times from -40 to 85 C and a code found at one end was wrong at the other.
     - Accuracy drifts after calibration
     - A loop in the bias block sets the DAC reference from vref across 0.94 MOhm of res_high_po, the same type as the bias resistor, so Iu/gm1 follows 1/R and not T.
     - drift bench, codes found at -40 and 85 C by the controller's search applied at the other end with the +5 mV skew (row trim_drift, no shift at any corner of record)
   * - R7
     - Row startup could not fail on slow settling, because each case ended 19 us after en and its final value was the average of its own last 2 us.
     - Hides slow settling
     - Each case runs to 40 us after en, takes its final value at its end, and counts from en or from the rail passing its 1.52 V trip, whichever is later.
     - startup bench (row startup); the figure extractor's tests include a slow creep after ready
   * - R8
     - The trim bench skewed the pair through its instance name, which extraction renumbers.
     - Breaks the trim check once drawn
     - A source between S3's output and the OTA input, through two core ports that every other deck ties together, carries the skew.
     - trim bench on the extracted OTA
   * - M1
     - The loop bench had no mismatch run.
     - Leaves the zero's tracking unproven
     - Row phase_margin_mismatch, 10 samples at ss_cold, ss_hot and ff_hot, and the loop bench prints Rz·gm(Mp) at 50 uA and 5 mA.
     - loop bench (row phase_margin_mismatch, 55.7 degrees at ss_cold in the CI run of commit bf1f6ca; row rz_tracking, open at ss_cold)
   * - M2
     - Ten samples a corner say little about the accuracy's tails.
     - Hides the trim's worth
     - ``make accuracy-100``: 100 samples at ss_cold and ff_hot. The trimmed error is 2.07 mV mean and 2.45 mV worst at ss_cold, and 10.3 mV mean and 11.9 mV worst at ff_hot, where the trimmed mean is above the untrimmed 9.8 mV, because the trim nulls the offset with the OTA output at the diode node and the light-load error comes from its output sitting 0.16 V below vin.
     - doc/accuracy_100.rst (run at commit 584fb67)
   * - M3
     - The benches had not run where the corners cross.
     - Hides a corner-crossing miss
     - ``make crossings``: the regulator's benches and the block benches at ss and ff at both ends of supply and temperature, and tt with both passives high and both low. The miss beyond the rows already open is ground current at tt with passives low (126.8 uA), which is on the pending list. The ota bench did not finish at ff, 1.98 V, -40 C in that record; with its sweeps seeded by nodesets it finished there in 42 s at commit 416cc99 (design notes).
     - doc/crossings.rst (run at commit 19acaeb)
   * - F1
     - Two circuit faults were not planted yet.
     - Leaves the benches unproven
     - Mz biased from a fixed current (tests/faults/fault-mz-fixed-bias.patch) and the OTA tail's bias mirror at a quarter of its ratio (tests/faults/fault-bias-quarter-ratio.patch).
     - faults check of the run of record (phase_margin and psrr_100k)
   * - F2
     - The model and the controller's fault were not planted yet.
     - Leaves the model and the controller's bench unproven
     - The bias fault's second entry judges the model's own rejection at 100 kHz (row model_psrr_100k), and a controller that keeps a trial bit after a high ``cmp`` (tests/faults/fault-ctrl-keeps-bit.patch) must fail logic_bench.
     - faults check of the run of record (model_psrr_100k and logic_bench)

Cases from the review of the released regulator
-----------------------------------------------

The released regulator (every row met at four corners, three blocks drawn) was reviewed again, with two decks run at tt. Figures marked *of record* come from the CI run of commit 2577293, which the README named for that release, and the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R9
     - A reference that has passed the reference-present trip but is still rising while the search runs. The search takes the code for the wrong common mode and never repeats it, and the trim bench's late reference was fully up before the first trial, so row trim_late_reference could not fail.
     - Eats the accuracy margin
     - The controller repeats the six-bit search until two searches in a row give the same code, at most four searches. A power-up with the reference on time takes one search more, 6 us.
     - Trim bench, late case with the reference ramping from 0.6 vref to vref over 30 us and the input skewed -8 mV (row trim_late_reference, under 0.01 mV at every corner of record). The released circuit calibrated 2.13 mV off in that case at ss_cold (design notes). Controller bench cases with the offset moving during the searches (row logic_bench).
   * - R10
     - The clock stopped after ``ready``, as the datasheet allowed, then ``en`` cycled or the rail dipped. The reset synchroniser waits for clock edges, so ``cal`` stays high, S2 holds the gate at vin and the output stays at 0 V until the clock returns.
     - Blocks the function in a documented condition
     - The datasheet now requires clk from each rise of ``en``, and after each fall of the supply-good flag, until ``ready``, and says that the output stays off without it.
     - Controller bench cases with the clock held low and held high after ``ready``, ``en`` cycled, ``ready`` low until the clock restarts and a full calibration after it (row logic_bench)
   * - R11
     - ff_hot at 50 uA, 100 samples: the trimmed error was 10.34 mV mean with a sigma of 0.57 mV, so mean plus three sigma was 12.05 mV against 12 mV, and the trim did worse than the mid-scale code. The OTA works 0.23 V off balance there, where its gain is lowest.
     - Eats the accuracy margin
     - The boost lets I0 fall from 60 to 37 uA at tt, and the mirror went to L = 3 um, which raised the amplifier's gain at the top of the gate range from 16 to 27 dB to 18 to 29 dB (ota bench of record). The diode node still sits 0.24 V below the gate at ff_hot and 50 uA (loop bench of record), so the mend is partial and the aim of 10 mV for mean plus three sigma is missed.
     - Row accuracy_3sigma, 30 samples at ff_hot (10.4 mV of record); ``make accuracy-100`` at all four corners (``doc/accuracy_100.rst``)

Cases from the review of the load-dependent boost
-------------------------------------------------

The boost was reviewed before design work, from the plan and the released design, with operating-point and AC decks at ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - B1
     - Every corner at 5 mA after a +5 mV trim: as the tail grows the input pair leaves weak inversion, so gm1 grows 3 to 4 times while the tail grows 6 to 9 times. A DAC unit that followed the tail would leave about 6 mV at the output.
     - Blocks the 5 mA trim case
     - The DAC reference takes Mbd's current divided by 19.0 (17.4 before I0 rose with R13), a share set from the trim bench's 5 mA case at the four corners. No single share fits every corner, because I0 grows with temperature while the boost does not (design notes), and ss_cold and ff_hot sit near the limit on either side.
     - Trim bench, +5 mV calibration stepped to 0.3, 1 and 5 mA (row trim_skew_5ma, 1.42 mV at ss_cold and 1.39 mV at ff_hot of record)
   * - B2
     - fault-bias-quarter-ratio at ss_hot and 5 mA: with the boost supplying most of the tail, a quarter of I0 barely moves psrr_100k or the model's ripple, so both fault entries go uncaught.
     - Breaks the faults check
     - A new fault ties Mb's gate to vin in the pass cell: psrr_100k falls from 34.5 to 23.8 dB at ss_hot and the model's own figure from 34.2 to 23.2 dB (``signoff sim`` of the psrr and model benches at ss_hot on a patched copy). The quarter-ratio fault now aims at row ota_trim_step, the trim step that the error amplifier's bench measures with its bias and DAC, because the step at calibration grows as gm1 falls with I0. Its model twin was listed in ``signoff/pending``, because no model row saw a quarter of I0, until the model's row at 50 uA of R13 below.
     - Faults check: fault-boost-off, fault-boost-off-model, fault-bias-quarter-ratio
   * - B3
     - ff_hot calibration with I0 cut to 30 to 40 uA: gm1 at calibration falls while the DAC's unit does not, so the trim step grows past 0.5 mV.
     - Blocks trim_step
     - The DAC reference is two thirds of vref/R (two of three units), in step with gm1 at I0.
     - Trim bench (rows trim_step and trim_range, step 0.351 to 0.361 mV, range 11.1 mV or more of record) and the ota bench (row ota_trim_step, 0.354 to 0.369 mV of record)
   * - B4
     - Every corner: an Mb of another width than Mp's fingers falls in another model bin, and with its drain on a diode it sees another Vsd than Mp, so its share of I(Mp) drifts with load.
     - Eats the trim and ground-current margins
     - Mb and Mbd are each one of Mp's 12/0.6 um fingers, with their drains held at vout by cascodes on node B, the gate of Mzb, which became a port of the drawn Miller network.
     - Pass bench, I(Mb)·120/I(Mp) and the same for Mbd from 50 uA to 5 mA (row replica_ratio at every corner, 4.0% at ff_hot of record; row replica_ratio_mismatch, 10 samples at ss_cold and ff_hot, open at ff_hot)

Cases from the review of the boosted regulator
----------------------------------------------

The boosted regulator (every locked row met at four corners, three blocks drawn) was reviewed again with single benches on a scratch copy, a ``.noise`` deck of the calibration's decision among them, and the faster search of the next section was reviewed before design work. Figures marked *of record* come from the CI run of commit 0bf1ba4 that the README names, and the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R12
     - A part whose offset sits near a decision threshold, any corner. The error amplifier's noise at the decision makes two searches differ, and with a search of 6 us a third search took the power-up at ss_cold from 17.9 us to about 24 us, against 20 us. ngspice's transient has no device noise, so no bench saw it.
     - Blocks row startup in silicon for about one part in seven
     - The controller decides one bit per clock (C4) and settles for two clocks after reset in place of four, so four searches take 12 us. The ota bench estimates the decision noise with ``.noise`` and prints the chance of a third and a fourth search.
     - Startup bench, a case with the input skew ramping 3 mV a search, which forces four searches (row startup, 17.05 us at ss_cold of record). Ota bench, decision noise and search chances at every corner (46 to 63 uV rms, and a third search for 15 to 21% of power-ups, of record). Controller bench, a flipped decision, the longest calibration and 2000 power-ups with a seeded decision noise sized from the ota bench (row logic_bench).
   * - R13
     - ss_hot at 50 and 100 uA: the rejection at 100 kHz was 25.43 and 25.89 dB against the specification's 26 dB, which names no load. The boost let I0 fall from 60 to 37 uA, so the worst case moved from 5 mA to light load, where the tail is I0 alone.
     - Misses the specification at light load
     - I0 is three bias units, 44 uA at tt, and the DAC reference resistor follows it to keep the trim step. A larger I0 broke accuracy_3sigma at ff_hot (design notes), so the margin is thin. The model's error amplifier now refers its output conductance to the gate of the present load, so that the model agrees with the transistors at 50 uA too.
     - Psrr bench at 50 uA as well as 5 mA at every corner (row psrr_100k_light, 26.37 dB at ss_hot of record). Model bench at both loads (row model_agreement judges both; row model_psrr_100k_light, 26.30 dB at ss_hot of record, met once the model took its light-load parameters at the pass current of a 50 uA load, see the design notes). fault-bias-quarter-ratio-model now aims at row model_psrr_100k_light.

Cases from the review of the faster search
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - C4
     - One bit per clock at a 50% duty cycle: the compare falls on the rising edge that starts the next bit, so a decision registered there reaches the DAC as the next integration starts. The power-up table also had four clocks of settling where the controller had six, so four searches filled the 20 us exactly.
     - Breaks the faster search
     - The decision reaches the DAC through ``trim`` during the high phase after the strobe, while the output is equalised again, and is registered at the fall. Two faults that the change brought were mended in the core and the controller (design notes): the equaliser is held off until the comparator's done flag rises, pass gates in the core let the code reach the DAC only while the output is equalised, and ``trim`` leaves the controller through latches that hold it through each fall.
     - Startup bench's ramping case at every corner (row startup); trim bench (rows trim_skew, trim_step and trim_late_reference); flow bench (rows flow_setup_slack and flow_hold_slack)

Design notes
============

Each note is a failure met while building the regulator, with its cause and the fix that is now in the netlists. A figure that describes a failing version comes from a run made while designing, with ``signoff sim`` on a scratch copy of the repository or on a scratch deck, neither of which is committed, so it cannot be reproduced from this tree. A figure that describes the design as it then stood names its run (the first notes' figures come from the CI run of commit 13b9b4b, or from ``make blocks`` at commit 41f332b where a note says so). The present design's figures are those of the CI run that the README and the datasheet name.

Pass device and loop
--------------------

Pass device leaked 39 uA at ff_hot
   With Mp at the plan's L = 0.35 um, a sweep of one 800 um device at ff_hot with its gate at vin gave 39 uA of drain current, against the plan's limit of 10 uA. DIBL at the short length is the cause. At L = 0.5 um the same sweep gave 4 uA, and Mp is now 1440 um at L = 0.6 um. Mrep, Mzb, Mz and the cascode moved to the same length so that Rz keeps tracking.

Gate 0.15 V below vin at ff_hot and light load
   The lvt device's threshold is so low at ff_hot that Mp carries 80 uA with only 0.15 V of source-gate voltage at L = 0.5 um and 1.98 V in. The OTA's mirror output device then left saturation, its gain fell to about 10, and the output sat 12.6 mV high at 50 uA (loop bench, ff_hot). Lengthening Mp to 0.6 um moved that point to 0.2 V below vin, and the output error at 50 uA fell to 6.9 mV.

OTA mirror in strong inversion could not reach the gate's range
   A mirror of W/L 8 needed about 0.3 V of source-drain voltage, so the OTA could not pull the gate close enough to vin at ff_hot. The mirror is now 240/2 um, near weak inversion, which lets the output swing to about 0.15 V below vin. The OTA's gain is 37 to 39 dB at the three corners (``ota`` bench in ``make blocks``), short of the plan's 50 dB. The accuracy row absorbs the difference, with 8.5 mV worst at ff_hot over ten samples in the CI run.

DC supply rejection 48 dB at ss_cold
   At 5 mA and ss_cold the gate sits near 0.72 V with the OTA tail at 0.45 V, which leaves the output-side input device little headroom, and Mp's gm times ro is only about 10 there. Widening Mp to 1440 um raised the gate and the mirror at L = 2 um raised the OTA's output resistance. psrr_dc is now 50.6 dB at ss_cold, a thin margin.

Trim range 7.9 mV at ss_cold
   With a 16-unit reference in the DAC, the trim bench found a step of 0.25 mV at the OTA input at ss_cold, so the range was 7.9 mV each way against 8 mV. The reference is now 14 units, which raises Iu by 14% at every corner. The range at ss_cold became 8.75 mV and the step at ff_hot 0.45 mV, against 0.5 mV.

Operating points fell back to a transient
   Two wire-load capacitors in the pass-device cell were tied to a node named vss, which is not one of its ports, so that node floated and the DC matrix was singular. Every whole-regulator bench then reached its operating point only through ngspice's transient fallback. The loads now go to vin, over whose n-well the gate bus runs, and the operating points converge directly.

A longer input pair traded one rejection figure for the other
   Lengthening the OTA's input pair from 2 um to 4 um raised the DC rejection at ss_cold from 50.6 dB to 52.2 dB, but its lower gm1 dropped the 100 kHz rejection there from 27.7 dB to 26.6 dB. The pair stays at 2 um, and the DC row keeps its thin margin at ss_cold until the corners are closed.

Supply rejection read 40 dB at ff_hot in a test harness
   A scratch harness drove S2's gate from a fixed source instead of from vin, so supply ripple modulated S2's subthreshold leakage into the gate node. In the core the gate of S2 comes from a kit inverter on vin and follows it. The harness was corrected and the figure became 60 dB.

Benches and measurement
-----------------------

Three controllers in one deck crashed ngspice
   Three d_cosim instances loaded from one Verilator library ended in a segmentation fault. The startup and trim benches now run their cases one after another in one deck, with ``reset`` between them, and one controller.

Accuracy plateaus caught a line step
   The supply steps of the accuracy bench ended exactly at the plateau boundaries, so two averaging windows held a line transient and read 18 to 21 mV of error. Every step now starts at the beginning of its plateau and each window is the plateau's last microsecond.

A positive-feedback loop read as 210 degrees of margin
   The first loop-gain extractor unwrapped the phase from its principal value, so a loop that was positive at low frequency showed a large margin. The extractor now starts the phase near -180 degrees in that case, and its tests include such a loop.

Blocks built by the helpers
---------------------------

Bias started late on a fast supply ramp
   The bias block's weak start-up pull-up needed about 1 us to charge its own channel capacitance. A 75 fF capacitor from vin and a kick to ground now start the bias within 0.7 us at every corner (``bias`` bench).

bias_ok glitched high during the supply ramp
   From all nodes at zero, the gate inputs of the supply-good logic first read "good", and an lvt PMOS overpowered the regular NMOS at low vin. The output NAND now takes inputs that read "bad" until the bias is up, and small MIM capacitors hold their nodes near vin while the rail ramps.

Enable low drew 1 uA at ff_hot
   lvt devices at L = 0.35 um leak about 0.4 uA per um at 85 C. Every lvt device in the bias block that can sit off with the full supply across it is now at least 1 um long, and the block draws 10 nA with en low at ff_hot (``bias`` bench in ``make blocks``).

Comparator remembered its last decision
   A NAND SR latch on the StrongARM's outputs loaded them unequally depending on the stored state, which reversed 0.5 mV decisions. Inverters now buffer both outputs ahead of a NOR latch.

Comparator kickback moved its switching point by up to 8 mV
   A W = 1 um input pair kicked the high-impedance OTA output by several millivolts. The input pair was then made the minimum lvt size, with a dummy device on each input driven by the clock to cancel the charge. That note once put the small pair's decision error at 0.1 mV at the OTA input, as if the OTA output integrated over the 250 ns window. It does not: it settles in about 55 ns to the OTA's gain times its input, so the decision error is the comparator's offset divided by that gain, about 90. With about 45 mV rms of offset (six mismatch runs of the ``strongarm`` deck in plain ngspice, not a committed run) that was 0.5 mV rms at the OTA input. The pair is now larger, as the next section says.

S1 leaked 1.3 uA into the OTA output during calibration at ff_hot
   With the gate held at vin, the single lvt PMOS of S1 still conducted into the high-impedance node and would have moved the trim by about 9 LSBs. The PMOS half is now two devices in series with an NMOS shunt to vss between them, which brings the leakage to 0.4 nA.

Controller held cal low through the operating point
   d_cosim holds every output at 0 until its first time step, which would have closed the loop at the operating point. The controller's cosimulation wrapper sends cal inverted, and a digital inverter in the bench restores it.

Closing the corners
-------------------

The figures in this section come from ``signoff sim signoff/swaldo.toml BENCH --corner CORNER --schematic`` on scratch copies of the repository while designing (not committed, so not reproducible from this tree), except where a note names a commit.

The error amplifier's gain stopped at 38 dB
   A five-transistor OTA in weak inversion has a gain of gm1/(gds2 + gds4), set by the lengths of the pair and the mirror. At L = 2 um for both it was 38 dB at every corner, which left psrr_dc at 48.5 dB at ss_hot and made the trim no better than the untrimmed part over mismatch at ff_hot. The pair is now 80/4 um, which raised the gain in the middle of the gate range to 39 to 41 dB and psrr_dc at ss_hot to 50.0 dB (commit 5b96a0f). The tail went from 18 to 24 units, because 18 left psrr_100k at 25.4 dB at ss_hot once the longer pair had lowered gm1. The 50 dB of the plan is out of reach. nfet_01v8's own gm/gds tops out near 50 dB even at L = 8 um (a scratch sweep at ss_hot, 22 uA, 0.6 V), and at the top of the gate range, 50 uA at ff_hot, the gate sits 0.16 V below vin, so the mirror's output device has 0.16 V across it and the gain there is 16 to 27 dB. Row ota_gain stays open with that figure.

A mirror with a 40 MHz pole cost 20 mV at light load
   Three mirrors were tried with the 80/4 pair. At 96/2 um the mirror pole was 46 to 65 MHz and the mid-range gain 41 dB, but the output device left weak inversion with 0.16 V across it, its systematic offset at the top of the range rose to 18.6 mV, and the output after calibration was 20.0 mV off at ff_hot and 50 uA (row function, 12 mV). At 200/1.5 um the pole was 50 MHz but psrr_dc fell to 48.5 dB at ss_hot, and at 240/1 um psrr_dc fell to 46.1 dB. The mirror is 240/2 um again, deep in weak inversion, which gives a function error of 10.4 mV at ff_hot and a mirror pole of 22 to 31 MHz on the extracted OTA (ota bench, run of record at commit 966c49d and the OTA's own configuration). Lengthening the pass device to 0.8 um at the same W/L lifted the light-load gate window by 32 mV, but at ss_cold and 5 mA the output sagged to 1.04 V, so Mp stays at 0.6 um. Row mirror_pole stays open.

Phase margin fell to 42 degrees over mismatch at ss_cold
   The 24-unit tail raised the unity-gain frequency, and at ss_cold and 50 uA Rz was 10 to 12.5 kOhm over mismatch, so the gate-node pole sat close to the crossover. Widening Mz from 132 to 180 um lowered Rz by a quarter, and the worst margin over 10 samples at ss_cold went from 42.5 to 57.5 degrees. Rz·gm(Mp) still misses its ±30% window at ss_cold and light load, where Mzb hands Mz a source-gate voltage 11 mV below Mp's (``comp`` bench), so row rz_tracking stays open. Mz at 156 um left it at 51% and 132 um at 80%, against 45% now (run of record at commit 966c49d).

S3's reference resistor left the OTA input on a slow node
   A resistor of 1.1 MOhm in series with S3's reference branch, which limits what a reference that is up before the rail can forward-bias into the n-well, also left the OTA input on a 1.4 us time constant. Charge from the equaliser moved the input by 8 mV at each trial, and at ss_cold the first trial was decided before it recovered, so a -5 mV skew gave code 31 in place of 44. A PMOS with its well on vref now bypasses the resistor once vin is up. Its gate is held at vref by a PMOS that vin turns off, so it stays off while the rail is down, and it is 2 um long, because at 0.35 um its leakage at ff_hot put 0.95 uA into the reference with the rail at 0 V.

The kit's res_xhigh_po model held a false operating point
   With S3's resistor in res_xhigh_po, the loop bench's operating point at 1 mA and tt converged to vref at 3.5 V and the gate at 0.22 V, with vout at 1.79 V, and .nodeset did not move it. With res_high_po the same point is normal, so the resistor is twenty res_high_po segments.

The DAC reference loop started too slowly at ss_cold
   The loop that sets the DAC's unit current from vref across a resistor slewed its 0.5 pF Miller capacitor from one bias unit, and the bias bench's start-up time after en rose to 2.29 us at ss_cold against 2 us. The capacitor is now 0.25 pF, which gives 1.37 us. Two tail units with 0.25 pF oscillated at tt.

A larger comparator pair decides with a systematic offset
   The StrongARM pair went from 0.42/0.15 um to 2/0.5 um, with its clock-driven dummies scaled to match. Its offset is 12 mV rms over 20 mismatch samples of the ``strongarm`` bench at tt. Moved by 3 sigma (36 mV) either way, it shifts the calibrated output by one trim step, 0.41 to 0.42 mV, at tt, ss_cold and ss_hot, but by two steps, 0.85 mV, at ff_hot (trim bench), against the 0.5 mV of row trim_comparator. A 4/0.5 um pair brought ff_hot to 0.42 mV for an assumed 25.5 mV of 3 sigma, but 20 samples then gave 9.6 mV rms, not the 8.5 mV that the area alone predicts, so the pair is no longer the only contributor, and its mean offset grew to 13 mV. The 2/0.5 um pair stays, and the row stays open at ff_hot. The larger pair also kicks the high-impedance input harder and leaves an offset as drawn of -4.5 to -12.4 mV, so the ``strongarm`` bench's -2 mV decisions now come out wrong at every corner. Behind the OTA's gain that offset is 0.05 to 0.14 mV at the OTA input, and it is on the pending list.

The ota bench spent minutes in gmin stepping
   After the DAC reference loop went into the bias block, every point of the ota bench's DC sweeps needed dynamic gmin stepping, and one corner took 5 to 6 minutes. With signoff's ``ngbehavior=hsa`` ngspice solves each point of a DC sweep as a new operating point, and the bias block does not converge from scratch, its supply-good chain as much as the DAC reference loop (each failed alone with the rest of the block replaced by ideal sources). At ff, 1.98 V and -40 C the bench had not finished after 30 minutes. The bench now copies 16 of the bias block's node voltages from its first operating point into ``.nodeset`` values, which hold only for the first iterations of each point, so every point converges to its own solution. The printed figures at the four corners are unchanged to every digit, a run takes about 40 s in place of 91 to 178 s, and the crossing point finished in 42 s with fb_pole 40.7 MHz, mirror_pole 29.4 MHz and ota_gain 24.5 dB (``signoff sim runs/crossings.toml ota --corner ff_hot --at vdd=1.98 --at temp=-40 --samples 0`` at commit 416cc99).

The comparator's kickback copies acted too early
   The full 2/0.5 um copies on clk returned their channel charge before the pair drew its own, so the 0.2 pF ``out`` node was still 3 to 10 mV above ``diode`` when the latch resolved, and every -2 mV decision of the ``strongarm`` bench went wrong. Halving the copies still failed at ss_cold and 1.45 V, a tail precharged to vin balanced the charge but left the offset at -3 to -11.6 mV, and copies switched from the tail failed at every corner and drew 1.16 uA at ff_hot. The copies are now 2/0.18 um, and a 0.42/1.5 um pair on a flag that rises once the latch has decided returns the rest of the charge. That puts the switching point at -0.3 to +1.3 mV at every corner, with every ±2 mV decision right and a decision time of 1.33 ns at ss_cold (``signoff sim signoff/swaldo.toml strongarm`` on a scratch copy of commit 4492430 with the new cell), and the spread over 20 mismatch samples at tt fell from 12.3 to 10.5 mV rms at 1.0 V. With the nominal point moved by 6 to 12 mV, the trim bench's 3-sigma case at ss_cold now moves the code by two steps in place of one (trim_comparator 0.43 to 0.85 mV there), as it already did at ff_hot.

The model and the controller
----------------------------

The figures in this section come from ``signoff sim`` of the model bench on scratch configurations while designing, except where a note names a commit.

The model's block runs took over 11 minutes
   The first block deck held the pass device, the Miller network and two copies of the error amplifier with their bias, and found the gate for each load with a DC sweep. Every point of that sweep solved the bias copies too, each with dynamic gmin stepping, and one corner had not finished after 11 minutes. The pass device and the error amplifier are now two decks. The sweeps run on the pass device alone, the error amplifier's deck is held at the gates that they found and takes only operating points and AC points, and its offset is the output current at zero input over gm1 in place of a sweep. Both decks take 23 s at tt.

Block parameters read empty after the next analysis
   ngspice keeps each ``let`` vector in the plot of the analysis that was current, and a later analysis makes a new plot, so figures printed at the end of the deck came out empty and the light-load gate was never applied (Rz read 187 Ohm at 50 uA in place of 9.4 kOhm). Each figure is now printed straight after its analysis, and a gate found by a sweep is kept in a ``set`` variable before the next one.

Reset held from time zero left the controller unknown until its first clock
   The controller clears its synchroniser on a falling edge of ``en & bias_ok``. In Icarus, an input that starts at 0 makes no edge, so every output stayed unknown until the first rising clock, when the gated clock's change from 0 to unknown happened to clear it. The reset test now drives ``en`` and ``bias_ok`` low from unknown at 1 ns, as a pin does once its driver comes up, and checks every output at 100 ns, before the first clock edge (``unknown_outputs = 0``, ``python3 benches/logic.py``). Verilator starts every flop at 0, so the d_cosim benches begin in reset either way.

The controller's synthesis hung in CI
   In the first CI run of the flow bench, yosys waited for ABC for 30 minutes at 0% CPU, and the bench timed out. The flow script had pointed TMPDIR at its work folder, 46 characters deep under ``build/signoff``. ABC echoes the command that sources its script from that folder, and with no terminal (CI runs with an empty environment, so TERM is unset) it breaks an echo longer than about 60 columns, so yosys never saw the line that it waits for. Both runs with TERM unset and a TMPDIR that deep hung (the CI run and one by hand), and the same synthesis with the system's /tmp finished in 6 s. The synthesis step now runs with TMPDIR at /tmp, and the other steps keep their scratch files in the work folder.

Ground current at tt with the passives low
   With resistors and capacitors at their low corner, the ground current at tt and 50 uA is 126.8 uA against the 120 uA that the specification sets at the typical corner (``make crossings`` at commit 19acaeb). Every branch follows 1/R: the bias and the 24-unit OTA tail (60 uA at tt) come from a beta multiplier on res_high_po, and the divider's 30 uA is 1.3 V across res_high_po, so the whole 106 uA at tt rises by the same ratio. Holding 120 uA there would need about 101 uA at tt. An 18-unit tail left psrr_100k at 25.4 dB at ss_hot (see above), and a divider at 23 uA would raise the fb input's source resistance by 30%, which by that ratio alone would take fb_pole from 40.9 MHz to about 31 MHz at ss_cold (an estimate, not simulated), so neither branch has the room. No attempt was simulated then. The boost closed the miss: with I0 at 37 uA the ground current at tt is 88.8 uA (the CI run that the README names), and 104.6 uA with the passives low (``make crossings`` at commit 2b353c1).

The load-dependent boost
------------------------

The figures in this section come from ``signoff sim signoff/swaldo.toml BENCH --corner CORNER`` with the drawn blocks extracted, on the working tree while designing, except where a note names a commit or a scratch deck. Failing versions are not committed, so those figures cannot be reproduced from this tree.

The first boost cost 1.3 dB of DC rejection at ss_hot
   The first cut fed Mb's current through an NMOS mirror divided by five and a PMOS mirror into the OTA's reference, with I0 at two bias units. psrr_100k at ss_hot rose from 26.6 to 33.1 dB, but psrr_dc fell from 50.0 to 48.7 dB. The boosted tail of 220 uA pushes the input pair into moderate inversion, so the OTA's gain at 5 mA fell from 38.8 to 37.3 dB (``--schematic`` probes of gm1, gds2 and gds4), and at 1.62 V and 85 C the pass device has only 0.32 V across it, so the gate must move 1.15 V for each volt of vin. Lengthening the mirror from 2 to 3 um raised psrr_dc at ss_hot to 51.3 dB (``--schematic``). A larger boost then raised it further, because it brings the mirror's diode node down toward the gate at 5 mA: 52.3 dB at five times Mb's current and 54.5 dB at seven.

The boost through two mirrors was too slow for the load step
   With the PMOS mirror of the first cut at 8/8 um, the undershoot at ss_hot was 212 mV against the 200 mV limit. At 50 uA of load Mb carries 0.67 uA, so the PMOS mirror's node ran on 0.13 uA into about 1 pF, a pole near 0.6 MHz, and the tail lagged the gate by hundreds of nanoseconds. Devices of 1/1 um brought the undershoot to 170 mV. The boost now enters at the OTA's tail node through one NMOS mirror (the tail node became a port of the drawn amplifier), which with the 3 um mirror and 2.5 bias units gave 153 mV, and seven times Mb's current gave 143 mV.

A port name shorted the supply comparator's tail
   The bias block's new port for the OTA tail was first called tail, which is also the name of the supply-good comparator's own tail node inside the block, so the two nodes were joined. The ota bench caught it, because its nodeset for that internal node no longer parsed. The port is now ota_tail. The figures taken with the short were discarded.

A check of the found code missed a reference still rising
   The first mend of the late reference re-decided the found code and the code above it after each search, and searched again if either decision disagreed. With the reference ramping from 0.6 vref to vref over 30 us and the input skewed -8 mV, the calibrated output at ss_cold was still 1.86 mV off (trim bench on the working tree after commit e019fa0), against 1.5 mV. A successive-approximation result follows the reference at the end of its own search, so a check 2 us later agrees with it. The controller now repeats the search until two searches in a row give the same code, at most four times, which adds one search (6 us) to every power-up.

The released circuit misses the late reference that keeps rising
   The trim bench's late reference used to be fully up before the first trial. With the new late case (the reference ramping from 0.6 vref at 3.5 us to vref at 33.5 us, input skewed -8 mV), the released circuit at commit 12dfa3b calibrated 2.13 mV away from the on-time run at ss_cold and 2.10 mV at ss_hot, against 1.5 mV, and 0.84 mV at tt and 0 at ff_hot. Those runs used a scratch copy of that commit with only the trim bench's reference and skews changed. The cause is the OTA's common-mode dependence. At ss_cold a search run with vref at 0.84 V lands 7 codes away from one at 1.2 V (a scratch deck of operating points on that commit).

No share of Mbd's current holds the trim weight at every corner
   The DAC's unit should follow gm1 as the tail grows, but gm1 at the 5 mA tail is 3.98 times its value at I0 at ss_cold and 2.69 times at ff_hot (``--schematic`` probes). The tail's own ratio differs more, 9.2 against 6.0, because I0 follows the bias and grows with temperature while the boost follows the load. A DAC boost proportional to the load cannot follow both, so the trim bench's 5 mA case errs low at ss_cold and high at ff_hot. Mbd's current divided by 25 gave -2.32 and -0.01 mV there, by 20 gave -1.87 and +0.75 mV, by 16 gave -1.11 and +1.81 mV, and by 17.4 gave -1.42 and +1.39 mV. The divider is 17.4. At 1 mA, where gm1 grows almost in step with the tail, the same case is 1.74 mV off at ss_cold, which the bench prints and no row judges.

One finger per replica spreads 7.5% at light load
   Mb and Mbd are each one of Mp's 12/0.6 um fingers. At 50 uA the pass device runs in weak inversion, where a replica's current moves by its threshold mismatch over n times the thermal voltage, a sigma near 7.5% at ff_hot. Over 10 samples the pass bench's worst distance from I(Mp)/120 was 15.8% at ff_hot, against 15%, and 12.8% at ss_cold. At 5 mA the spread is 2% to 3%. Two fingers each gave 11.4% at ff_hot and 9.4% at ss_cold, but would double the 84 uA that the replicas draw at 5 mA. The replicas stay at one finger, the size that the boost's design review set, and the row is listed as open.

The model powered up with cal unknown
   The model's supply-good flag starts at 0 with no edge, so in Icarus the controller's outputs stay unknown until its first clock edge. Its gate selection treated an unknown cal as a closed loop, the output rose toward vin for 250 ns and the Miller capacitor charged far off its operating point. The model now treats an unknown cal as calibrating, as the reset state does in the circuit.

A calibration took three searches in one CI run
   In the CI run of commit b34ca44, the trim bench's run as drawn at ss_cold took three searches (codes 33, then 31 and 31), where every other run of the same deck took two. Three reruns of that deck on the same netlists and the same controller library all took two, and the failing run's transient had 9206 points against 7394, so a transient with d_cosim is not exactly repeatable on this machine, and a decision a fraction of a step from its threshold can go either way. The controller did what it must, but the loop closed at 22.5 us, inside the bench's 50 uA window at 22 to 24 us, and trim_skew read 117.6 mV. The trim bench's windows now start at 32 us, after the longest calibration of four searches. A third search also puts the power-up near 24 us at ss_cold, past the 20 us of row startup. ngspice's transient has no device noise, so the benches cannot show how often comparator noise adds a search to a part whose offset sits at a decision threshold. The ota bench now estimates it from ``.noise`` (see the next section).

The one-bit-per-clock search
----------------------------

The figures in this section come from ``signoff sim signoff/swaldo.toml BENCH --corner CORNER`` on a scratch copy of the working tree while designing, with the drawn blocks extracted, except where a note names a scratch deck. Failing versions are not committed, so those figures cannot be reproduced from this tree.

A third search took the power-up past 20 us
   With two clocks a bit, a search took 6 us, and a power-up that needed a third search took about 24 us at ss_cold against the 20 us of row startup. The ota bench now estimates the decision noise at the error amplifier's input from ``.noise``: 47 to 65 uV rms over the four corners against a trim step near 0.36 mV, so 14 to 20% of power-ups need a third search and half of those a fourth. The controller now decides one bit per clock. It equalises while the clock is high, integrates while it is low, strobes at the rise, and shows the decision on ``trim`` during that high phase, so the next trial settles while the output is still equalised. It also settles for two clocks after reset in place of four. Four searches then take 12 us, and the startup bench's case with the skew ramping through the calibration, which takes all four, was 17.1 us at ss_cold.

The noise weighting of the integrate-and-compare step
   The released output node has a pole at 0.50 to 0.75 MHz, so in the 250 ns integration the output reaches only 54 to 69% of its DC gain, while noise above 1/(250 ns) is not reduced by the same factor. Integrating the output noise over the DC gain from 30 kHz to 2 MHz gave 25.2 uV at tt, and the input-referred spectrum over the same band 48.6 uV. The bench now weights the output noise by the step's own transfer, which a scratch transient at tt with the equaliser toggling and a sine at the input matched within 1 to 3% from 0.05 to 7.3 MHz, and gives 53.0 uV at tt. The lower edge, 30 kHz, leaves out noise slow enough to move two searches 3 us apart alike, and moving it to 300 kHz changes the figure by 4%. The largest contributors are the tail mirror's reference device (26 to 31%) and S3's bypass PMOS (17 to 18.5%).

The equaliser raced the comparator
   The comparator is strobed on the same clock edge that starts the next equalisation. With ``eq`` buffered like the other controls, the equaliser's PMOS turned on 0.14 to 0.25 ns after the strobe at ss_cold, while the latch's done flag rose 0.9 to 1.07 ns after it (startup deck with internal probes). One delay cell in the ``eq`` path was not enough: the hold-off, taken from the buffered strobe, rose after the delayed ``eq``, and ``eq`` pulsed 25 times for 12 strobes. The core now holds ``eq`` off while the strobe is high and done is low, with the hold-off taken from the controller's strobe ahead of its buffer and two delay cells on ``eq``. ``eq`` then closes 0.5 ns after done at ss_cold and 0.2 ns after it at ff_hot.

The next trial bit moved the DAC while the latch decided
   The controller sets the next trial bit on the strobe's edge, so the DAC's switches moved while the latch was deciding. The trim bench at ss_cold read trim_skew 0.83 mV, against 0.46 mV with two clocks a bit, and trim_comparator 1.12 mV. Kit latches in the core then passed the code to the DAC only while ``eq`` was applied, or once calibrated, and the same bench read 0.458 and 0.746 mV. Pass gates now do the same (see below).

trim glitched at each fall
   With ``trim`` a mux between the combinational next code and the code register, selected by the strobe, it showed the old code at each fall until the register had switched. The core's pass gates close 1 to 2 ns after the fall, so a bound of 3 ns on ``trim`` after the fall was added to the flow's constraints, and the flow could not meet it: hold slack -2.16 ns at the fast corner, because the mux's select is the gated clock, which the repair cannot delay. ``trim`` now comes from latches in the controller that are open while ``eq`` is high, which close before the register switches, and the flow meets setup and hold at both corners.

A ramp of half the rate let two searches agree
   The startup bench's first ramp of the input skew moved it by 1.5 mV in each search. At ss_cold its searches found codes 36, 32 and 32, because the third search's first decision kept the MSB while the skew was still just above that threshold, and the ramp then clipped it at 32. The calibration stood after three searches. At 3 mV a search, about nine steps, no two searches can agree, and the case took four searches at ss_cold.

The controller's smoke deck and its bench read the next code
   The smoke deck's stand-in comparator latched the code at the strobe, which now already shows the next trial, and found code 32 in place of 19. It now takes the code 125 ns into each low phase. The model's comparator had the same race in principle, although Icarus read the old code in that run. It now decides on the code held through the integration.

The flow's setup slack read zero
   The clock gate's latch borrows about 1.1 ns of the low phase, and OpenSTA gives a latch end that borrows a slack of exactly 0 and charges the borrowed time to the latch's own paths, where it is still checked. The flow bench's worst setup slack now leaves out latch ends that borrow and prints the borrowed time beside it.

Rejection at light load
-----------------------

The figures in this section come from ``signoff sim signoff/swaldo.toml BENCH --corner CORNER`` with the drawn blocks extracted, on the working tree while designing or on a scratch copy of it, except where a note names a crossing run. Failing versions are not committed, so those figures cannot be reproduced from this tree.

Half the expected gain from a larger I0
   The boost let I0 fall to 37 uA at tt, and the rejection at 100 kHz and 50 uA was 25.43 dB at ss_hot against the specification's 26 dB, which names no load. Three bias units in place of two and a half raised it to 26.37 dB, not the 1.6 dB that weak inversion would give, because the input pair leaves weak inversion at I0: gm1 rose 1.12 times for 1.2 times the current (374.1 to 418.9 uS, ota bench at ff_hot). The psrr bench now runs at 50 uA as well, and row psrr_100k_light holds its 100 kHz figure there.

The trim step shrank and the late reference clipped
   With the DAC reference resistor unchanged the larger I0 took the trim step down to 0.325 mV, and at ss_hot two searches of the late-reference case agreed on code 63, which read 2.02 to 2.04 mV against the 1.5 mV of row trim_late_reference. The DAC reference resistor now follows I0 (twelve units of 76 um in place of 80 um), which brings the step back to 0.33 to 0.35 mV.

The trim weight at 5 mA sits near its limit
   Block runs of operating points put the balanced error of the 5 mA trim case near ±1.4 mV at ss_cold and ff_hot for any share of Mbd's current, and the code's rounding adds about ±0.3 mV in the trim bench. Mbd's share at w = 1.15 um gave 1.80 mV at ff_hot, 1.06 um gave 1.46 and 1.40 mV at ss_cold and ff_hot, 1.07 um with the new resistor 1.36 and 1.54 mV, and 1.05 um 1.42 and 1.45 mV, the values now in the circuit. A fixed current taken from the share brought the 5 mA case within ±0.8 mV in block runs, but halved the trim weight at 1 and 2.5 mA (about -2.5 mV for a +5 mV skew), so it was dropped.

A still larger I0 broke the accuracy at ff_hot
   3.25 bias units (48 uA at tt) brought the model's rejection at 50 uA and ss_hot to 26.45 dB, but the accuracy bench at ff_hot then read 12.67 mV in sample 19 of 30, and mean plus three sigma 13.16 mV against the 12 mV of row accuracy_3sigma. The error amplifier's offset at the top of the gate range grows with I0 at ff_hot (ota bench offset_top_mv: 7.25 mV at 2.5 units, 8.38 at 3, 9.25 at 3.25). The ground current was then 100.87 uA at tt and 119.11 uA with the passives low. I0 stays at three units. With it the model read 25.90 dB at 50 uA and ss_hot against the transistors' 26.37 dB, and no I0 was found that met the model's row at 50 uA, accuracy_3sigma at ff_hot and the ground current at tt together, until the model itself was mended (next note but one).

The model disagreed by 4.75 dB at 50 uA and ff_hot
   The model's error amplifier had its output conductance (94 uS there) referred to the gate at 5 mA, which put about 36 uA on the gate at 50 uA. The model read 23.92 dB against the transistors' 28.67 dB, with its output at 1.419 V. The conductance is now referred to the gate that the load calls for, and the model bench compares the two at 50 uA as well as at 5 mA (0.90 dB at ff_hot).

The model read 0.47 dB under the transistors at 50 uA
   At ss_hot the model's rejection at 100 kHz and 50 uA was 25.90 dB against the transistors' 26.37 dB. A linearised copy of the model's equations put the light-load rejection almost wholly on gm1 over Cc, and three of the model's parameters were taken away from the circuit's operating point. The block runs held the pass device at 50 uA and 5 mA of its own current, while a 50 uA load draws 76 to 84 uA through it with the divider's current. gm1 followed one power law from I0 to the tail at 5 mA, which gave 348 uS at 50 uA where the block run reads 355 uS, because the input pair is nearer weak inversion close to I0. Cc was taken at 5 mA, 24.0 pF, against 23.6 pF at 50 uA, since the MOS resistor's capacitance moves with its bias. The block runs now hold the pass device at each load with the divider's current, the tail and gm1 follow a law on each side of their values at 50 uA, and Cc follows the load as Cgs does. The Miller network's bias chain draws a further I(Mp)/60 from ``vout``, which the block runs leave out: holding the pass device at the net current of both cells moved the model's figures by at most 0.04 dB at ss_hot and tt, so it was not kept. The model then read 26.30 dB at ss_hot against the transistors' 26.37 dB, and the ripple error at 50 uA over the four corners fell to 0.04 to 0.25 dB, from 0.38 to 0.90 dB in the CI run of commit fd853ab. The error at 5 mA, 0.33 to 0.72 dB, did not move.

Adding a device moves every later mismatch draw
   A fourth device in the tail's reference changed the rz_tracking figure and the accuracy samples from one device list to the next, because each device's mismatch is drawn in order. Samples can be compared one by one only between netlists with the same devices.

Kit latches made the controller's benches 1.5 times slower
   The first CI run with the faster search took 45 minutes. Six sky130_fd_sc_hd__dlxtp_1 latches, with the delay and gate cells around them, added 146 transistors to the core's 813 and 21% more Newton iterations, and the accuracy bench at tt took 111 s against 72 s before the change (ngspice's ``rusage`` in a scratch copy of the deck: 40,366 against 33,363 iterations, 4731 against 3947 equations). A pass gate on each bit, which holds the code on the gates of its buffers for at most about 250 ns, replaced the latches, and the drift bench, whose decisions had been operating points, now equalises each trial for 50 ns and decides 250 ns after the release, as the controller does, because an operating point cannot load a held code. The accuracy bench also steps at most 50 ns in place of 20 ns, which printed the same figures to every digit at tt and ff_hot. The model bench's run at 50 uA steps the model every 0.5 ns in place of 0.05 ns; with the block parameters of the CI run of commit 9901313 at ss_hot, Icarus gave 26.3017 dB at 0.5 ns and 26.3019 dB at 0.05 ns.


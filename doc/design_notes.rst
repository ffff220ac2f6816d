Design notes
============

Each note is a failure met while building the first cut, with its cause and the fix that is now in the netlists. A figure that describes a failing version comes from a run made while designing, with ``signoff sim`` on a scratch copy of the repository or on a scratch deck, neither of which is committed, so it cannot be reproduced from this tree. A figure that describes the present design comes from the CI run of commit 13b9b4b that the README names, or from ``make blocks`` at commit 41f332b where a note says so.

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
   A W = 1 um input pair kicked the high-impedance OTA output by several millivolts. The input pair is now the minimum lvt size, with a dummy device on each input driven by the clock to cancel the charge. The small pair has a large random offset, about 45 mV rms in six mismatch runs of the ``strongarm`` deck in plain ngspice (not a committed run), which integrates to about 0.1 mV at the OTA input over the 250 ns window.

S1 leaked 1.3 uA into the OTA output during calibration at ff_hot
   With the gate held at vin, the single lvt PMOS of S1 still conducted into the high-impedance node and would have moved the trim by about 9 LSBs. The PMOS half is now two devices in series with an NMOS shunt to vss between them, which brings the leakage to 0.4 nA.

Controller held cal low through the operating point
   d_cosim holds every output at 0 until its first time step, which would have closed the loop at the operating point. The controller's cosimulation wrapper sends cal inverted, and a digital inverter in the bench restores it.

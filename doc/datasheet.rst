swaldo datasheet
================

swaldo is a capless low-dropout regulator for the VCO and PLL supply of a 2.4 GHz radio, on SKY130. It holds 1.30 V from a 1.62 to 1.98 V rail for loads from 50 uA to 5 mA with 200 pF of on-chip MIM capacitance at its output, so it needs no pin or external capacitor. A five-transistor error amplifier drives a PMOS pass device, and the loop is Miller-compensated through a MOS nulling resistor that is biased from a replica of the pass current, so that its zero follows the output pole over the whole load range. The error amplifier's tail current also follows the load, so that the loop is fast and rejects the rail well at 5 mA while the regulator draws under 100 uA at 50 uA at tt. At every rise of ``en``, and whenever the rail comes up with ``en`` high, a successive-approximation controller trims the error amplifier's offset with a 6-bit current DAC before the loop closes.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - Port
     - Direction
     - Range
     - Function
   * - vin
     - supply
     - 1.62 to 1.98 V
     - input rail, also the controller's supply
   * - vss
     - ground
     - 0 V
     -
   * - vout
     - output
     - 1.30 V
     - 50 uA to 5 mA
   * - vref
     - input
     - 1.20 V
     - reference; with the rail up it feeds gates and an n-well only, with the rail down it draws under 1 uA
   * - clk
     - input
     - 2 MHz, vin levels
     - calibration clock
   * - en
     - input
     - vin levels
     - high enables; each rise calibrates
   * - ready
     - output
     - vin levels
     - calibrated and regulating
   * - trim[5:0]
     - output
     - vin levels
     - calibrated code, for test

In ``swaldo_core``, join ``fb`` to ``sense`` and ``sel`` to ``inp``. They are separate ports only so that a testbench can break the loop or skew the error amplifier's input. ``sense`` is not a remote sense of ``vout``: tied to the load, it makes the loop hold ``vout`` at ``vref``, 1.20 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Notes
   * - Input rail vin
     - 1.62 to 1.98 V
     - shared with digital logic
   * - Junction temperature
     - -40 to 85 C
     -
   * - Load current
     - 50 uA to 5 mA
     - see below for lighter loads
   * - Reference vref
     - 1.20 V
     - may rise after ``en``, tested ramping from 0.6 vref to vref over 30 us (trim bench)
   * - Clock clk
     - 2 MHz
     - runs from each rise of ``en``, and after each fall of the supply-good flag, until ``ready`` is high, and may stop after that

The corners of every figure below are tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high); ss_hot (ss, 1.62 V, 85 C, high); and ff_hot (ff, 1.98 V, 85 C, low).

Operation
---------

While ``en`` is low, or while the bias, the rail (above 1.52 V rising and 1.44 V falling, bias bench in the run of the figures table) or the reference (above 22/43 of vin) is not up, the controller is held in reset, the pass device is held off and ``vout`` falls to 0 V. Once all three are up, the controller waits four clock periods, then searches for the trim code, one bit per clock from the MSB down. For each bit the error amplifier's inputs are shorted to ``vref`` and its output is equalised to its mirror's diode node while the clock is high, with the trial code on the DAC. The output is released at the falling edge, and at the next rising edge a StrongARM latch compares it with the diode node. The decision reaches the DAC during that high phase, while the output is equalised again for the next bit. The search is repeated at once until two searches in a row give the same code, so a reference that is still settling is followed to its final value. After the second search, or the fourth if the code keeps moving, ``cal`` falls, the loop closes, ``ready`` rises and the controller stops its own clock. A fall of ``en`` or of the internal ``bias_ok`` starts a new calibration.

The controller leaves reset only on clock edges. If clk is stopped when ``en`` rises again or the rail recovers, the controller stays in reset, the pass device stays off and ``vout`` stays at 0 V until the clock runs. The clock must therefore run from each rise of ``en``, and after each fall of the supply-good flag, until ``ready`` is high.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Power-up step
     - Time
   * - Bias start after ``en`` (row bias_startup)
     - up to 2 us
   * - Reset release and settling
     - 4 clocks, 2 us
   * - Two searches of six bits, one clock each
     - 6 us
   * - A third and a fourth search, when the code moves
     - 3 us each
   * - From ``en`` to ``vout`` within 1% of its final value with two searches (row startup)
     - 8.5 to 11.1 us, 11.1 us at ss_cold
   * - The longest power-up that the controller allows, four searches (row startup)
     - 14.5 to 17.0 us, 17.0 us at ss_cold

In silicon a part whose offset sits close to a decision threshold can find codes one step apart in two searches, because the error amplifier's noise moves each decision. ngspice's transient has no device noise, so the chance is an estimate from ``.noise`` (ota bench in the run of the figures table). It puts the decision noise at the error amplifier's input at 46 to 63 uV rms over the four corners, against a trim step near 0.34 mV, so that about 15 to 21% of power-ups take a third search and half of those a fourth. Each extra search adds 3 us. The controller's own bench draws a decision noise of 63.4 uV rms, the worst corner's, for each decision of 2000 power-ups around the model, and counted a third search in 20.9% of them and a fourth in 10.0%. The controller stops after four searches whatever the codes, and the startup bench's case with the input skew ramping through the calibration, which forces all four, stays within row startup at every corner.

.. image:: powerup.png

Error amplifier current
-----------------------

The error amplifier's tail current follows the load. Two replicas of the pass device, Mb and Mbd, are each the size of one of its 120 fingers of 12/0.6 um. They share its gate and source and have their drains held at ``vout`` by cascodes, so each carries I(Mp)/120. Seven times Mb's current joins the tail's fixed part I0, and Mbd's current divided by 19.0 joins the trim DAC's reference, so that the trim step follows gm1 as the tail grows. While calibrating, the pass device is held off, so both replicas carry nothing and the code is found at I0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity at tt
     - 50 uA
     - 5 mA
     - Run
   * - OTA tail current
     - 48.4 uA
     - 313 uA
     - model bench block runs
   * - Ground current, load excluded
     - 95.8 uA
     - 627 uA
     - startup bench

I0 is 43.7 uA at tt in the same block runs, those of the model bench in the run of the figures table. While calibrating, I0 alone sets the error amplifier's gm1, and the trim DAC's fixed reference from ``vref`` follows it, so the trim step stays near 0.34 mV.

At 5 mA you pay for the boost in ground current, which the specification does not bound. At tt the regulator then draws 627 uA besides the load, against 95.8 uA at 50 uA (startup bench). Of the 531 uA more, the error amplifier's tail takes 265 uA (model bench block runs). The two boost replicas take about 85 uA, each I(Mp)/120 of a pass current near 5.1 mA, which is the load with the divider's 30 uA and the 85 uA that Mzb draws from ``vout``. The Miller network's replica chain, which sets Rz at every load and is not part of the boost, takes about 170 uA: I(Mp)/60 through Mrep and the same through Mzb. The DAC's share and its mirror take about 5 uA more. These shares are estimates from each device's ratio to Mp, not separate simulations. The pass bench puts Mb's and Mbd's ratios within 0.5% of 1 at 5 mA at tt.

Figures
-------

Every row of the specification and every row that the project adds is listed here with its worst value over the four corners. The tags say what was simulated:

- extracted: the whole regulator or block with the three drawn blocks (error amplifier, Miller network and trim DAC) simulated from their extracted layouts, capacitance only, and every other block from its schematic with estimated wire loads;
- schematic: a block that is not drawn, from its schematic;
- model: the real-number SystemVerilog model, with parameters from block runs at the same corner;
- RTL: the controller's SystemVerilog in Icarus;
- routed layout: the controller after the OpenROAD flow on sky130_fd_sc_hd.

.. figures table begins
.. Written by doc/datasheet_table.py from the report of .ci/run at commit 0bf1ba4, signoff run signoff/swaldo.toml; edit the generator, not the table.

All figures come from ``.ci/run at commit 0bf1ba4, signoff run signoff/swaldo.toml``. "Where" is the corner, and the mismatch sample where the row has samples.

.. list-table::
   :header-rows: 1
   :widths: 22 38 12 12 16 10 12

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Tag
     - Status
   * - function_tt
     - Output error after power-up calibration, typical corner
     - ≤ 12 mV
     - 1.869 mV
     - tt
     - extracted
     - met
   * - function
     - Output error after power-up calibration, every corner
     - ≤ 12 mV
     - 9.748 mV
     - ff_hot
     - extracted
     - met
   * - startup
     - Calibrated and within 1% of final value after enable
     - ≤ 20 us
     - 17.05 us
     - ss_cold
     - extracted
     - met
   * - phase_margin
     - Loop phase margin, 50 uA to 5 mA, extracted core
     - ≥ 45 deg
     - 59.13 deg
     - ff_hot
     - extracted
     - met
   * - phase_margin_55
     - Loop phase margin, 50 uA to 5 mA, extracted core
     - ≥ 55 deg
     - 59.13 deg
     - ff_hot
     - extracted
     - met (stretch)
   * - psrr_dc
     - Supply rejection at DC, 5 mA
     - ≥ 50 dB
     - 54.8 dB
     - ss_hot
     - extracted
     - met
   * - psrr_100k
     - Supply rejection at 100 kHz, 5 mA
     - ≥ 26 dB
     - 34.55 dB
     - ss_hot
     - extracted
     - met
   * - psrr_1m
     - Supply rejection at 1 MHz, 5 mA
     - ≥ 20 dB
     - 14.59 dB
     - ss_hot
     - extracted
     - not met (stretch)
   * - accuracy
     - Output error after calibration, full line and load range, mismatch
     - ≤ 12 mV
     - 10.92 mV
     - ff_hot, sample 9
     - extracted
     - met
   * - accuracy_untrimmed
     - Output error with the trim at mid-scale, printed beside row accuracy
     - ≤ 12 mV
     - 10.83 mV
     - ff_hot, sample 6
     - extracted
     - met (stretch)
   * - undershoot
     - Undershoot for a 0.1 to 5 mA step with a 200 ns edge
     - ≤ 200 mV
     - 139.3 mV
     - ss_hot
     - extracted
     - met
   * - ground_current
     - Ground current at 50 uA load, load excluded
     - ≤ 120 uA
     - 95.8 uA
     - tt
     - extracted
     - met
   * - bias_startup
     - Bias within 10% of final value after the supply or enable rises
     - ≤ 2 us
     - 1.473 us
     - ss_cold
     - schematic
     - met
   * - model_agreement
     - Model against transistors, output ripple for a 100 kHz supply tone
     - ≤ 3 dB
     - 0.721 dB
     - ff_hot
     - model against extracted
     - met
   * - logic_bench
     - Controller self-checking bench, failures
     - ≤ 0
     - 0
     - one run, no analog corner
     - RTL
     - met
   * - logic_reset
     - Controller outputs unknown after reset, Icarus
     - ≤ 0
     - 0
     - one run, no analog corner
     - RTL
     - met
   * - flow_setup_slack
     - Controller setup slack, slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.3323 ns
     - one run, no analog corner
     - routed layout
     - met
   * - flow_hold_slack
     - Controller hold slack, slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.1433 ns
     - one run, no analog corner
     - routed layout
     - met
   * - flow_route
     - Controller routing violations
     - ≤ 0
     - 0
     - one run, no analog corner
     - routed layout
     - met
   * - trim_skew
     - Calibrated output with the input pair skewed 5 mV either way, against the part as drawn
     - ≤ 1.5 mV
     - 0.5999 mV
     - ss_cold
     - extracted
     - met
   * - trim_skew_5ma
     - Output at 5 mA after calibrating with the input pair skewed +5 mV, against the part as drawn
     - ≤ 1.5 mV
     - 1.45 mV
     - ff_hot
     - extracted
     - met
   * - trim_step
     - Trim step at the OTA input
     - ≤ 0.5 mV
     - 0.3421 mV
     - ss_cold
     - extracted
     - met
   * - ota_trim_step
     - Trim step at the OTA input, from the error amplifier with its bias and DAC at the balance point
     - ≤ 0.5 mV
     - 0.3431 mV
     - ss_cold
     - extracted
     - met
   * - trim_range
     - Trim range at the OTA input, either way
     - ≥ 8 mV
     - 10.5 mV
     - tt
     - extracted
     - met
   * - s1_pole
     - Pole of S1 with the OTA output node over the gate range
     - ≥ 50 MHz
     - 162.8 MHz
     - ss_cold
     - schematic
     - met
   * - dac_monotonic
     - Trim DAC monotonic over all 64 codes
     - ≥ 1
     - 1
     - tt
     - extracted
     - met
   * - trim_comparator
     - Calibrated output with the comparator's input device 3 sigma off either way, against the comparator as drawn
     - ≤ 0.5 mV
     - 0.7115 mV
     - ff_hot
     - extracted
     - open
   * - trim_late_reference
     - Calibrated output with the reference rising after en, against the reference on time
     - ≤ 1.5 mV
     - 1.408 mV
     - ss_cold
     - extracted
     - met
   * - trim_drift
     - Output shift when the code found at one end of the temperature range is used at the other
     - ≤ 1.5 mV
     - 0 mV
     - tt
     - extracted
     - met
   * - vref_unpowered
     - Current drawn from the reference while the rail is below 0.4 V
     - ≤ 1 uA
     - 0.7213 uA
     - ff_hot
     - extracted
     - met
   * - ota_gain
     - Error amplifier DC gain over the pass device's whole gate range
     - ≥ 50 dB
     - 17.06 dB
     - ff_hot
     - extracted
     - open
   * - mirror_pole
     - Error amplifier mirror pole
     - ≥ 40 MHz
     - 9.875 MHz
     - ss_hot
     - extracted
     - open
   * - fb_pole
     - Pole of the fb input with the divider's source resistance
     - ≥ 40 MHz
     - 41.41 MHz
     - ss_cold
     - extracted
     - met
   * - accuracy_3sigma
     - Output error after calibration, full line and load range, mean plus three sigma over mismatch
     - ≤ 12 mV
     - 11.52 mV
     - ff_hot, 3sigma of 30 samples
     - extracted
     - met
   * - phase_margin_mismatch
     - Phase margin from 50 uA to 5 mA over mismatch
     - ≥ 45 deg
     - 53.29 deg
     - ss_cold, sample 4
     - extracted
     - met
   * - rz_tracking
     - Rz gm(Mp) within 30% of its aim of 9.4 from 50 uA to 5 mA, over mismatch
     - ≤ 30 %
     - 41.64 %
     - ss_cold, sample 4
     - extracted
     - open
   * - replica_ratio
     - Boost replicas Mb and Mbd against Mp, I(Mb) 120/I(Mp) from 50 uA to 5 mA, distance from 1
     - ≤ 15 %
     - 3.995 %
     - ff_hot
     - schematic
     - met
   * - replica_ratio_mismatch
     - Boost replicas against Mp from 50 uA to 5 mA over mismatch, distance from 1
     - ≤ 15 %
     - 15.76 %
     - ff_hot, sample 4
     - schematic
     - open
   * - psrr_100k_light
     - Supply rejection at 100 kHz, 50 uA, where the OTA tail is I0 alone
     - ≥ 26 dB
     - 26.37 dB
     - ss_hot
     - extracted
     - met
   * - model_psrr_100k
     - Supply rejection of the model at 100 kHz, 5 mA
     - ≥ 26 dB
     - 34.21 dB
     - ss_hot
     - model
     - met
   * - model_psrr_100k_light
     - Supply rejection of the model at 100 kHz, 50 uA
     - ≥ 26 dB
     - 26.3 dB
     - ss_hot
     - model
     - met

.. figures table ends

Rows marked open are listed with their figures in ``signoff/pending``, and the attempts at each are described in ``doc/design_notes.rst``. Stretch rows gate nothing.

The design review set aims beyond the limits for this release, which are not locked. Two are missed in the run of the figures table. The phase margin over mismatch is 53.3 degrees at ss_cold in sample 4 against an aim of 55 degrees, in the sample where Rz tracks the pass device worst (row rz_tracking). The accuracy at ff_hot is 11.52 mV in mean plus three sigma of 30 samples against an aim of 10 mV. The others are met: psrr_dc 54.8 dB against 52 dB, psrr_100k 34.5 dB against 30 dB, the undershoot 139.3 mV against 150 mV, the ground current at tt 95.8 uA against 100 uA, 113.1 uA with resistors and capacitors low against 120 uA (``signoff sim runs/crossings.toml startup --corner tt_rc_low`` at commit 0bf1ba4), and the longest power-up 17.05 us at ss_cold against 19 us.

Each curve below names in its caption the script, commit and corners that drew it. They were drawn at commits 0bf1ba4 and 5083ab3, whose circuits and benches are those of the run of the figures table.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: psrr.png

Rejection is lowest at ss_hot, where the pass device has only 0.32 V across it at 1.62 V. The specification's 26 dB at 100 kHz names no load, so the psrr bench also runs at 50 uA, where the tail is close to I0 and the loop gain at 100 kHz is lowest. There the rejection is 26.37 dB at ss_hot (row psrr_100k_light in the figures table), against 34.55 dB at 5 mA. Above about 5 MHz the loop gain is gone and the ripple reaches ``vout`` through the pass device's gate capacitance, so between 10 and 20 MHz at 5 mA the rejection dips below 0 dB at every corner plotted (-4.5 dB at tt), which means the rail's ripple there is passed through, slightly amplified.

Loop gain
~~~~~~~~~

.. image:: loop.png

Load step
~~~~~~~~~

.. image:: loadstep.png

Accuracy over mismatch
~~~~~~~~~~~~~~~~~~~~~~

.. image:: accuracy_100.png

The histogram holds 100 mismatch samples of the accuracy bench at each of the four corners, trimmed and at the mid-scale code, from ``make accuracy-100`` (``doc/accuracy_100.rst`` names its run, commit 2b353c1, before the search and I0 of the run of the figures table changed; it has not been rerun). At ff_hot the trimmed error is 8.44 mV mean with a sigma of 0.63 mV, so mean plus three sigma is 10.32 mV, and the worst of the 100 samples is 9.76 mV. Most of that error is the error amplifier's systematic offset at 50 uA, where the gate sits 0.16 V below vin and 0.26 V above the mirror's diode node (loop bench in the run of the figures table), so the amplifier's gain is lowest. The trim nulls the offset with the amplifier's output at its diode node, so it cannot remove that part, and the trimmed error at ff_hot is 0.3 mV above the mid-scale code's. At the other corners the trimmed error is 3 mV or less. In the run of the figures table, with the larger I0 that raised the error amplifier's offset at the top of the gate range, 30 samples at ff_hot give a mean plus three sigma of 11.52 mV (row accuracy_3sigma), and the worst of 10 samples at each corner is 10.92 mV (row accuracy).

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_ripple.png

The model in ``model/swaldo_model.sv`` is for your system simulations. It takes ``vin``, ``vref`` and the load current as real values and ``en`` and ``clk`` as logic, and runs the controller's own RTL. Its error amplifier's tail rises in line with the pass current from I0 to its value at a 50 uA load and by a fixed share of the pass current above it, its gm1 follows the tail as a power law on each side of its value at 50 uA, and its trim step follows the DAC's unit current over gm1, with the unit current growing in line with the pass current. The amplifier also has its output conductance and input offset. The pass device follows a law whose gm and gds match the transistors at the pass currents of a 50 uA and a 5 mA load, the divider's current included, Rz and Cc follow the pass current, and the model steps the gate, the Miller capacitor and the output with a fixed step, 50 ps unless you set ``STEP``. The model bench runs it at 0.5 ns with a 50 uA load, where Rz Cc is about 130 ns. The model bench (``benches/model.py``) takes every parameter from block simulations at the corner being run, then compares the model's 100 kHz ripple with the transistors' at 50 uA and at 5 mA. The model's comparator has no offset of its own, so its calibrated code can differ from the transistors' by a few steps. In the run of the figures table both land on code 31 at tt.

Layout
~~~~~~

.. image:: layout_swaldo_ota.png
.. image:: layout_swaldo_comp.png
.. image:: layout_swaldo_dac.png

Outside the specified range
---------------------------

Below 50 uA of load the loop stays stable down to no load at every corner. The phase margin stays above 45 degrees down to 10 uA, and with no load it is 44.6 degrees at ss_cold. Phase margin at 0 and 10 uA, from ``doc/plots/out_of_range.py`` at commit 5083ab3 (loop deck of ``doc/plots/loop_light.sp``, drawn blocks extracted, no mismatch):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 0 uA
     - 10 uA
   * - tt
     - 51.6 deg at 1.82 MHz
     - 54.4 deg at 1.94 MHz
   * - ss_cold
     - 44.6 deg at 1.97 MHz
     - 49.7 deg at 2.14 MHz
   * - ss_hot
     - 56.7 deg at 1.30 MHz
     - 58.1 deg at 1.42 MHz
   * - ff_hot
     - 78.8 deg at 0.67 MHz
     - 74.3 deg at 0.92 MHz

At ff_hot and light load the output also rises, to 1.3239 V with no load and 1.3183 V at 10 uA with the mid-scale code, because the gate then sits close to vin, where the error amplifier's gain is lowest.

Noise is not part of the specification and is not checked. ngspice has no periodic noise analysis, so the figure is an estimate from ``.noise`` of the regulating loop alone, at tt with the trim at mid-scale and the calibration's clocked parts left out (``benches/noise.sp``, run by ``doc/plots/out_of_range.py`` at commit 5083ab3, the reference's source resistance made noiseless): 17.8 uV rms from 10 Hz to 1 MHz at 5 mA and 22.5 uV rms at 50 uA, and 18.9 and 21.9 nV/sqrt(Hz) at 100 kHz.

The controller
--------------

The controller is synthesised from ``logic/swaldo_ctrl.sv`` on sky130_fd_sc_hd and placed and routed by the OpenROAD flow (``logic/flow/run.sh``, rows flow_setup_slack, flow_hold_slack and flow_route above). In the benches it runs with the transistors through d_cosim and Verilator, from the same RTL. Its leakage at the typical corner, from the flow's power report, is 1.40 nW (flow bench in the run of the figures table), which the ground-current figure leaves out because d_cosim draws no supply current. It is negligible beside the 95.8 uA of the analog blocks.

The controller's outputs reach the core through sky130_fd_sc_hd cells on ``vin``. ``eq`` and ``strobe`` are its gated clock ANDed with its state, and ``trim`` leaves it through latches that are open while ``eq`` is high, so the code moves only in the high phase of a search. The comparator is strobed on the same edge that starts the next equalisation, so the core holds ``eq`` off until the comparator's done flag rises, and it passes ``trim`` to the DAC through pass gates that conduct only while ``eq`` is applied, or once calibrated. The DAC's switches therefore never move while the comparator decides or while the error amplifier's output integrates.

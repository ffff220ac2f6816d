swaldo datasheet
================

swaldo is a capless low-dropout regulator for the VCO and PLL supply of a 2.4 GHz radio, on SKY130. It holds 1.30 V from a 1.62 to 1.98 V rail for loads from 50 uA to 5 mA with 200 pF of on-chip MIM capacitance at its output, so it needs no pin or external capacitor. A five-transistor error amplifier drives a PMOS pass device, and the loop is Miller-compensated through a MOS nulling resistor that is biased from a replica of the pass current, so that its zero follows the output pole over the whole load range. At every rise of ``en``, and whenever the rail comes up with ``en`` high, a successive-approximation controller trims the error amplifier's offset with a 6-bit current DAC before the loop closes.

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
     - may rise after ``en``
   * - Clock clk
     - 2 MHz
     - may stop once ``ready`` is high

The corners of every figure below are tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high); ss_hot (ss, 1.62 V, 85 C, high); and ff_hot (ff, 1.98 V, 85 C, low).

Operation
---------

While ``en`` is low, or while the bias, the rail (above 1.52 V rising and 1.44 V falling, within 9 mV over the four corners, bias bench in the run of the figures table) or the reference (above 22/43 of vin) is not up, the controller is held in reset, the pass device is held off and ``vout`` falls to 0 V. Once all three are up, the controller counts four clocks, then tests one trim bit every two clocks from the MSB down. For each bit the error amplifier's inputs are shorted to ``vref``, its output is equalised to its mirror's diode node, released, and compared with it by a StrongARM latch half a clock later. After the LSB, ``cal`` falls, the loop closes, ``ready`` rises and the controller stops its own clock. A fall of ``en`` or of the internal ``bias_ok`` starts a new calibration.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Power-up step
     - Time
   * - Bias start after ``en`` (row bias_startup)
     - up to 2 us
   * - Reset release and settling
     - 6 clocks, 3 us
   * - Six bits, two clocks each
     - 6 us
   * - From ``en`` to ``vout`` within 1% of its final value (row startup)
     - 11.5 us worst, at ss_cold

.. image:: powerup.png

Figures
-------

Every row of the specification and every row that the project adds is listed here with its worst value over the four corners. The tags say what was simulated:

- extracted: the whole regulator or block with the three drawn blocks (error amplifier, Miller network and trim DAC) simulated from their extracted layouts, capacitance only, and every other block from its schematic with estimated wire loads;
- schematic: a block that is not drawn, from its schematic;
- model: the real-number SystemVerilog model, with parameters from block runs at the same corner;
- RTL: the controller's SystemVerilog in Icarus;
- routed layout: the controller after the OpenROAD flow on sky130_fd_sc_hd.

.. figures table begins
.. Written by doc/datasheet_table.py from the report of .ci/run at commit bf1f6ca, signoff run signoff/swaldo.toml; edit the generator, not the table.

All figures come from ``.ci/run at commit bf1f6ca, signoff run signoff/swaldo.toml``. "Where" is the corner, and the mismatch sample where the row has samples.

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
     - 2.353 mV
     - tt
     - extracted
     - met
   * - function
     - Output error after power-up calibration, every corner
     - ≤ 12 mV
     - 10.28 mV
     - ff_hot
     - extracted
     - met
   * - startup
     - Calibrated and within 1% of final value after enable
     - ≤ 20 us
     - 11.45 us
     - ss_cold
     - extracted
     - met
   * - phase_margin
     - Loop phase margin, 50 uA to 5 mA, extracted core
     - ≥ 45 deg
     - 59.69 deg
     - tt
     - extracted
     - met
   * - phase_margin_55
     - Loop phase margin, 50 uA to 5 mA, extracted core
     - ≥ 55 deg
     - 59.69 deg
     - tt
     - extracted
     - met (stretch)
   * - psrr_dc
     - Supply rejection at DC, 5 mA
     - ≥ 50 dB
     - 50.05 dB
     - ss_hot
     - extracted
     - met
   * - psrr_100k
     - Supply rejection at 100 kHz, 5 mA
     - ≥ 26 dB
     - 26.62 dB
     - ss_hot
     - extracted
     - met
   * - psrr_1m
     - Supply rejection at 1 MHz, 5 mA
     - ≥ 20 dB
     - 7.096 dB
     - ss_hot
     - extracted
     - not met (stretch)
   * - accuracy
     - Output error after calibration, full line and load range, mismatch
     - ≤ 12 mV
     - 11.37 mV
     - ff_hot, sample 5
     - extracted
     - met
   * - accuracy_untrimmed
     - Output error with the trim at mid-scale, printed beside row accuracy
     - ≤ 12 mV
     - 11.29 mV
     - ff_hot, sample 2
     - extracted
     - met (stretch)
   * - undershoot
     - Undershoot for a 0.1 to 5 mA step with a 200 ns edge
     - ≤ 200 mV
     - 176.7 mV
     - ss_hot
     - extracted
     - met
   * - ground_current
     - Ground current at 50 uA load, load excluded
     - ≤ 120 uA
     - 106.4 uA
     - tt
     - extracted
     - met
   * - bias_startup
     - Bias within 10% of final value after the supply or enable rises
     - ≤ 2 us
     - 1.365 us
     - ss_cold
     - schematic
     - met
   * - model_agreement
     - Model against transistors, output ripple for a 100 kHz supply tone
     - ≤ 3 dB
     - 0.708 dB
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
     - 9.735 ns
     - one run, no analog corner
     - routed layout
     - met
   * - flow_hold_slack
     - Controller hold slack, slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.0748 ns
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
     - 0.1062 mV
     - ss_cold
     - extracted
     - met
   * - trim_step
     - Trim step at the OTA input
     - ≤ 0.5 mV
     - 0.3846 mV
     - tt
     - extracted
     - met
   * - trim_range
     - Trim range at the OTA input, either way
     - ≥ 8 mV
     - 12.12 mV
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
     - 0.8497 mV
     - ss_cold
     - extracted
     - open
   * - trim_late_reference
     - Calibrated output with the reference rising after en, against the reference on time
     - ≤ 1.5 mV
     - 1e-07 mV
     - tt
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
     - 16.3 dB
     - ff_hot
     - extracted
     - open
   * - mirror_pole
     - Error amplifier mirror pole
     - ≥ 40 MHz
     - 21.98 MHz
     - ss_hot
     - extracted
     - open
   * - fb_pole
     - Pole of the fb input with the divider's source resistance
     - ≥ 40 MHz
     - 40.87 MHz
     - ss_cold
     - extracted
     - met
   * - phase_margin_mismatch
     - Phase margin from 50 uA to 5 mA over mismatch
     - ≥ 45 deg
     - 55.71 deg
     - ss_cold, sample 6
     - extracted
     - met
   * - rz_tracking
     - Rz gm(Mp) within 30% of its aim of 9.4 from 50 uA to 5 mA, over mismatch
     - ≤ 30 %
     - 46.86 %
     - ss_cold, sample 6
     - extracted
     - open
   * - model_psrr_100k
     - Supply rejection of the model at 100 kHz, 5 mA
     - ≥ 26 dB
     - 26.17 dB
     - ss_hot
     - model
     - met

.. figures table ends

Rows marked open are listed with their figures in ``signoff/pending``, and the attempts at each are described in ``doc/design_notes.rst``. Stretch rows gate nothing.

Each curve below names in its caption the script, commit and corners that drew it. The supply-rejection, loop, power-up and load-step curves and the figures outside the rated range were drawn at commit 31cf10a, before the comparator's kickback fix (commit dfe60bd). The circuit did not change between that commit and commit 4492430, whose CI run gave 60.2 degrees of phase margin, 11.40 mV of accuracy and 176.68 mV of undershoot, against 59.7 degrees, 11.37 mV and 176.67 mV in the table above. Its function, start-up and supply-rejection figures at 100 kHz and below were the same to every printed digit.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: psrr.png

Rejection is lowest at ss_hot and 5 mA. Above about 1 MHz the loop gain is gone and the ripple reaches ``vout`` through the pass device's gate capacitance, so between 5 and 10 MHz at 5 mA the rejection dips slightly below 0 dB at every corner plotted (-1.4 dB at tt, curves at commit 31cf10a), which means the rail's ripple there is passed through, slightly amplified.

Loop gain
~~~~~~~~~

.. image:: loop.png

Load step
~~~~~~~~~

.. image:: loadstep.png

Accuracy over mismatch
~~~~~~~~~~~~~~~~~~~~~~

.. image:: accuracy_100.png

The histogram holds 100 mismatch samples of the accuracy bench at ss_cold and ff_hot, trimmed and at the mid-scale code, from ``make accuracy-100`` (``doc/accuracy_100.rst`` names its run, commit 584fb67, before the comparator's kickback fix). The error amplifier's offset is small enough that the trim changes little. Most of the error at ff_hot and 50 uA is the error amplifier's systematic offset where its gain is lowest.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_ripple.png

The model in ``model/swaldo_model.sv`` is for your system simulations. It takes ``vin``, ``vref`` and the load current as real values and ``en`` and ``clk`` as logic, and runs the controller's own RTL. Its error amplifier is gm1 with its output conductance, input offset and trim step; the pass device follows a law whose gm and gds match the transistors at 50 uA and 5 mA; Rz follows the pass current; and it steps the gate, the Miller capacitor and the output with a fixed 50 ps step. The model bench (``benches/model.py``) takes every parameter from block simulations at the corner being run, then compares the model's 100 kHz ripple with the transistors'. The model's comparator has no offset of its own, so its calibrated code can differ from the transistors' by a few steps: 36 against 31 at tt in the run of the figures table.

Layout
~~~~~~

.. image:: layout_swaldo_ota.png
.. image:: layout_swaldo_comp.png
.. image:: layout_swaldo_dac.png

Outside the specified range
---------------------------

Below 50 uA of load the loop stays stable, but with no load at ss_cold its phase margin falls to 44.6 degrees, under the 45 degrees that the specification asks from 50 uA. Phase margin at 0 and 10 uA, from ``doc/plots/out_of_range.py`` at commit 31cf10a (loop deck of ``doc/plots/loop_light.sp``, drawn blocks extracted, no mismatch):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 0 uA
     - 10 uA
   * - tt
     - 52.4 deg at 2.00 MHz
     - 55.0 deg at 2.12 MHz
   * - ss_cold
     - 44.6 deg at 2.13 MHz
     - 49.2 deg at 2.30 MHz
   * - ss_hot
     - 56.8 deg at 1.44 MHz
     - 57.8 deg at 1.56 MHz
   * - ff_hot
     - 81.1 deg at 0.68 MHz
     - 76.8 deg at 0.95 MHz

At ff_hot and light load the output also rises, to 1.3255 V with no load and 1.3195 V at 10 uA with the mid-scale code, because the gate then sits close to vin, where the error amplifier's gain is 28 to 31 dB.

Noise is not part of the specification and is not checked. ngspice has no periodic noise analysis, so the figure is an estimate from ``.noise`` of the regulating loop alone, at tt with the trim at mid-scale and the calibration's clocked parts left out (``benches/noise.sp``, run by ``doc/plots/out_of_range.py`` at commit 31cf10a, the reference's source resistance made noiseless): 21.2 uV rms from 10 Hz to 1 MHz at 5 mA and 21.6 uV rms at 50 uA, and 21.6 nV/sqrt(Hz) at 100 kHz at both loads.

The controller
--------------

The controller is synthesised from ``logic/swaldo_ctrl.sv`` on sky130_fd_sc_hd and placed and routed by the OpenROAD flow (``logic/flow/run.sh``, rows flow_setup_slack, flow_hold_slack and flow_route above). In the benches it runs with the transistors through d_cosim and Verilator, from the same RTL. Its leakage at the typical corner, from the flow's power report, is 0.63 nW (flow bench in the run of the figures table), which the ground-current figure leaves out because d_cosim draws no supply current; it is negligible beside the 106 uA of the analog blocks.

# swaldo

swaldo is a capless low-dropout regulator for the VCO and PLL supply of a 2.4 GHz radio on SKY130. It holds 1.30 V from a 1.62 to 1.98 V rail for loads from 50 uA to 5 mA, with 200 pF of on-chip MIM capacitance at its output. The loop is a five-transistor OTA driving a PMOS pass device, Miller-compensated through a MOS nulling resistor that is biased from a replica of the pass current, so that its zero follows the output pole over the whole load range. Two more replicas, each the size of one finger of the pass device, make the OTA's tail current and the trim DAC's unit current follow the load, so the loop is fast and rejects the rail well at 5 mA while it draws little at 50 uA. At every rise of `en`, and whenever the rail comes up with `en` high, a SystemVerilog controller trims the OTA's offset with 6-bit successive-approximation searches, repeated until two agree, before the loop closes.

```
  en ───► bias ──ib──► OTA ◄── DAC ◄── trim[5:0]
            │ bias_ok   │ inp ◄── S3 ◄── fb (vref while calibrating)
            │  ▲   ▲    │ inn ◄── vref
            │  │   │    │ tail ◄── boost, 7 I(Mb)
            │  │   │    │ out ── S1 ──► gate ──► pass (Mp, Mrep, Mb, Mbd) ──► vout ──┬── divider ──► fb
            │  │   │    │               │   S2 holds Mp off while                    ├── 200 pF
            │  │   │    │               │   calibrating                              │
            │  │   │    │               └── Cc ── X ── Mz ───────────────────────────┘
            │  │   │    │                          (Mz biased by Mzb from the replica current)
            │  │   │    └─ out, diode ──► StrongARM ──► cmp
            │  │   └── I(Mb), to the OTA tail
            │  └── I(Mbd), to the DAC reference
  clk ───► controller ◄── cmp, bias_ok
            └──► cal, eq, strobe, trim[5:0], ready
```

Every block is an ngspice subcircuit in `cells/`, one per file, and `cells/swaldo_core.spice` connects them. They are written by hand except the two regular arrays, the trim DAC and the output capacitor, which short scripts beside them type out. The error amplifier, the Miller network and the trim DAC are also drawn, each by a short Magic script in `layout/` that places the kit's device generators, and the benches simulate their extracted netlists. The controller's outputs reach the switches through sky130_fd_sc_hd cells at transistor level, so the benches see real edges. The controller itself is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow, and a real-number SystemVerilog model of the whole regulator, in `model/`, takes its parameters from block simulations at each corner for your system simulations.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45 with d_cosim, Verilator 5, Icarus Verilog, Yosys, OpenROAD, Magic, Netgen, KLayout, Python 3) and the sign-off command `signoff`, which the project needs and does not contain. The SKY130 kit is read from `$PDK_ROOT`, and OpenROAD-flow-scripts from `$FLOW_HOME`.

| Command | What it does |
|---|---|
| `make` | Builds the controller's Verilator library for d_cosim, draws the three blocks and powers the regulator up at the typical corner, printing its figures |
| `make test` | Draws the three blocks, runs the extractor's tests and then `signoff run` on every configuration in `signoff/`, whole |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. While designing, run one bench at one corner with `signoff sim signoff/swaldo.toml BENCH --corner tt`.

These targets run outside CI:

| Command | What it does |
|---|---|
| `make layout` | Runs each script in `layout/` with Magic and writes `build/gds/CELL.gds` |
| `make plots` | Writes the layout pictures in `doc/` from the GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make blocks` | Runs the block benches at each of the four corners |
| `make accuracy-100` | Runs 100 mismatch samples of the accuracy bench at each of the four corners and writes `doc/accuracy_100.rst` and its histogram (needs matplotlib) |
| `make crossings` | Runs the regulator's benches and the block benches where the corners cross, from `runs/crossings.toml`, and writes `doc/crossings.rst` |
| `make flow` | Runs the controller through the OpenROAD flow into `build/flow` and prints its slack, violations and leakage |
| `make curves` | Runs the benches behind the datasheet's curves, draws them in `doc/`, and prints the phase margin and noise outside the rated range (needs matplotlib) |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input rail, also the controller's supply |
| vss | ground | 0 V | |
| vout | output | 1.30 V | 50 uA to 5 mA |
| vref | input | 1.20 V | reference; with the rail up it feeds gates and an n-well only, with the rail down it draws under 1 uA |
| clk | input | 2 MHz, vin levels | calibration clock |
| en | input | vin levels | high enables; each rise calibrates |
| ready | output | vin levels | calibrated and regulating |
| trim[5:0] | output | vin levels | calibrated code, for test |

In `swaldo_core`, join `fb` to `sense` and `sel` to `inp`. They are separate ports only so that a testbench can break the loop or skew the error amplifier's input. `sense` is not a remote sense of `vout`: tied to the load, it makes the loop hold `vout` at `vref`, 1.20 V.

## Results

The figures below come from the CI run of commit 0bf1ba4 (`.ci/run` on a clean clone with an empty HOME), whose `signoff run signoff/swaldo.toml` ended in SIGNOFF OPEN. "Worst" is over the four corners and the mismatch samples where a row has them, and the aims are the design review's, not locked limits.

| Row | Limit | Aim | Worst | Where | Status |
|---|---|---|---|---|---|
| function_tt, output error after calibration | at most 12 mV | | 1.87 mV | tt | met |
| function, output error after calibration | at most 12 mV | | 9.75 mV | ff_hot, 50 uA | met |
| startup, calibrated and within 1% after enable, four searches included | at most 20 us | at most 19 us at ss_cold | 17.05 us | ss_cold, four searches | met, aim met |
| phase_margin, 50 uA to 5 mA | at least 45 deg | | 59.1 deg | ff_hot | met |
| phase_margin_mismatch, 10 samples at ss_cold, ss_hot and ff_hot (project row) | at least 45 deg | at least 55 deg | 53.3 deg | ss_cold, sample 4 | met, aim missed |
| psrr_dc at 5 mA | at least 50 dB | at least 52 dB | 54.8 dB | ss_hot | met, aim met |
| psrr_100k at 5 mA | at least 26 dB | at least 30 dB | 34.5 dB | ss_hot | met, aim met |
| psrr_100k_light, 100 kHz at 50 uA (project row) | at least 26 dB | | 26.37 dB | ss_hot | met |
| psrr_1m at 5 mA (stretch) | at least 20 dB | printed, near 14 dB | 14.6 dB | ss_hot | not met |
| accuracy, full line and load range, 10 samples | at most 12 mV | | 10.92 mV | ff_hot, sample 9 | met |
| accuracy_3sigma, mean plus three sigma of 30 samples at ff_hot (project row) | at most 12 mV | at most 10 mV | 11.52 mV | ff_hot | met, aim missed |
| undershoot, 0.1 to 5 mA in 200 ns | at most 200 mV | at most 150 mV | 139.3 mV | ss_hot | met, aim met |
| ground_current at 50 uA | at most 120 uA | at most 100 uA | 95.8 uA | tt | met, aim met |
| bias_startup | at most 2 us | | 1.47 us | ss_cold | met |
| model_agreement, 100 kHz ripple of the model against the transistors at 50 uA and 5 mA | at most 3 dB | | 0.72 dB | ff_hot, 5 mA | met |
| model_psrr_100k_light, the model's 100 kHz rejection at 50 uA (project row) | at least 26 dB | | 26.30 dB | ss_hot | met |
| logic_bench, failures of the controller's bench | 0 | | 0 | RTL | met |
| logic_reset, unknown outputs in reset | 0 | | 0 | RTL | met |
| flow_setup_slack, ss_n40C_1v60 and ff_100C_1v95, 5% derate | at least 0 ns | | 0.332 ns | ss | met |
| flow_hold_slack, same corners | at least 0 ns | | 0.143 ns | ff | met |
| flow_route, routing violations | 0 | | 0 | routed | met |

The startup row holds four power-ups at each corner. With two searches, as a part whose decisions are clear of its thresholds takes, `vout` is within 1% 8.5 to 11.1 us after `en`. The fourth case ramps the error amplifier's input skew through the calibration so that every search finds another code, and takes the four searches that the controller allows: 14.5 to 17.0 us. The ota bench's `.noise` estimate of the decision noise, 46 to 63 uV rms at the error amplifier's input against a trim step near 0.34 mV, gives a third search to about 15 to 21% of parts in silicon and a fourth to half of those.

The phase margin aim is missed at ss_cold in mismatch sample 4, the sample where the nulling resistor tracks the pass device worst (row rz_tracking, 41.6%, open). The accuracy aim is missed at ff_hot and 50 uA, where the gate sits 0.16 V below vin and 0.26 V above the mirror's diode node (loop bench in the same run), so the error amplifier's gain is lowest there and its systematic offset is most of the error. The larger I0 that holds the rejection at 50 uA raised that offset (design notes). The ground current at tt with resistors and capacitors low, the other aim of this release, is 113.1 uA against 120 uA (`signoff sim runs/crossings.toml startup --corner tt_rc_low` at commit 0bf1ba4). The flow bench's worst setup slack leaves out latch ends that borrow, and prints the largest borrowed time beside it, 1.08 ns at the slow corner.

At 5 mA the boost costs ground current, which the specification does not bound: 627 uA at tt with the load excluded (startup bench, second power-up), against 95.8 uA at 50 uA. [doc/datasheet.rst](doc/datasheet.rst) breaks it down.

The ground current leaves out the controller, because d_cosim draws no supply current. The controller's leakage from the flow's power report at the typical corner (tt_025C_1v80) is 1.40 nW.

Each drawn block also has a configuration of its own in `signoff/`, which checks DRC and LVS and one row on its extracted netlist at tt, ss_cold and ff_hot, and each was SIGNOFF PASS in the same CI run. The areas are the figures of that run:

| Configuration | Row | Area |
|---|---|---|
| `signoff/swaldo_ota.toml` | fb_pole, at least 40 MHz | 5070 um2 |
| `signoff/swaldo_comp.toml` | rz_tracking of the Miller network with the pass device's replica, at most 30% | 12942 um2 |
| `signoff/swaldo_dac.toml` | dac_monotonic | 9686 um2 |

Longer runs are recorded in `doc/`: 100 mismatch samples of the accuracy bench at each corner in `doc/accuracy_100.rst` (commit 2b353c1; worst trimmed error 9.76 mV at ff_hot, mean plus three sigma 10.32 mV there), and every bench where the corners cross in `doc/crossings.rst` (commit 2b353c1), where every miss is a row already open. Both predate the larger I0 and the one-bit-per-clock search of this release, and have not been rerun for it.

## Simulation time

Wall time of the tt run of each bench in the CI run of commit 0bf1ba4, from the times its deck and its log were written, while the run shared the 8 cores with its other benches. The accuracy figure is one mismatch sample.

| Bench | What it simulates | Runs in `signoff/swaldo.toml` | Wall time a run at tt |
|---|---|---|---|
| startup | four power-ups with the controller, each to 41 us after en: en at 50 uA, en at 5 mA, a 20 us rail ramp with the reference already up (to 60 us), and en at 50 uA with the input skew ramping through the calibration | 4 | 294 s |
| loop | operating point, two AC injections and an Rz test current at each of six loads | 4, and 30 mismatch samples | 15 s |
| psrr | AC on the supply at 5 mA and at 50 uA | 4 | 4 s |
| accuracy | calibration, then eight line and load plateaus, 50 us | 40, and 20 more samples at ff_hot | 114 s |
| loadstep | 0.1 to 5 mA and back, 16 us | 4 | 49 s |
| bias | supply ramp and en step from all nodes at zero | 4 | 6 s |
| trim | six power-ups: as drawn and skewed +5 mV, each then stepped to 0.3, 1 and 5 mA; skewed -8 mV; the comparator moved ±3 sigma; the reference late | 4 | 392 s |
| drift | the controller's search at -40 and 85 C, each trial a 301 ns transient of the equaliser's release and the decision, then regulation with each code | 4 | 49 s |
| ota | error amplifier, open loop, with its bias and DAC, and `.noise` of the decision | 4 | 55 s |
| calsw | switch resistance sweeps | 4 | 1 s |
| dac | all 64 codes at two output voltages | 4 | 3 s |
| pass | gate sweep of the pass device with its boost replicas | 4, and 20 mismatch samples | 2 s |
| model | block decks of the pass device and error amplifier, the model in Icarus, and the transistors with a 100 kHz supply tone, at 5 mA and 50 uA | 4 | 77 s |
| logic | the controller's testbench around the model, with 2000 noisy power-ups, and its reset test, in Icarus | 1 | 55 s |
| flow | the controller through the OpenROAD flow, timed at two corners | 1 | 131 s |

The faults rerun the loop, psrr, ota, model and logic benches. In that run `make`, with the steps of `make test` before its first configuration, took about 4.4 minutes, the spec check 1340 s and the faults 258 s, and the whole of `.ci/run` took 1912 s, 32 minutes on 8 cores, against about 20 minutes that this release aimed for. The spec check is bound by its 160 bench runs, one thread each, whose wall times add up to 10,650 s on the 8 cores, and the accuracy bench's 60 calibrated runs take 6,290 s of that. About two thirds of the time points of an accuracy run fall in its calibration, where the clocked comparator and switches set the time step (`signoff sim` of the accuracy bench at tt outside CI, on the circuits of commit 0bf1ba4). The miss is listed in `signoff/pending`. The CI run of commit c7c29bf, whose circuits and benches are the same, printed the same figures and took 1914 s.

## Open items

`signoff/pending` lists what is not met, each with its figure. The rows ota_gain, mirror_pole, rz_tracking and trim_comparator have the attempts recorded in `doc/design_notes.rst`. Row replica_ratio_mismatch misses by one sample of ten at ff_hot and 50 uA, where a replica of one finger spreads 7.5% in weak inversion. The stretch row psrr_1m, the comparator's 3-sigma case at the crossings of the corners, the two aims missed above and the time of the whole CI run stay open as well.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | subcircuits, and the scripts that type out the two regular arrays |
| `layout/` | Magic scripts of the three drawn blocks, and the plotting script |
| `benches/` | ngspice decks, `figures.py`, which turns their data into figures, the model and logic benches, and the scripts behind `make accuracy-100` and `make crossings` |
| `model/` | real-number model of the regulator, its testbench with a supply tone, and the block decks that give its parameters |
| `logic/` | controller, its d_cosim wrapper, its testbench around the model, its reset test, and its OpenROAD flow in `logic/flow/` |
| `signoff/` | sign-off configurations, locked limits and open items |
| `runs/` | the crossings configuration, kept out of CI |
| `tests/` | tests of the figure extractor, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its curves (`doc/plots/`), design review, design notes, recorded runs and layout pictures |

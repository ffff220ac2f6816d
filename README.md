# swaldo

swaldo is a capless low-dropout regulator for the VCO and PLL supply of a 2.4 GHz radio on SKY130. It holds 1.30 V from a 1.62 to 1.98 V rail for loads from 50 uA to 5 mA, with 200 pF of on-chip MIM capacitance at its output. The loop is a five-transistor OTA driving a PMOS pass device, Miller-compensated through a MOS nulling resistor that is biased from a replica of the pass current, so that its zero follows the output pole over the whole load range. At every rise of `en`, and whenever the rail comes up with `en` high, a SystemVerilog controller trims the OTA's offset with a 6-bit successive-approximation search before the loop closes.

```
  en ───► bias ──ib──► OTA ◄── DAC ◄── trim[5:0]
            │ bias_ok   │ inp ◄── S3 ◄── fb (vref while calibrating)
            │           │ inn ◄── vref
            │           │ out ── S1 ──► gate ──► pass (Mp, Mrep) ──► vout ──┬── divider ──► fb
            │           │               │   S2 holds Mp off while           ├── 200 pF
            │           │               │   calibrating                     │
            │           │               └── Cc ── X ── Mz ──────────────────┘
            │           │                          (Mz biased by Mzb from the replica current)
            │           └─ out, diode ──► StrongARM ──► cmp
  clk ───► controller ◄── cmp, bias_ok
            └──► cal, eq, strobe, trim[5:0], ready
```

Every block is an ngspice subcircuit in `cells/`, one per file, and `cells/swaldo_core.spice` connects them. They are written by hand except the two regular arrays, the trim DAC and the output capacitor, which short scripts beside them type out. The error amplifier, the Miller network and the trim DAC are also drawn, each by a short Magic script in `layout/` that places the kit's device generators, and the benches simulate their extracted netlists. The controller's outputs reach the switches through sky130_fd_sc_hd cells at transistor level, so the benches see real edges.

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45 with d_cosim, Verilator 5, Magic, Netgen, KLayout, Python 3) and the sign-off command `signoff`, which the project needs and does not contain. The SKY130 kit is read from `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | Builds the controller's Verilator library for d_cosim and powers the regulator up at the typical corner, printing its figures |
| `make test` | Draws the three blocks, runs the extractor's tests and then `signoff run` on every configuration in `signoff/`, whole |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. While designing, run one bench at one corner with `signoff sim signoff/swaldo.toml BENCH --corner tt`.

These targets run outside CI:

| Command | What it does |
|---|---|
| `make layout` | Runs each script in `layout/` with Magic and writes `build/gds/CELL.gds` |
| `make plots` | Writes the layout pictures in `doc/` from the GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make blocks` | Runs the block benches at each of the four corners |
| `make accuracy-100` | Runs 100 mismatch samples of the accuracy bench at ss_cold and ff_hot and writes `doc/accuracy_100.rst` and its histogram (needs matplotlib) |
| `make crossings` | Runs the regulator's benches and the block benches where the corners cross, from `runs/crossings.toml`, and writes `doc/crossings.rst` |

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

## Results

Every figure below comes from `signoff run signoff/swaldo.toml` at commit 966c49d on 2026-12-25, with the verdict SIGNOFF FAIL only because row trim_comparator was not yet on the pending list (it now is, so the same figures give SIGNOFF OPEN). The error amplifier, the Miller network and the trim DAC are simulated from their extracted layouts (capacitance only); every other block is its schematic with estimated wire loads. "Worst" is the worst value over the corners tt, ss_cold, ss_hot and ff_hot, and over 10 mismatch samples a corner where the row has samples. The aims are the review's margins, which are not locked.

| Row | Limit | Aim | Worst | Where | Status |
|---|---|---|---|---|---|
| function_tt, output error after calibration | at most 12 mV | | 2.35 mV | tt | met |
| function, output error after calibration | at most 12 mV | | 10.3 mV | ff_hot, 50 uA | met |
| startup, calibrated and within 1% after enable | at most 20 us | | 11.5 us | ss_cold | met |
| phase_margin, 50 uA to 5 mA | at least 45 deg | at least 55 deg | 60.2 deg | tt | met, aim met |
| phase_margin_55 (stretch) | at least 55 deg | | 60.2 deg | tt | met |
| psrr_dc at 5 mA | at least 50 dB | at least 56 dB | 50.0 dB | ss_hot | met, aim missed |
| psrr_100k at 5 mA | at least 26 dB | at least 30 dB | 26.6 dB | ss_hot | met, aim missed |
| psrr_1m at 5 mA (stretch) | at least 20 dB | | 7.1 dB | ss_hot | not met |
| accuracy, full line and load range | at most 12 mV | at most 6 mV, clearly below the untrimmed figure | 11.4 mV | ff_hot, sample 10 | met, aim missed |
| accuracy_untrimmed (stretch) | at most 12 mV | | 11.5 mV | ff_hot, sample 2 | met |
| undershoot, 0.1 to 5 mA in 200 ns | at most 200 mV | at most 150 mV | 177 mV | ss_hot | met, aim missed |
| load regulation, 0.1 to 5 mA (printed by the loadstep bench) | | at most 3 mV | 8.9 mV | ff_hot | aim missed |
| ground_current at 50 uA | at most 120 uA | | 106 uA | tt | met |
| bias_startup | at most 2 us | | 1.37 us | ss_cold | met |
| model_agreement, logic_bench, logic_reset, flow rows | | | | | not built yet |

The phase-margin aim is met on the nominal circuit; over mismatch the worst margin is 50.4 degrees (row phase_margin_mismatch below). The accuracy aims are missed at ff_hot and 50 uA, where the gate sits 0.16 V below vin and the error amplifier's gain falls to 16 dB, so its systematic offset there, about 9 mV, is most of the error. The error amplifier's pair and mirror are now large enough that the offset the trim removes is small (codes 29 to 34 over the 40 samples), so the untrimmed figure is not clearly larger.

The project adds rows of its own in `signoff/swaldo.toml`, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| trim_skew, calibrated output with the input skewed 5 mV either way | at most 1.5 mV | 0.11 mV | ss_cold | met |
| trim_step, at the OTA input | at most 0.5 mV | 0.38 mV | tt | met |
| trim_range, at the OTA input, either way | at least 8 mV | 12.1 mV | tt | met |
| trim_comparator, comparator offset moved 3 sigma either way | at most 0.5 mV | 0.83 mV | ff_hot | not met, open |
| trim_late_reference, reference rising after en | at most 1.5 mV | 0 mV | every corner | met |
| trim_drift, code found at one end of -40 to 85 C used at the other | at most 1.5 mV | 0 mV | every corner | met |
| vref_unpowered, current from vref with the rail below 0.4 V | at most 1 uA | 0.72 uA | ff_hot | met |
| s1_pole, S1 with the OTA output node | at least 50 MHz | 163 MHz | ss_cold | met |
| dac_monotonic, over all 64 codes | 1 | 1 | every corner | met |
| ota_gain, over the pass device's whole gate range | at least 50 dB | 16.3 dB | ff_hot | not met, open |
| mirror_pole | at least 40 MHz | 22.0 MHz | ss_hot | not met, open |
| fb_pole, fb input with the divider's source resistance | at least 40 MHz | 40.9 MHz | ss_cold | met |
| phase_margin_mismatch, 10 samples at ss_cold, ss_hot and ff_hot | at least 45 deg | 50.4 deg | ss_cold, sample 8 | met |
| rz_tracking, Rz·gm(Mp) within 30% of 9.4, same samples | at most 30% | 45% | ss_cold, sample 8 | not met, open |

Each drawn block also has a configuration of its own in `signoff/`, which checks DRC and LVS and one row on its extracted netlist at tt, ss_cold and ff_hot. The areas are the figures of `.ci/run` at commit ae40d53:

| Configuration | Row | Area |
|---|---|---|
| `signoff/swaldo_ota.toml` | fb_pole, at least 40 MHz | 3587 um2 |
| `signoff/swaldo_comp.toml` | rz_tracking of the Miller network with the pass device's replica, at most 30% | 12942 um2 |
| `signoff/swaldo_dac.toml` | dac_monotonic | 9686 um2 |

Longer runs are recorded in `doc/`: 100 mismatch samples of the accuracy bench at ss_cold and ff_hot in `doc/accuracy_100.rst` (worst trimmed error 11.9 mV at ff_hot), and every bench where the corners cross in `doc/crossings.rst`. That record was made at commit 19acaeb, when the strongarm bench decided ±20 mV at 0.5 V below the rail; it now decides ±2 mV at 1.45 V, as before this work, so its strongarm lines are not the present bench's.

The ground current leaves out the controller's leakage, because d_cosim draws no supply current. The figure will come from the flow's power report once the controller has been through the flow.

![error amplifier](doc/layout_swaldo_ota.png)
![Miller network](doc/layout_swaldo_comp.png)
![trim DAC](doc/layout_swaldo_dac.png)

## Simulation time

Wall time of the tt run of each bench in the run of record at commit 966c49d, from the times its deck and its log were written, while the run shared the 8 cores with its other benches. The accuracy figure is one mismatch sample.

| Bench | What it simulates | Runs in `signoff/swaldo.toml` | Wall time a run at tt |
|---|---|---|---|
| startup | three power-ups with the controller, each to 40 us after en: en at 50 uA, en at 5 mA, a 20 us rail ramp with the reference already up | 4 | 230 s |
| loop | operating point, two AC injections and an Rz test current at each of six loads | 4, and 30 mismatch samples | 41 s |
| psrr | AC on the supply at 5 mA | 4 | 4 s |
| accuracy | calibration, then eight line and load plateaus, 54 us | 40 | 146 s |
| loadstep | 0.1 to 5 mA and back, 16 us | 4 | 50 s |
| bias | supply ramp and en step from all nodes at zero | 4 | 6 s |
| trim | six power-ups: input skewed 0 and ±5 mV, comparator moved ±3 sigma, late reference | 4 | 296 s |
| drift | the controller's search by operating points at -40 and 85 C, then regulation with each code | 4 | 8 s |
| ota | error amplifier, open loop, with its bias and DAC | 4 | 175 s |
| calsw | switch resistance sweeps | 4 | 1 s |
| dac | all 64 codes at two output voltages | 4 | 4 s |

The faults rerun the loop and psrr benches at each corner. The spec check of the run of record took 1017 s on 8 cores.

## Open items

`signoff/pending` lists every row, fault and record that is not met or not built yet: the behavioural model, the controller's own bench, reset test and flow, the controller's planted fault, the rows ota_gain, mirror_pole, rz_tracking and trim_comparator with their figures, the stretch row psrr_1m, three misses at the crossings of the corners, the comparator bench's -2 mV decisions, and the datasheet.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | subcircuits, and the scripts that type out the two regular arrays |
| `layout/` | Magic scripts of the three drawn blocks, and the plotting script |
| `benches/` | ngspice decks, `figures.py`, which turns their data into figures, and the scripts behind `make accuracy-100` and `make crossings` |
| `logic/` | controller and its d_cosim wrapper |
| `signoff/` | sign-off configurations, locked limits and open items |
| `runs/` | the crossings configuration, kept out of CI |
| `tests/` | tests of the figure extractor, and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes, recorded runs and layout pictures |

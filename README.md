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

Every block is an ngspice subcircuit in `cells/`, one per file, and `cells/swaldo_core.spice` connects them. They are written by hand except the two regular arrays, the trim DAC and the output capacitor, which short scripts beside them type out. The controller's outputs reach the switches through sky130_fd_sc_hd cells at transistor level, so the benches see real edges.

## Getting started

You need the machine's EDA tools on `PATH` (ngspice 45 with d_cosim, Verilator 5, Python 3) and the sign-off command `signoff`, which the project needs and does not contain. The SKY130 kit is read from `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | Builds the controller's Verilator library for d_cosim and powers the regulator up at the typical corner, printing its figures |
| `make test` | Runs the extractor's tests and then `signoff run` on every configuration in `signoff/`, whole |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. While designing, run one bench at one corner with `signoff sim signoff/swaldo.toml BENCH --corner tt`. `make blocks` runs the block benches at each corner, outside CI.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input rail, also the controller's supply |
| vss | ground | 0 V | |
| vout | output | 1.30 V | 50 uA to 5 mA |
| vref | input | 1.20 V | reference, drives gates only |
| clk | input | 2 MHz, vin levels | calibration clock |
| en | input | vin levels | high enables; each rise calibrates |
| ready | output | vin levels | calibrated and regulating |
| trim[5:0] | output | vin levels | calibrated code, for test |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 13b9b4b on 2026-12-25, which ran `signoff run signoff/swaldo.toml`, with the verdict SIGNOFF OPEN. All of them are from the schematic, with estimated wire loads, because no block is drawn yet. "Worst" is the worst value over the corners tt, ss_cold and ff_hot, and over 10 mismatch samples a corner where the row has samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, output error after calibration | at most 12 mV | 2.30 mV | tt | met |
| function, output error after calibration | at most 12 mV | 7.43 mV | ff_hot, 50 uA | met |
| startup, calibrated and within 1% after enable | at most 20 us | 12.1 us | ss_cold | met |
| phase_margin, 50 uA to 5 mA | at least 45 deg | 56.3 deg | ss_cold, 50 uA | met on the schematic; the extracted core is open |
| phase_margin_55 (stretch) | at least 55 deg | 56.3 deg | ss_cold, 50 uA | met on the schematic |
| psrr_dc at 5 mA | at least 50 dB | 50.6 dB | ss_cold | met |
| psrr_100k at 5 mA | at least 26 dB | 27.7 dB | ss_cold | met |
| psrr_1m at 5 mA (stretch) | at least 20 dB | 8.2 dB | ss_cold | not met |
| accuracy, full line and load range | at most 12 mV | 8.50 mV | ff_hot, sample 9 | met |
| accuracy_untrimmed (stretch) | at most 12 mV | 8.10 mV | ff_hot, sample 9 | met |
| undershoot, 0.1 to 5 mA in 200 ns | at most 200 mV | 145 mV | ff_hot | met |
| ground_current at 50 uA | at most 120 uA | 88.7 uA | tt | met |
| bias_startup | at most 2 us | 0.69 us | tt | met |
| model_agreement, logic_bench, logic_reset, flow rows | | | | not built yet |

The project adds rows of its own in `signoff/swaldo.toml`, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| trim_skew, calibrated output with the input pair skewed 5 mV either way | at most 1.5 mV | 0.19 mV | ff_hot | met |
| trim_step, at the OTA input | at most 0.5 mV | 0.45 mV | ff_hot | met |
| trim_range, at the OTA input, either way | at least 8 mV | 8.75 mV | ss_cold | met |
| s1_pole, S1 with the OTA output node | at least 50 MHz | 163 MHz | ss_cold | met |
| dac_monotonic, over all 64 codes | 1 | 1 | every corner | met |

The ground current leaves out the controller's leakage, because d_cosim draws no supply current. The figure will come from the flow's power report once the controller has been through the flow.

## Simulation time

CPU time of one run of each bench at tt, measured with `/usr/bin/time` around `signoff sim signoff/swaldo.toml BENCH --corner tt` on 2026-12-25, at commit 41f332b for every bench but calsw and dac, which were timed at commit 13b9b4b while a CI run shared the machine. The accuracy figure is half of a two-sample run.

| Bench | What it simulates | Runs in CI | CPU a run at tt |
|---|---|---|---|
| startup | three power-ups with the controller: en at 50 uA, en at 5 mA, a 20 us rail ramp | 3 | 61 s |
| loop | operating point and two AC injections at each of six loads | 3 | 29 s |
| psrr | AC on the supply at 5 mA | 3 | 4.5 s |
| accuracy | calibration, then eight line and load plateaus, 48 us | 30 | 45 s |
| loadstep | 0.1 to 5 mA and back, 16 us | 3 | 22 s |
| bias | supply ramp and en step from all nodes at zero | 3 | 5.4 s |
| trim | three power-ups with the input pair skewed 0, +5 and -5 mV | 3 | 54 s |
| calsw | switch resistance sweeps | 3 | 2.6 s |
| dac | all 64 codes at two output voltages | 3 | 3.7 s |

The whole of `.ci/run` at commit 13b9b4b took 321 s on 8 cores, with 2159 CPU-seconds in all.

## Open items

`signoff/pending` lists every row, block and fault that is not met or not built yet: the behavioural model, the controller's own bench, reset test and flow, the three drawn blocks (so the phase margin is judged on the schematic, not on the extracted core), the four planted faults, the stretch row psrr_1m, the recorded mismatch and crossing runs, and the datasheet.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | subcircuits, and the scripts that type out the two regular arrays |
| `benches/` | ngspice decks, and `figures.py`, which turns their data into figures |
| `logic/` | controller and its d_cosim wrapper |
| `signoff/` | sign-off configuration, locked limits and open items |
| `tests/` | tests of the figure extractor |
| `doc/` | design review and design notes |

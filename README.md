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

Every block is a hand-written ngspice subcircuit in `cells/`, one per file, and `cells/swaldo_core.spice` connects them. The controller's outputs reach the switches through sky130_fd_sc_hd cells at transistor level, so the benches see real edges.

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

RESULTS_TABLE

## Simulation time

CPU_TABLE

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

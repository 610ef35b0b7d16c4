# KAIPRA receive slice

KAIPRA is the 2 Gb/s NRZ receive slice of an active optical cable, IP for SKY130 at 1.8 V ±5% from -40 to 105 °C.
Photodiode current goes in, and a 32-bit word at 62.5 MHz comes out. The front end is a variable-bandwidth,
power-scalable inverter chain: a TIA and two Cherry-Hooper post-amplifiers, each on a reference-biased PMOS current
array and a switched res_high_po feedback bank, all set by one 3-bit bandwidth code. After it come two StrongARM
slicers on phase-trimmed 1 GHz clocks, NAND latches and transistor 1:4 demultiplexers, and then `kp_logic`, which
forms the word, checks PRBS7 and trains the slice.

Training runs in the RTL against a peak-distortion model of the slice. It scans each bank's phase trim at the top
code, then steps the bandwidth code down while every trim still reads clean, and keeps the lowest clean code plus a
guard. The scan vetoes codes and does not find the phase: in this release the sampling phase is the bench clock's,
and training has kept trims 8 and 8 at every corner, because a 1,024-bit dwell sees no eye edge inside the trim's
67 ps to 100 ps. The model bench prints the window that a forwarded clock must hold. The transistor lane then carries PRBS7 at the top code and at the trained code. Every analog cell is
a hand-written SPICE subcircuit of SKY130 devices. The TIA and the first post-amplifier with their arrays and banks
form one drawn block, `kp_gain_core`, laid out by a short gdstk script (`layout/kp_gain_core.py`). It is clean in
DRC, matches in LVS, and every front-end row and the lane simulate its extracted netlist. The other cells are
simulated as schematics with junction areas and estimated wire loads. The logic goes through the kit's stock
OpenROAD flow on sky130hd, and `signoff/pending` lists whatever is still open.

```
 photodiode model         front end, one bw_code for every stage                    sampling, half-rate
 VCSEL+fibre+PD ──pad──┬─ kp_tia ── kp_postamp ── kp_postamp ──┬── sig ───── kp_slicer ─ kp_sr_latch ─ kp_demux4 ─┐
 80 uA pp on 67 uA     │  (array+bank) (array+bank) (array+bank)│  threshold ─ kp_slicer ─ kp_sr_latch ─ kp_demux4 ─┤
                       │  └── kp_gain_core (drawn) ─┘           │                                                   │
                       │      tia_out ──┐                       │ sig ─► low-pass ─► threshold                      │
 100 fF + kp_input_esd └──── sink ◄── kp_offset_loop (pad less tia_out across the TIA's bank)                       │
                                                                               ▲ clk0      ▲ clk180   250 MHz   │
                                                1 GHz bench clocks ─ kp_clock_trim x2 (4-bit trim, bw_code tracking)│
                  kp_logic (RTL): deserialiser, three PRBS7 checkers, registers, training ── word[31:0] ◄──────────┘
                  bw_code, trim_even, trim_odd ──► arrays, banks and clock trims
```

## Using it

Two commands do everything on a fresh machine with the tools below; each installs the Python packages it needs.

| command | what it does |
|---|---|
| `make lane` | the main job: the gain core's GDS and extraction, then block simulations, the model and training at the typical corner, then the transistor lane at the top and the trained code, printing bits, errors and energy, and writing the eye, bathtub and training plots in `doc/img/` |
| `make test` | what CI runs: the unit tests, then `signoff run signoff/kp_gain_core.toml` (the drawn block's DRC, LVS, extraction and bandwidth), then `signoff run signoff/kaipra.toml`, then the pending list |

`make layout` writes the gain core's GDS to `build/gds/` (it is never committed), and `make plots` draws the
channel-loss and layout plots. `make flow` takes `kp_logic` through the stock OpenROAD flow into `build/flow/`. The
longer sweeps run outside CI and record their tables in `doc/sweeps/`: `make sweep-trim-unit`,
`sweep-slicer-offset`, `sweep-discharged-start`, `sweep-lane-corners`, `sweep-crossed-corners` and
`sweep-input-range`, which runs the whole lane at both ends of the optical input range at each corner's trained code. `make proportional-loop` runs the front end and the second release's recovered-clock slice at tt with the oscillator held at its code nearest 1 GHz, and records the proportional path's lock in `doc/sweeps/proportional_loop.csv` and `doc/img/proportional_loop_tt.png`. `make proportional-latency` times the proportional path from the edge sample through the phase detector to the oscillator's change at every corner and records it in `doc/sweeps/proportional_latency.csv`. `make frontend-schematic` runs the front-end rows on the schematic at every corner and
records them in `doc/results/frontend_schematic.csv`, beside the extracted figures of a whole run. `make model-case`
rewrites `tests/cases/model_typical.json`, the logic bench's typical-corner case, from the model bench at tt.

The project needs ngspice (45 is used here), Icarus Verilog (13 here; `.ci/run` installs Debian's where none is
found), Yosys with `read_slang`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Magic, Netgen and KLayout
(which `signoff` runs on the drawn block), Python 3.11
with the packages in `requirements.txt` (cocotb and gdstk among them), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off. While rows of the specification stay open, `make test` ends SIGNOFF OPEN, which lists
the open items of `signoff/pending` and passes CI. One bench can be run alone at one corner while designing, for
example `signoff sim signoff/kaipra.toml frontend_ac --corner slow_cold`.

## Results

The table gives every row with the run that made it. The clean-clone CI run of commit bb1a379 (CI section below, extracted gain core
with the other cells as schematics, model figures from its block simulations) gives every figure of this table within its stated tolerance (`doc/results/figure_moves.md`), and adds the lane's
start rows: the threshold starts 0.7 mV to 1.4 mV from `sig`'s mean at tt, slow and slow_cold and 3.1 mV at fast
(`lane_threshold_gap`, at most 2 mV, on `signoff/pending`), and the pulse-width distortion of `sig` against the
threshold is 0.063 UI to 0.088 UI (`lane_distortion`, at most 0.10 UI). The extracted, model and lane figures below
are from the clean-clone CI run of commit 701c0bc (`bash .ci/run` with an empty HOME, exit 0, SIGNOFF PASS for `kp_gain_core` and
SIGNOFF OPEN for the slice with 37 of its 48 specification items met and the 11 that failed, the clocking and CDR
rows, all on `signoff/pending`). The commits after it change only documents, plots, the front end's schematic table,
the discharged-start sweep's table, one comment in the layout script (the GDS differs only in its timestamps) and
the lock, which gained `lane_threshold_gap` and `lane_distortion`. Those two are not printed yet and stand on
`signoff/pending`. The clean-clone CI run of commit cc73974 gave the same worst figure in every row as that of
701c0bc, with 37 of 50 items met. The first release was signed off on commit 17dea74, where
`signoff run --release` ended SIGNOFF PASS for both configurations (`doc/datasheet.rst`, Release). Every front-end
figure, the model's block simulations and the lane simulate the extracted netlist of the drawn gain core; the second
post-amplifier, the offset loop, the pad clamp and the sampling half are schematics with junction areas and
estimated wire loads. The front end's figures on the schematic alone, for the design of the second release, are in
`doc/datasheet.rst` (Gain core layout). The opening and training figures are the model's, from block
simulations at the same corner. Corners are those
of `signoff/kaipra.limits.toml`: tt (1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C, high R and C), slow_cold (ss, 1.71 V,
-40 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C).

| row of the specification | limit | tt | slow | slow_cold | fast | source |
|---|---|---|---|---|---|---|
| gain core bandwidth, photodiode model to first post-amplifier output, top code, four slicers on sig (GHz) | ≥ 1.2 | 1.78 | 1.43 | 1.65 | 2.19 | extracted |
| transimpedance, photodiode to slicer input, top code (dBΩ) | ≥ 68 | 73.2 | 72.3 | 71.8 | 73.3 | extracted |
| -3 dB bandwidth, top code, four slicers on sig (GHz) | ≥ 1.2 | 1.76 | 1.40 | 1.63 | 2.16 | extracted |
| lowest-code power over top-code power | ≤ 0.30 at tt | 0.261 | | | | extracted |
| transimpedance change, top to lowest code (dB) | ≤ 2 at tt | 0.90 | | | | extracted |
| transimpedance spread over the eight codes (dB) | ≤ 2 at tt | 0.90 | | | | extracted |
| largest power step between codes, over top-code power | ≤ 0.20 at tt | 0.132 | | | | extracted |
| power rises at every code step | 1 at tt | 1 | | | | extracted |
| input-referred noise, 100 kHz to 1.5 GHz, top code (µA rms) | ≤ 2 | 0.37 | 0.40 | 0.31 | 0.40 | extracted |
| baseline wander after 32 identical bits, top code (% of swing) | ≤ 10 | 2.2 | 1.8 | 1.4 | 2.5 | extracted |
| photocurrent left after the offset loop settles, worse of codes 7 and 0 (% of 67 µA) | ≤ 10 | 1.3 | 1.3 | 1.7 | 1.2 | extracted |
| eye at -10 dBm OMA, 3 dB extinction (80 µA pp on 120 µA) (mV) | ≥ 100 | 333 | 278 | 265 | 346 | extracted |
| eye at -6 dBm OMA, 6 dB extinction (201 µA pp on 168 µA) (mV) | ≥ 100 | 685 | 547 | 474 | 751 | extracted |
| pulse-width distortion at the slicer input, worse input point (UI) | ≤ 0.10 | 0.010 | 0.025 | 0.089 | 0.010 | extracted |
| photocurrent left by the offset loop, worse input point (% of its pp photocurrent) | ≤ 10 | 1.5 | 1.5 | 1.7 | 1.4 | extracted |
| slicer offset, worst of 30 mismatch samples at codes 7 and 0 (mV) | ≤ 25 | 18.6 | | | | extracted core |
| largest phase-trim step, at bw_code 7 (ps) | ≤ 10 | 7.16 | 9.22 | 9.29 | 5.17 | schematic clock trim, 4 um unit |
| phase-trim range over trims 0 to 15, at bw_code 7 (ps) | ≥ 60 | 84.4 | 100.0 | 100.8 | 67.4 | schematic clock trim |
| phase trim monotonic, at bw_code 7 | 1 | 1 | 1 | 1 | 1 | schematic clock trim |
| clock-trim tracking error over the codes (ps) | ≤ 25 | 16.6 | 24.8 | 18.3 | 22.7 | model |
| trained bandwidth code | | 3 | 3 | 4 | 2 | model and RTL |
| horizontal opening at 1e-12 at the trained code (UI) | ≥ 0.40 (0.50 stretch) | 0.686 | 0.625 | 0.638 | 0.704 | model |
| clock-phase window, earlier / later, each 1e-12 edge at least 0.20 UI away (ps) | printed | 48.5 / 94.5 | 59.5 / 52.9 | 107.1 / 11.8 | 17.7 / 134.1 | model |
| optical sensitivity, lowest OMA with an opening at 1e-12 (dBm) | printed | -15.6 | -14.3 | -15.3 | -15.7 | model estimate |
| training time (UI) | ≤ 1,000,000 | 498,688 | 498,688 | 448,760 | 498,688 | model and RTL (START_SETTLE 8192, SETTLE 2048) |
| lane, top code with TOP_TRIMS: PRBS7 bits compared, errors | ≥ 127, 0 | 152, 0 | 152, 0 | 152, 0 | 152, 0 | extracted core |
| lane, trained code: bits compared, errors | ≥ 127, 0 | 152, 0 | 152, 0 | 152, 0 | 152, 0 | extracted core |
| model eye height against the transistor lane, top code (%) | ≤ 20 | 4.45 | 3.97 | 11.74 | 0.53 | model and extracted core |
| model eye height against the transistor lane, trained code (%) | ≤ 20 | 0.19 | 4.09 | 3.80 | 1.03 | model and extracted core |
| analog energy at the trained code (pJ/bit) | ≤ 24 stretch, tt | 5.07 | 4.46 | 3.99 | 5.60 | extracted core |
| ring oscillator at its lowest codes (GHz) | ≤ 0.90 | 0.631 | 0.508 | 0.487 | 0.814 | schematic, CI run of 75b03eb |
| ring oscillator at its highest codes (GHz) | ≥ 1.10 | 1.642 | 1.229 | 1.485 | 2.187 | schematic, CI run of 75b03eb |
| largest fine step at the coarse code holding 1 GHz (ppm) | ≤ 300 | 229 | 198 | 237 | 237 | schematic, CI run of 75b03eb |
| frequency rises at every coarse and fine step, coarse steps at most half the fine range | 1 | 1 | 1 | 1 | 1 | schematic, CI run of 75b03eb |
| proportional step, half of late to early near 1 GHz (ppm) | 1,000 to 4,000 | 2,100 | 1,715 | 2,281 | 2,207 | schematic, CI run of 75b03eb |
| data-to-edge clock spacing error at the slicers, trim 8, bw_code 7 and 0 (ps) | ≤ 20 | 5.2 | not measured at code 0 | not measured at code 0 | 4.5 | schematic, CI run of 75b03eb, on `signoff/pending` |
| logic bench: failed checks, cases, unknown outputs after reset | 0, ≥ 1, 0 | 0, 19, 0 | | | | Icarus, current RTL |
| routed logic: setup slack slow / fast, hold slack slow / fast (ns), route violations | ≥ 0, 0 | +0.073 / +1.941, +0.492 / +0.102, 0 | | | | OpenROAD flow (`flow` bench) |

The gain core is 213.8 µm by 88.9 µm (19,002 µm²). `signoff run signoff/kp_gain_core.toml` finds it clean in the
kit's KLayout deck and in Magic's full rules, LVS matches, and the capacitance-only extraction holds 1,736 fF of
wiring, 28.9 fF of it on `tia_out` and 44.3 fF on `out`. Its layout is `doc/img/kp_gain_core_layout.png`. The
extraction costs the slow corner most: the gain core's bandwidth there is 1.51 GHz on the schematic and 1.43 GHz
extracted (`signoff sim signoff/kp_gain_core.toml core_ac`, with and without `--schematic`).

Every bench that loads the front end carries the four slicers that clock recovery will put on `sig` and
`threshold` (`benches/slicer_load.spice`: the data pair and the edge pair, all held in reset), and with them the
chain keeps 17% over its bandwidth row at slow. The offset loop integrates the pad against the TIA's output across
the TIA's own feedback bank (`tia_out`, the gain core's eighth pin), so it nulls the net current into the TIA
whatever the post-amplifiers' compression does to `sig`; the slicers' threshold is a passive low-pass of `sig`
(about 1 µs). The photocurrent it leaves is at most 1.7% of 67 µA, and at most 1.74% of the swing at both ends of
the optical input range, at every corner, and the crossed-corner sweep finds the loop's rows met at all ten
crossings (`doc/datasheet.rst`, Crossed corners). The rows that keep least margin are the clock-trim tracking at
slow (24.8 ps against 25 ps) and the input range's pulse-width distortion at slow_cold (0.089 UI against 0.10 UI).
With every stage now at its own trip point, code 0's common mode is lower, and at slow_cold the slicer decides too
late at code 0, which has no opening there; training stops above it (`doc/failures.rst`, Lower common mode at
code 0). The transimpedance change over the codes at tt rose from 0.02 dB to 0.90 dB, within its 2 dB.

The opening is a model estimate at 1e-12 that assumes 3 ps rms of random jitter and the simulated output noise, with
the slicer's offset taken at the 25 mV that its row bounds. No row gives a measured bit error rate. Each lane run
compares 152 bits, and ngspice's devices are noiseless in a transient, so a clean run shows only that the
lane carries data with its noiseless eye at that corner and code.

Training stops at the first code on the way down at which any trim reads an error, and then adds the guard of two
codes. Of the energy, the sampling side (clock trims, slicers, latches and demultiplexers) takes 3.4 pJ/bit to
4.4 pJ/bit and the front end 0.6 pJ/bit to 1.2 pJ/bit.

The plots `lane_eye_tt.png` (transistor lane at the top code), `bathtub_tt.png` (model at the trained code) and
`training_trace_tt.png` (the RTL's codes during training on the model, with the 32.8 us wait before the first scan)
in `doc/img/` are drawn from the tt runs of that CI run. `channel_loss.png` is the optical path's model, and
`kp_gain_core_layout.png` is drawn from the GDS by `doc/plots/layout.py`.

CI must stay within 45 minutes and 200 CPU-minutes on a clean clone with 8 cores, with at most 16 GB of memory in
use. Two clean-clone runs were made of the code of this release step (`/usr/bin/time -v bash .ci/run` with an
empty HOME and `CI=true`, exit 0 in both). The run of commit 9a41b6d took 2,556 s and 219 CPU-minutes (13,075 s
user and 93 s system), with one `make proportional-loop` run at nice 19 beside it for its first 30 minutes. The
unit tests took 68 s (576 passed), `kp_gain_core` ended SIGNOFF PASS, the slice's specification rows took 1,690 s
(45 of 50, the 5 others on `signoff/pending`) and its four planted faults 787 s, all caught. The run of commit
279b582, which differs only in documents, had the machine to itself and took 3,156 s and 293 CPU-minutes
(17,451 s user and 114 s system), with the specification rows at 2,248 s. In it the same benches took 1.6 to 1.8
times the CPU of the first run (the model bench's block characterisation 527 CPU-s at fast against 303 CPU-s, the
lane's tt run 1,758 s against 1,282 s of wall time), so the machine ran slower, and neither run shows CI within 200 CPU-minutes.
The budget stands on `signoff/pending` as `ci_budget`. The `clocking` bench now takes 132 s to 139 s of wall time a
corner in the first run (two decks, the code sweep on the ring alone, every transient at a 5 ps step), against 183 CPU-s to
312 CPU-s for the single deck that carried the phase loads in every run (`doc/failures.rst`, Phase loads in every
code run). The run of 75b03eb took 2,180 s and 198 CPU-minutes with a `make proportional-loop` run beside it,
and the run of bb1a379 follows.
The clean-clone run of commit bb1a379 (`/usr/bin/time -v bash .ci/run` with an empty HOME, `CI=true` and
nothing else on the machine, exit 0) took 1,850 s and 151 CPU-minutes (8,973 s user and 101 s system). Used memory,
sampled every 5 s, peaked at 8.2 GB, and at most 8 ngspice runs were at work at once. The unit tests took 75 s
(476 passed), the slice's specification rows 1,264 s (38 of 50, the 12 others on `signoff/pending`) and its three
planted faults 498 s. Summed over their corners, the ngspice runs of the costliest benches took 3,742 s (`lane`,
about 16 minutes a corner), 1,914 s (`input_range`) and 924 s (`model`, whose block characterisation took
218 CPU-s to 258 CPU-s a corner). Every model and lane bench runs its ngspice runs one at a time, so signoff's
`-j` alone sets how many run at once. The run before this work, of cc73974, took 5,117 s and 505 CPU-minutes with
up to 16 ngspice runs on 8 cores. Every row's figure at every corner in both is in `doc/results/figure_moves.md`
(generated by `kaipra/figure_moves.py`). Each moved within its tolerance, and the lane gained
`lane_threshold_gap`, met at three corners and missed at fast, and `lane_distortion`, met at all four
(`doc/failures.rst`, The lane's start).
The decks `bank_resistance`, `slicer_decision` and `demux_clock_to_output` hold no row, so
`signoff run` does not run them; they are run with `signoff sim`, and their figures are in `doc/datasheet.rst`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf cell, the drawn block `kp_gain_core` with its generated device-only leaves, and the parents `kp_frontend`, `kp_slice` and the second release's `kp_slice_cdr` (ring oscillator, four slicers, phase detector and divider) |
| `layout/` | the gdstk script that draws `kp_gain_core` |
| `benches/` | plain ngspice decks, the optical path and the logic load |
| `kaipra/` | the model and lane benches (block characterisation, training, the lane), the logic bench runner, and their measurement code (PRBS7, bit rebuilding and alignment, eye height, energy) |
| `model/` | the optical path's transfer function, the peak-distortion model, the link model that injects its errors into the logic bench, and the CDR loop's discrete-time model (`cdr.py`) with its bit-exact integral path |
| `rtl/` | `kp_logic` in SystemVerilog, and its cocotb bench in `rtl/bench/` |
| `flow/` | the script, design configuration and constraints that take `kp_logic` through the stock OpenROAD flow |
| `sweeps/` | the recorded design sweeps and their configurations, run by the `sweep-*` make targets |
| `tables/` | gm/ID and inverter-delay tables swept from the kit (`make tables`) |
| `signoff/` | the sign-off configurations of the slice and of the drawn block, their locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots, and the sweeps' tables in `doc/sweeps/` |
| `tests/` | pytest tests; `tests/cases/` holds the stand-in circuits and tables that the tests use, `tests/faults/` the planted faults |

The datasheet is `doc/datasheet.rst`. `doc/design_review.rst` keeps the review of the plan and `doc/failures.rst`
every design failure met, with its cause and fix.

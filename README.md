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
`sweep-input-range`, which runs the whole lane at both ends of the optical input range at each corner's trained code. `make frontend-schematic` runs the front-end rows on the schematic at every corner and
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

The table gives every row with the run that made it. The extracted, model and lane figures are from the
clean-clone CI run of commit bcc51c0 (`bash .ci/run` with an empty HOME, exit 0, SIGNOFF PASS for `kp_gain_core` and
SIGNOFF OPEN for the slice with 36 of its 48 specification items met and every one that failed on
`signoff/pending`). The first release was signed off on commit 17dea74, where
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
| gain core bandwidth, photodiode model to first post-amplifier output, top code, four slicers on sig (GHz) | ≥ 1.2 | 1.80 | 1.45 | 1.67 | 2.21 | extracted |
| transimpedance, photodiode to slicer input, top code (dBΩ) | ≥ 68 | 73.2 | 72.4 | 71.9 | 73.2 | extracted |
| -3 dB bandwidth, top code, four slicers on sig (GHz) | ≥ 1.2 | 1.78 | 1.42 | 1.65 | 2.19 | extracted |
| lowest-code power over top-code power | ≤ 0.30 at tt | 0.269 | | | | extracted |
| transimpedance change, top to lowest code (dB) | ≤ 2 at tt | 0.02 | | | | extracted |
| transimpedance spread over the eight codes (dB) | ≤ 2 at tt | 0.04 | | | | extracted |
| largest power step between codes, over top-code power | ≤ 0.20 at tt | 0.130 | | | | extracted |
| power rises at every code step | 1 at tt | 1 | | | | extracted |
| input-referred noise, 100 kHz to 1.5 GHz, top code (µA rms) | ≤ 2 | 0.48 | 0.49 | 0.41 | 0.52 | extracted |
| baseline wander after 32 identical bits (% of swing) | ≤ 10 | 2.2 | 1.5 | 4.7 | 4.0 | extracted |
| photocurrent left after the offset loop settles, worse of codes 7 and 0 (% of 67 µA) | ≤ 10 | 4.3 | 3.9 | 5.0 | 6.1 | extracted |
| eye at -10 dBm OMA, 3 dB extinction (80 µA pp on 120 µA) (mV) | ≥ 100 | 332 | 279 | 260 | 341 | extracted |
| eye at -6 dBm OMA, 6 dB extinction (201 µA pp on 168 µA) (mV) | ≥ 100 | 674 | 544 | 465 | 689 | extracted |
| pulse-width distortion at the slicer input, worse input point (UI) | ≤ 0.10 | 0.014 | 0.048 | 0.099 | 0.034 | extracted |
| photocurrent left by the offset loop, worse input point (% of its pp photocurrent) | ≤ 10 | 2.8 | 5.5 | **10.9, unmet** | 3.4 | extracted; on `signoff/pending` |
| slicer offset, worst of 30 mismatch samples at codes 7 and 0 (mV) | ≤ 25 | 14.4 | | | | extracted core |
| largest phase-trim step (ps) | ≤ 10 | 7.16 | 9.22 | 9.29 | 5.17 | schematic clock trim, 4 um unit |
| phase-trim range, code 0 to 15 (ps) | ≥ 60 | 84.4 | 100.0 | 100.8 | 67.4 | schematic clock trim |
| phase trim monotonic | 1 | 1 | 1 | 1 | 1 | schematic clock trim |
| clock-trim tracking error over the codes (ps) | ≤ 25 | 16.8 | 22.5 | 18.7 | 24.5 | model |
| trained bandwidth code | | 3 | 3 | 4 | 3 | model and RTL |
| horizontal opening at 1e-12 at the trained code (UI) | ≥ 0.40 (0.50 stretch) | 0.690 | 0.636 | 0.644 | 0.693 | model |
| clock-phase window, earlier / later, each 1e-12 edge at least 0.20 UI away (ps) | printed | 51.6 / 93.3 | 65.6 / 52.2 | 111.6 / 10.4 | 24.9 / 121.7 | model |
| optical sensitivity, lowest OMA with an opening at 1e-12 (dBm) | printed | -15.2 | -14.0 | -15.0 | -15.4 | model estimate |
| training time (UI) | ≤ 1,000,000 | 498,688 | 498,688 | 448,760 | 498,688 | model and RTL (START_SETTLE 8192, SETTLE 2048) |
| lane, top code with TOP_TRIMS: PRBS7 bits compared, errors | ≥ 127, 0 | 152, 0 | 152, 0 | 152, 0 | 152, 0 | extracted core |
| lane, trained code: bits compared, errors | ≥ 127, 0 | 152, 0 | 152, 0 | 152, 0 | 152, 0 | extracted core |
| model eye height against the transistor lane, top code (%) | ≤ 20 | 4.52 | 5.50 | 19.74 | 0.40 | model and extracted core |
| model eye height against the transistor lane, trained code (%) | ≤ 20 | 4.53 | 1.89 | 17.97 | 3.16 | model and extracted core |
| analog energy at the trained code (pJ/bit) | ≤ 24 stretch, tt | 5.14 | 4.50 | 4.02 | 5.80 | extracted core |
| logic bench: failed checks, cases, unknown outputs after reset | 0, ≥ 1, 0 | 0, 19, 0 | | | | Icarus, current RTL |
| routed logic: setup slack slow / fast, hold slack slow / fast (ns), route violations | ≥ 0, 0 | +0.073 / +1.941, +0.492 / +0.102, 0 | | | | OpenROAD flow (`flow` bench) |

The gain core is 213.8 µm by 88.9 µm (19,002 µm²). `signoff run signoff/kp_gain_core.toml` finds it clean in the
kit's KLayout deck and in Magic's full rules, LVS matches, and the capacitance-only extraction holds 1,736 fF of
wiring, 28.9 fF of it on `tia_out` and 44.3 fF on `out`. Its layout is `doc/img/kp_gain_core_layout.png`. The
extraction costs the slow corner most: the gain core's bandwidth there is 1.53 GHz on the schematic and 1.45 GHz
extracted (`signoff sim signoff/kp_gain_core.toml core_ac`, with and without `--schematic`).

Every bench that loads the front end carries the four slicers that clock recovery will put on `sig` and
`threshold` (`benches/slicer_load.spice`: the data pair and the edge pair, all held in reset), and with them the
chain keeps 18% over its bandwidth row at slow. The rows that keep least margin are the model's agreement with the
lane at slow_cold (19.74% against 20%, the chain's compression at the higher gain, which the model's linear
superposition leaves out), the clock-trim tracking at fast (24.5 ps against 25 ps) and the input range's pulse-width
distortion at slow_cold (0.099 UI against 0.10 UI). The offset loop's residual at the overload point misses its row
at slow_cold and stays on `signoff/pending` (`doc/failures.rst`, Offset loop).

The opening is a model estimate at 1e-12 that assumes 3 ps rms of random jitter and the simulated output noise, with
the slicer's offset taken at the 25 mV that its row bounds. No row gives a measured bit error rate. Each lane run
compares 152 bits, and ngspice's devices are noiseless in a transient, so a clean run shows only that the
lane carries data with its noiseless eye at that corner and code.

Training stops at the first code on the way down at which any trim reads an error, and then adds the guard of two
codes. Of the energy, the sampling side (clock trims, slicers, latches and demultiplexers) takes 3.4 pJ/bit to
4.2 pJ/bit and the front end 0.7 pJ/bit to 1.6 pJ/bit.

The plots `lane_eye_tt.png` (transistor lane at the top code), `bathtub_tt.png` (model at the trained code) and
`training_trace_tt.png` (the RTL's codes during training on the model, with the 32.8 us wait before the first scan)
in `doc/img/` are drawn from the tt runs of that CI run. `channel_loss.png` is the optical path's model, and
`kp_gain_core_layout.png` is drawn from the GDS by `doc/plots/layout.py`.

The clean-clone CI run of 2b8e34e, whose design is that of bcc51c0, took 5,682 s (95 minutes), past the 80
minutes that CI must stay within: the unit tests (101 s), the drawn block, the slice's specification rows (4,265 s,
36 of 48, the 12 others on `signoff/pending`) and its three planted faults (1,294 s). One other ngspice run shared
the machine for most of that time. The figures above are from the earlier run of bcc51c0, which shared the
machine with sweeps and took 6,755 s; the rows of both runs read the same design. The clean-clone run of 4f69aa2,
before the second release's front end and the `input_range` bench, took 3,799 s with nothing else on the machine.
The decks `bank_resistance`, `slicer_decision` and `demux_clock_to_output` hold no row, so
`signoff run` does not run them; they are run with `signoff sim`, and their figures are in `doc/datasheet.rst`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf cell, the drawn block `kp_gain_core` with its generated device-only leaves, and the parents `kp_frontend` and `kp_slice` |
| `layout/` | the gdstk script that draws `kp_gain_core` |
| `benches/` | plain ngspice decks, the optical path and the logic load |
| `kaipra/` | the model and lane benches (block characterisation, training, the lane), the logic bench runner, and their measurement code (PRBS7, bit rebuilding and alignment, eye height, energy) |
| `model/` | the optical path's transfer function, the peak-distortion model and the link model that injects its errors into the logic bench |
| `rtl/` | `kp_logic` in SystemVerilog, and its cocotb bench in `rtl/bench/` |
| `flow/` | the script, design configuration and constraints that take `kp_logic` through the stock OpenROAD flow |
| `sweeps/` | the recorded design sweeps and their configurations, run by the `sweep-*` make targets |
| `tables/` | gm/ID and inverter-delay tables swept from the kit (`make tables`) |
| `signoff/` | the sign-off configurations of the slice and of the drawn block, their locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots, and the sweeps' tables in `doc/sweeps/` |
| `tests/` | pytest tests; `tests/cases/` holds the stand-in circuits and tables that the tests use, `tests/faults/` the planted faults |

The datasheet is `doc/datasheet.rst`. `doc/design_review.rst` keeps the review of the plan and `doc/failures.rst`
every design failure met, with its cause and fix.

# KAIPRA receive slice

KAIPRA is the 2 Gb/s NRZ receive slice of an active optical cable, IP for SKY130 at 1.8 V ±5% from -40 to 105 °C.
Photodiode current goes in, and eight bits every 4 ns come out of two half-rate banks, which the logic will turn
into a 32-bit word at 62.5 MHz. The front end is a variable-bandwidth, power-scalable inverter chain: a TIA and
two Cherry-Hooper post-amplifiers, each on a PMOS current array and a switched res_high_po feedback bank, all set
by one 3-bit bandwidth code. After it come two StrongARM slicers on phase-trimmed 1 GHz clocks, NAND
latches and transistor 1:4 demultiplexers.

This release is the first transistor cut of the whole data path, carrying PRBS7 from the photodiode model to the
demultiplexer outputs. Every cell is a hand-written SPICE subcircuit of SKY130 devices, simulated as a schematic
with junction areas and estimated wire loads. The logic, the peak-distortion model, training and the layout are
not built yet. `signoff/pending` lists every open row and part.

```
 photodiode model         front end, one bw_code for every stage                    sampling, half-rate
 VCSEL+fibre+PD ──pad──┬─ kp_tia ── kp_postamp ── kp_postamp ──┬── sig ───── kp_slicer ─ kp_sr_latch ─ kp_demux4 ── data_even[3:0]
 80 uA pp on 67 uA     │  (array+bank) (array+bank) (array+bank)│  threshold ─ kp_slicer ─ kp_sr_latch ─ kp_demux4 ── data_odd[3:0]
 100 fF + kp_input_esd └──────────── kp_offset_loop ◄─────────┘                ▲ clk0      ▲ clk180     250 MHz phases
                                                1 GHz bench clocks ─ kp_clock_trim x2 (4-bit trim, bw_code tracking)
```

## Using it

Two commands do everything on a fresh machine with the tools below; each installs the Python packages it needs.

| command | what it does |
|---|---|
| `make lane` | the main job: the whole transistor lane at the typical corner, printing bits and errors, and writing `doc/img/lane_eye_tt.png` |
| `make test` | what CI runs: the unit tests, then `signoff run signoff/kaipra.toml`, then the pending list |

The project needs ngspice (45 is used here), Python 3.11 with the packages in `requirements.txt`, the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off. While rows of the specification stay open, `make test` ends SIGNOFF OPEN, which lists
the open items of `signoff/pending` and passes CI. One bench can be run alone at one corner while designing, for
example `signoff sim signoff/kaipra.toml frontend_ac --corner slow_cold`.

## Results

All figures below are from schematic simulation in ngspice (transistors with junction areas and estimated wire
loads, no layout), at the corners of `signoff/kaipra.limits.toml`: tt (1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C,
high R and C), slow_cold (ss, 1.71 V, -40 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C). They come
from one run of `make test` (`signoff run signoff/kaipra.toml`) on a clean clone, with the cells, benches and
configuration of this release. The run leaves its tables in `build/signoff/kaipra/spec/table.md` and `values.csv`. The lane runs at bw_code 7 with both trims at 8, because
training does not exist yet.

| row of the specification | limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| transimpedance, photodiode to slicer input, top code (dBΩ) | ≥ 68 | 74.2 | 73.2 | 73.0 | 74.7 |
| -3 dB bandwidth, top code (GHz) | ≥ 1.2 | 2.49 | 2.00 | 2.38 | 3.03 |
| lowest-code power over top-code power | ≤ 0.30 at tt | 0.230 | | | |
| transimpedance change, top to lowest code (dB) | ≤ 2 at tt | 0.78 | | | |
| input-referred noise, 100 kHz to 1.5 GHz, top code (µA rms) | ≤ 2 | 0.37 | 0.38 | 0.32 | 0.40 |
| baseline wander after 32 identical bits (% of swing) | ≤ 10 | 0.23 | 0.09 | 0.37 | 1.23 |
| average photocurrent left after the offset loop settles (% of 67 µA) | ≤ 10 | 2.2 | 5.2 | 8.2 | 7.3 |
| slicer offset, worst of 30 mismatch samples (mV) | ≤ 25 | 19.75 | | | |
| largest phase-trim step (ps) | ≤ 10 | 6.8 | 8.8 | 9.4 | 4.9 |
| phase-trim range, code 0 to 15 (ps) | ≥ 60 | 81.1 | 95.7 | 102.2 | 64.8 |
| phase trim monotonic | 1 | 1 | 1 | 1 | 1 |
| lane: PRBS7 bits compared, errors (bw_code 7, trims 8) | ≥ 127, 0 | 152, 0 | 152, 0 | 152, 0 | 152, 0 |

The lane also prints the inner eye at the slicer input over the PRBS bits: 387 mV at tt, 347 mV at slow, 342 mV at
slow_cold and 395 mV at fast, with its best phase within 120 ps of trim code 8's sampling instant
(`doc/img/lane_eye_tt.png` is the tt eye of the same run). The rows on horizontal opening, training time, the
trained-code lane, model agreement, energy, the logic bench and the logic's timing have no bench yet and stand in
`signoff/pending`. The stretch rows are not measured yet.

No row gives a bit error rate. The lane compares about 150 bits per corner, and ngspice's devices are noiseless in
a transient, so a clean run shows only that the lane carries data with its noiseless eye at that corner.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf cell, and the parents `kp_frontend` and `kp_slice` |
| `benches/` | plain ngspice decks, the optical path and the logic load |
| `kaipra/` | the lane bench and its measurement code (PRBS7, bit rebuilding and alignment, eye height) |
| `model/` | the optical path's transfer function |
| `tables/` | gm/ID and inverter-delay tables swept from the kit (`make tables`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | pytest tests; `tests/cases/` holds the stand-in circuits that the tests write |

The datasheet is `doc/datasheet.rst`. `doc/design_review.rst` keeps the review of the plan and `doc/failures.rst`
every design failure met, with its cause and fix.

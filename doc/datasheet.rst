KAIPRA receive slice datasheet
==============================

KAIPRA is the 2 Gb/s NRZ receive slice of an active optical cable, for SKY130 at 1.8 V (1.71 V to 1.89 V) from
-40 °C to 105 °C. Photodiode current enters one pad. An inverter front end amplifies it to a single-ended voltage
at the slicer input, and two half-rate slicers with their latches and 1:4 demultiplexers hand eight bits every
4 ns to the logic, which forms a 32-bit word at 62.5 MHz. The logic also trains the slice: it scans each bank's
phase trim and keeps the lowest-power bandwidth code whose scan stays clean, plus a guard. The scan only vetoes
codes. In this release the sampling phase is that of the bench clocks, and the clock must hold the phase window
given under Clock-phase window. The TIA and the first post-amplifier
with their arrays and banks are drawn as one block, ``kp_gain_core``, and every front-end figure here is simulated
on its extracted netlist unless it says otherwise. The other analog blocks are schematics in this release. The
logic goes through the kit's stock OpenROAD flow on sky130hd, and ``signoff/pending`` lists what is still open.

Rows at every corner
--------------------

From the clean-clone CI run of commit 701c0bc (``bash .ci/run`` with an empty HOME, exit 0 in 4,762 s, with two
sweeps beside it at nice 19).
``kp_gain_core`` ended SIGNOFF PASS, and the slice ended SIGNOFF OPEN with 37 of its 48 specification items
passed. The eleven that fail are all on ``signoff/pending``: the clocking and CDR rows, whose benches are not built
yet. Extracted-core rows simulate the drawn
gain core's extracted netlist with the other cells as schematics; the schematic figures of the front end are in
the tables below. Rows held at one corner give the figure in the tt column, and the flow's slacks are at its own
slow and fast Liberty corners. The lane's 152 bits are a noiseless transient and prove no error rate; the opening
is the model's estimate at 1e-12 with 3 ps rms of random jitter.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - slow_cold
     - fast
     - source
   * - transimpedance, photodiode to slicer input, top code (dBohm)
     - at least 68
     - 73.2
     - 72.3
     - 71.8
     - 73.3
     - extracted core
   * - -3 dB bandwidth, top code, four slicers on sig (GHz)
     - at least 1.2
     - 1.76
     - 1.40
     - 1.63
     - 2.16
     - extracted core
   * - gain core bandwidth, photodiode to first post-amplifier output (GHz)
     - at least 1.2
     - 1.78
     - 1.43
     - 1.65
     - 2.19
     - extracted core
   * - input-referred noise, 100 kHz to 1.5 GHz (uA rms)
     - at most 2
     - 0.37
     - 0.40
     - 0.31
     - 0.40
     - extracted core
   * - lowest-code power over top-code power
     - at most 0.30 at tt
     - 0.261
     - 
     - 
     - 
     - extracted core
   * - transimpedance change, top to lowest code (dB)
     - at most 2 at tt
     - 0.90
     - 
     - 
     - 
     - extracted core
   * - transimpedance spread over the eight codes (dB)
     - at most 2 at tt
     - 0.90
     - 
     - 
     - 
     - extracted core
   * - largest power step between codes, over top-code power
     - at most 0.20 at tt
     - 0.132
     - 
     - 
     - 
     - extracted core
   * - baseline wander after 32 identical bits, top code (% of swing)
     - at most 10
     - 2.2
     - 1.8
     - 1.4
     - 2.5
     - extracted core
   * - photocurrent left after the offset loop, worse of codes 7 and 0 (%)
     - at most 10
     - 1.3
     - 1.3
     - 1.7
     - 1.2
     - extracted core
   * - eye height at 3 dB extinction, 80 uA pp on 120 uA (mV)
     - at least 100
     - 333
     - 278
     - 265
     - 346
     - extracted core
   * - eye height at -6 dBm OMA, 201 uA pp on 168 uA (mV)
     - at least 100
     - 685
     - 547
     - 474
     - 751
     - extracted core
   * - pulse-width distortion, worse input point (UI)
     - at most 0.10
     - 0.010
     - 0.025
     - 0.089
     - 0.010
     - extracted core
   * - photocurrent left at the input points, worse point (% of its pp)
     - at most 10 (unmet at slow_cold, pending)
     - 1.5
     - 1.5
     - 1.7
     - 1.4
     - extracted core
   * - slicer offset, worst of 30 mismatch samples (mV)
     - at most 25
     - 18.6
     - 
     - 
     - 
     - extracted core
   * - largest phase-trim step, at bw_code 7 (ps)
     - at most 10
     - 7.16
     - 9.22
     - 9.29
     - 5.17
     - schematic
   * - phase-trim range over trims 0 to 15, at bw_code 7 (ps)
     - at least 60
     - 84.4
     - 100.0
     - 100.8
     - 67.4
     - schematic
   * - clock-trim tracking error over the codes (ps)
     - at most 25
     - 16.6
     - 24.8
     - 18.3
     - 22.7
     - model
   * - horizontal opening at 1e-12, trained code (UI)
     - at least 0.40
     - 0.686
     - 0.625
     - 0.638
     - 0.704
     - model
   * - training time (UI)
     - at most 1,000,000
     - 498,688
     - 498,688
     - 448,760
     - 498,688
     - model and RTL
   * - lane, top code: PRBS7 bits, errors
     - at least 127, 0
     - 152, 0
     - 152, 0
     - 152, 0
     - 152, 0
     - extracted core
   * - lane, trained code: PRBS7 bits, errors
     - at least 127, 0
     - 152, 0
     - 152, 0
     - 152, 0
     - 152, 0
     - extracted core
   * - model eye height against the lane, top code (%)
     - at most 20
     - 4.45
     - 3.97
     - 11.74
     - 0.53
     - model and extracted core
   * - model eye height against the lane, trained code (%)
     - at most 20
     - 0.19
     - 4.09
     - 3.80
     - 1.03
     - model and extracted core
   * - energy at the trained code (pJ/bit)
     - at most 24 at tt (stretch)
     - 5.07
     - 4.46
     - 3.99
     - 5.60
     - extracted core
   * - logic bench: failed checks, cases, unknown outputs
     - 0, at least 1, 0
     - 0, 19, 0
     - 
     - 
     - 
     - Icarus
   * - routed logic: setup slack slow / fast (ns)
     - at least 0
     - +0.073 / +1.941
     - 
     - 
     - 
     - OpenROAD flow
   * - routed logic: hold slack slow / fast (ns)
     - at least 0
     - +0.491 / +0.102
     - 
     - 
     - 
     - OpenROAD flow
   * - routed logic: route violations
     - 0
     - 0
     - 
     - 
     - 
     - OpenROAD flow

Front end
---------

The front end is a variable-bandwidth, power-scalable inverter chain after the thesis "A Variable Bandwidth,
Power-Scalable Optical Receiver Front-End" (P. P. Dash, Concordia University, 2013), sections 3.5 (TIA design),
3.7 (post-amplifier design), 3.8 (offset compensation) and 3.9 (PMOS array and resistive bank). A self-biased lvt inverter TIA drives two
inverter Cherry-Hooper post-amplifiers. Each of the three gain stages runs from its own virtual supply, fed by a
``kp_current_array`` and has its own ``kp_feedback_bank``. One 3-bit code, ``bw_code``, drives every array and
every bank, and code 7 is the top code (widest bandwidth, most power).

The array is reference-biased. A res_high_po resistor sets about 21 uA in a diode-connected lvt PMOS, and the legs
mirror it: an always-on leg of three weights and legs of two, four and eight weights switched between the bias and
vdd by the code bits. Each weight is 1.2 um of lvt PMOS for every unit inverter of the stage, so the TIA (nine
units), the first post-amplifier (nine) and the second post-amplifier (nine) run
every unit at the same current and trip at the same point at every code. The power then rises by one weight a
code step, from 3/17 of the top-code current at code 0.

The bank holds each stage's gain as the current changes. It decodes ``bw_code`` to a thermometer, so that leg k of
seven res_high_po legs is switched in at codes k and above, in parallel with an always-in base leg. Every code
therefore has its own resistance. The post-amplifier banks follow 1/gm of their transconductor (about 2.7 kOhm at
code 0 to 1.3 kOhm at code 7), while the TIA's bank rises only as much as its A/(1+A) falls, about 10%. Legs 1 and
2 carry a small MIM across their resistor to hold the peaking down at the upper codes. The switches are lvt
transmission gates with their bodies tied to their sources, each at most 10% of its leg over the signal swing at
every corner (``bank_resistance``).

Every inverter of the chain is a whole number of copies of one unit inverter
(lvt NMOS 1.35 um at L 0.15 um, lvt PMOS 6.075 um at L 0.35 um): nine in the TIA, two in each post-amplifier's
transconductor and seven in its output inverter. The second release took the TIA from seven units and the
post-amplifiers from one and five, for the bandwidth that the two edge slicers on ``sig`` cost and about 1.8 dB
more transimpedance. Inverters with other finger widths trip several millivolts apart,
and the post-amplifiers would multiply that into an offset that the offset loop then removes as if it were light.

The chain inverts once: more light lowers the slicer input. ``kp_offset_loop`` senses the TIA's own feedback
bank. The only DC path from the pad to the TIA output (``tia_out``, the gain core's eighth pin) is that bank, so
the difference of their averages is the net DC current into the TIA times the bank, whatever the post-amplifiers'
compression does to ``sig``. Equal res_xhigh_po and MIM low-passes (about 200 kOhm and two 4 x 4 um units each)
take the pad and ``tia_out`` to a PMOS pair on a 0.15 uA tail (L = 4 um), whose NMOS mirror (L = 8 um)
integrates the difference on 20 MIM units at ``drive``, the gate of the sink. The sink, twelve 1 um lvt NMOS
fingers, takes the average photocurrent (40 uA to 168 uA) from the TIA input. The integrator's DC gain of about 80
(a scratch study, plain ngspice on the extracted core) leaves 1.7 mV to 3.0 mV across the bank, about 1 uA to
1.5 uA of the light (``bank_drop_*_mv`` of ``input_range`` in the CI run of 701c0bc, extracted core). The sign of the error is Ohm's law
across the bank, so the loop has one operating point at every code and corner and needs no start-up guard.
Its closed-loop time constant is 225 ns to 248 ns at tt, 134 ns (fast, code 0) to 319 ns (slow_cold, code 7),
from scratch runs of the schematic front end with a 5 uA step on 67 uA that CI does not repeat
(``doc/failures.rst``, Offset loop).

The slicers' ``threshold`` is a passive low-pass of ``sig`` outside the loop: a res_xhigh_po resistor (295 kOhm
at tt, 339 kOhm at slow_cold) and 100 MIM units (3.44 pF at tt, 4.02 pF at slow_cold), values from a scratch
ngspice run of the kit's devices at those corners, about 1.0 us at tt and 1.4 us at slow_cold, so
each slicer compares the signal with its own average. Training waits SETTLE (2048 cycles of the 250 MHz logic
clock, 8.19 us) after each code step, which leaves under 0.1 mV of the largest step of sig's average between
codes (32 mV, code 1 to 0, at tt, ``code_span`` in the CI run of 701c0bc, extracted core). The price, by hand
calculation, is about 0.8% of the swing of slicer-input wander after 32 equal bits.

Bank switches, from scratch ``signoff sim`` runs of ``bank_resistance`` while the second release's banks were
designed (schematic): the largest share of any switch in its leg, from 0.70 V less the swing to 0.85 V plus the
swing, is 3.7% at tt, 6.5% at slow, 9.3% at slow_cold and 2.1% at fast.

The slicer decides 10 mV at code 0's common mode in 360 ps at tt (0.697 V), from ``signoff sim`` of
``slicer_decision`` on commit df9e24d (extracted gain core, other cells schematic). At slow_cold code 0's common
mode is 0.752 V, and there the slicer decides only after the clock's high phase (558 ps), so code 0 is not usable
at slow_cold and training never reaches it there (see ``doc/failures.rst``, Lower common mode at code 0). At code 0
at slow_cold the baseline wander after 32 identical bits also exceeds 10% of the swing, and the phase trim is not
monotonic, with a step over 10 ps. With the replica loop the slicer decided in 307 ps at tt (0.720 V) and 411 ps
at slow_cold (0.776 V).

Gain core layout
----------------

``kp_gain_core`` holds the TIA and the first post-amplifier with their two current arrays and two feedback banks
(ports ``in``, ``out``, ``code0`` to ``code2``, ``vdd``, ``vss`` and ``tia_out``, which the offset loop senses). ``layout/kp_gain_core.py`` draws it with gdstk
into ``build/gds/kp_gain_core.gds`` (``make layout``), 213.8 um by 88.9 um (19,002 um2). The TIA lies left of the
centre line and the post-amplifier right of it, mirrored, so ``tia_out`` crosses the middle in a few microns. Its pin is a met2 label on that wire in the 4 um gap between the halves, with
nothing drawn within 2.36 um of it on any layer up to the block's top edge, so a parent can come down the gap on met3 or met4 and drop a via
stack onto it. Each
bank sits under its stage: the switch pairs with their decoder around a channel of met2 tracks, and the leg
resistors stacked above them with their near heads over the switches, so every leg drops straight onto its switch.
The NMOS switches sit in a p-well isolated by deep n-well, with their bodies at the stage side of the bank, and the
PMOS switches in an n-well of their own at the same node. Each array's legs lie above its stage in two rows under
its two 30 x 30 um decoupling MIMs, with the 10 x 10 um bias MIM beside them. Supplies and codes run on met3 at both
outer edges, and every port is labelled on metal in the top cell.

.. image:: img/kp_gain_core_layout.png

The schematic of the block instantiates device-only copies of its leaves (``cells/kp_gain_core_leaves.spice``,
written by ``cells/make_device_only.py``), because LVS cannot match the shared leaves' ideal wire estimates. The
second post-amplifier keeps the shared leaves with their estimates. ``signoff run signoff/kp_gain_core.toml`` finds
the block clean in the kit's KLayout deck and in Magic's full rules, matches it in LVS and extracts its capacitance:
1,736 fF of wiring, of which the signal nets carry 8.5 fF (``in``), 28.9 fF (``tia_out``), 9.2 fF (``mid1``) and
44.3 fF (``out``). Its own row is the bandwidth from the photodiode model to ``out``, loaded by the second
post-amplifier and the four slicers on ``sig`` (``core_ac``, at least 1.2 GHz). The script reads the stages' unit
counts, the arrays' legs and the banks' sizes and MIM legs from the schematic, and stops on a device that it does
not draw.

The front-end figures on both netlists follow, with four slicers on ``sig``. Schematic figures are from ``make
frontend-schematic`` (``doc/results/frontend_schematic.csv``, rerun on the loop that senses across the TIA's bank)
and, for the gain core's own row, ``signoff sim signoff/kp_gain_core.toml core_ac --schematic`` on
the same cells; extracted figures are from the CI run that the README's results come from (commit 701c0bc).

.. list-table::
   :header-rows: 1

   * - figure, top code
     - tt
     - slow
     - slow_cold
     - fast
   * - gain core bandwidth (GHz), schematic / extracted
     - 1.90 / 1.78
     - 1.51 / 1.43
     - 1.78 / 1.65
     - 2.33 / 2.19
   * - chain transimpedance (dBohm)
     - 73.2 / 73.2
     - 72.3 / 72.3
     - 71.7 / 71.8
     - 73.3 / 73.3
   * - chain bandwidth (GHz)
     - 1.86 / 1.76
     - 1.47 / 1.40
     - 1.74 / 1.63
     - 2.27 / 2.16
   * - chain peaking (dB)
     - 1.45 / 1.81
     - 1.34 / 1.68
     - 1.60 / 1.99
     - 1.23 / 1.58
   * - input-referred noise (uA rms)
     - 0.37 / 0.37
     - 0.39 / 0.40
     - 0.31 / 0.31
     - 0.40 / 0.40
   * - baseline wander (%)
     - 2.1 / 2.2
     - 1.9 / 1.8
     - 1.3 / 1.4
     - 2.5 / 2.5
   * - offset removal, worse of codes 7 and 0 (%)
     - 1.3 / 1.3
     - 1.3 / 1.3
     - 1.7 / 1.7
     - 1.2 / 1.2

The extraction costs the most bandwidth at slow, where the gain core gives 1.51 GHz on the schematic and 1.43 GHz
extracted. The bank switches' gates are driven by minimum inverters and do not sit at AC ground near 1.2 GHz, so a
leg's coupling to its switch gate costs more than the same capacitance to ground, and the layout shields the
switch-gate tracks with vdd on met1 and met3.

Code table
----------

All eight codes at tt, from ``code_span`` in the CI run that the README's results come from (extracted gain core,
four slicers on ``sig``). The front end alone is counted in the power, at 67 uA of average photocurrent.

.. list-table::
   :header-rows: 1

   * - bw_code
     - power (mW)
     - transimpedance (dBohm)
     - bandwidth (GHz)
     - peaking (dB)
     - slicer-input common mode (V)
   * - 0
     - 0.930
     - 72.30
     - 0.54
     - -0.00
     - 0.697
   * - 1
     - 1.399
     - 72.70
     - 0.90
     - 0.01
     - 0.729
   * - 2
     - 1.835
     - 72.90
     - 1.15
     - 0.04
     - 0.753
   * - 3
     - 2.242
     - 73.00
     - 1.36
     - 0.13
     - 0.773
   * - 4
     - 2.618
     - 73.08
     - 1.50
     - 0.53
     - 0.789
   * - 5
     - 2.965
     - 73.13
     - 1.61
     - 1.03
     - 0.804
   * - 6
     - 3.281
     - 73.16
     - 1.69
     - 1.42
     - 0.816
   * - 7
     - 3.566
     - 73.20
     - 1.76
     - 1.81
     - 0.828

The code rows are held at tt, and the crossed corners below give the code table away from it. The top-code power
is 3.57 mW at tt, 2.57 mW at slow, 1.60 mW at slow_cold and 4.98 mW at fast (``frontend_ac``).

The model's horizontal opening at 1e-12 at each code, from the model bench of the same run (model on block
simulations with the extracted gain core):

.. list-table::
   :header-rows: 1

   * - corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0
     - 0.63
     - 0.67
     - 0.69
     - 0.70
     - 0.71
     - 0.72
     - 0.73
   * - slow
     - 0
     - 0.38
     - 0.60
     - 0.62
     - 0.64
     - 0.64
     - 0.64
     - 0.64
   * - slow_cold
     - 0
     - 0.27
     - 0.59
     - 0.63
     - 0.64
     - 0.64
     - 0.64
     - 0.65
   * - fast
     - 0.52
     - 0.68
     - 0.70
     - 0.72
     - 0.73
     - 0.74
     - 0.75
     - 0.75

A code can read clean over all 16 trims with less than 0.40 UI at 1e-12, so the GUARD default of 2 keeps two codes
above the lowest code that scans clean. In this run every corner trains to a code with at least 0.62 UI.

Trained codes
-------------

From the model and lane benches of the clean-clone CI run of commit 701c0bc (``bash .ci/run``), with the second
release's front end and the offset loop that senses across the TIA's bank, four slicers on ``sig`` in the block decks, and the bench clock phase at 580 ps. The trims are
the same for both banks, because both see the same pulse and the same trim cell half a clock apart. Margins are from
the trained phase to the left and right 1e-12 edges (model). Training time is the model bench's, with START_SETTLE
at 8192 cycles and SETTLE at 2048. Energy is the lane's supply energy per bit at the trained code over the PRBS bits
(extracted gain core, other cells schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - TOP_TRIMS
     - trained code, trims
     - opening (UI)
     - margins (ps)
     - training (UI)
     - energy, front end + sampling (pJ/bit)
   * - tt
     - 8, 8
     - 3, 8 and 8
     - 0.686
     - 149, 195
     - 498,688
     - 1.12 + 3.95 = 5.07
   * - slow
     - 8, 8
     - 3, 8 and 8
     - 0.625
     - 160, 153
     - 498,688
     - 0.86 + 3.60 = 4.46
   * - slow_cold
     - 8, 8
     - 4, 8 and 8
     - 0.638
     - 207, 112
     - 448,760
     - 0.64 + 3.35 = 3.99
   * - fast
     - 8, 8
     - 2, 8 and 8
     - 0.704
     - 118, 234
     - 498,688
     - 1.24 + 4.36 = 5.60

The lane at the trained code (extracted gain core, other cells schematic) compared 152 PRBS7 bits with no error at
every corner, with an inner eye of 276 mV (tt), 207 mV (slow), 224 mV (slow_cold) and 273 mV (fast) at the slicer
input. These are noiseless transients of 152 bits and show only that the eye is open at that corner and code; the
1e-12 figures above are model estimates.

The earlier CI run of commit bbbb2f6, with three binary tracking loads and the phase at 650 ps, trained slow_cold to
code 6: its loads were 85 ps (fast) to 187 ps (slow) off the front end's eye-centre shift, so the eye left the trim
window at a middle code before its opening ran out. With the seven loads the tracking error is at most 22.3 ps at
every code and corner (``trim_tracking``), and the descent stops where the eye closes.

Plots
-----

The plots come from the tt runs of the CI run that the README names, drawn by the scripts in ``doc/plots/``.

.. image:: img/channel_loss.png

The optical path's model, 3 dB down at 1 GHz.

.. image:: img/lane_eye_tt.png

The transistor lane's eye at the slicer input, top code with TOP_TRIMS (extracted gain core).

.. image:: img/bathtub_tt.png

The model's bit error rate against sampling phase at the trained code, with the trained phases marked.

.. image:: img/training_trace_tt.png

The codes that the RTL drives while it trains on the model.

Sampling
--------

Each bank has a ``kp_clock_trim`` buffer, a ``kp_slicer``, a NAND ``kp_sr_latch`` and a ``kp_demux4``. The clock trim
drives a res_high_po resistor into a node loaded by four binary-weighted groups of 4 x 4 um MIM units, switched by
``trim[3:0]``. Three lvt inverters follow, and their outputs carry seven tracking loads, one for each code step,
switched in by a thermometer decode of ``bw_code`` inside the cell (load k is in at codes below k). Each load is
sized from the model's eye-centre shift at its code step, so the clock follows the front end's extra group delay at
lower codes. The drivers are lvt like the front end, so both slow down together at slow_cold. The two largest loads
sit behind narrow switches whose resistance rises when hot, which keeps the clock's spread over corners close to
the front end's. Each tracking node adds at most about 150 ps at slow, so that it settles within half a clock
period. Each slicer takes the threshold on ``inp`` and the
signal on ``inn``, so a 1 at the latch, the demultiplexer and the word is light. Both demultiplexers retime on the
even bank's phase 0, so that one retime edge holds the same eight bit times from both banks.

Ports of the slice
------------------

The two parents wire the leaf cells together. ``kp_frontend`` and ``kp_slice`` each have their own supply pin in
the lane bench, so that the front-end power and the sampling power can be measured apart.

.. list-table:: ``kp_frontend``
   :header-rows: 1

   * - port
     - direction
     - use
   * - pad
     - in
     - photodiode anode, current into the TIA input; the ESD clamps sit here
   * - sig
     - out
     - slicer input (second post-amplifier output), 0.70 V (code 0) to 0.85 V (code 7) average at tt
   * - threshold
     - out
     - the slicers' threshold, a passive low-pass of ``sig`` (about 1 us at tt) inside ``kp_offset_loop``
   * - code0, code1, code2
     - in
     - ``bw_code``, active high at CMOS levels, 7 is the top code
   * - vdd, vss
     - supply
     - 1.8 V analog supply and ground

.. list-table:: ``kp_slice``
   :header-rows: 1

   * - port
     - direction
     - use
   * - sig, threshold
     - in
     - from the front end
   * - clk0, clk180
     - in
     - 1 GHz sampling clocks of the even and odd banks, 0.5 ns apart
   * - trim_even0 to trim_even3, trim_odd0 to trim_odd3
     - in
     - phase-trim code of each bank, active high; a higher code adds delay
   * - code0, code1, code2
     - in
     - ``bw_code``, for the clock trims' tracking loads
   * - phase_even0 to phase_even3, phase_odd0 to phase_odd3
     - in
     - 250 MHz demultiplexer phases, 1 ns apart; the odd bank's are 0.5 ns after the even bank's
   * - data_even0 to data_even3, data_odd0 to data_odd3
     - out
     - demultiplexer outputs, retimed on phase_even0; bit k was captured on phase k
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

Bit order
---------

After each retime edge the eight outputs hold consecutive bit times in the order ``data_even0``, ``data_odd0``,
``data_even1``, ``data_odd1``, ``data_even2``, ``data_odd2``, ``data_even3``, ``data_odd3``. The logic must sample
them on the even bank's phase 2, which is 2 ns after the retime edge.

Logic
-----

``kp_logic`` (``rtl/``, SystemVerilog) runs on one 250 MHz clock, the even bank's phase 2, with an asynchronous
active-low reset that is released on the second clock edge. It registers both banks, forms the word, checks the
data with three PRBS7 checkers and trains the slice. The codes it drives go straight to the arrays, banks and
clock trims.

.. list-table:: ``kp_logic`` ports
   :header-rows: 1

   * - port
     - direction
     - width
     - use
   * - clk, rst_n
     - in
     - 1
     - 250 MHz clock, asynchronous active-low reset
   * - data_even, data_odd
     - in
     - 4 each
     - demultiplexer outputs, sampled on every clock edge
   * - reg_address, reg_write_data, reg_write, reg_read
     - in
     - 5, 16, 1, 1
     - register bus
   * - reg_read_data
     - out
     - 16
     - read data, valid after the edge that samples ``reg_read``
   * - word, word_valid
     - out
     - 32, 1
     - received word, earliest bit in ``word[0]``, held four cycles with ``word_valid`` high for one
   * - bw_code, trim_even, trim_odd
     - out
     - 3, 4, 4
     - to the arrays and banks, and to each bank's clock trim

In the word, bit 8k + 2j is ``data_even[j]`` of the k-th cycle and bit 8k + 2j + 1 is ``data_odd[j]``. Decimating
PRBS7 by two gives PRBS7 again, so the even and odd checkers each check their own bank, and the word checker checks
the interleaved stream, which catches a bank that arrives a cycle late. Each checker seeds itself from the received
bits after a reseed.

.. list-table:: Register map (16-bit registers, 5-bit address; unused bits and addresses 0xD to 0x12 and 0x14 to 0x1F read 0, and writes there are ignored)
   :header-rows: 1

   * - address
     - register
     - field
     - bits
     - reset
   * - 0x0
     - CONTROL
     - start (writing 1 starts training when idle), override (codes from CODES), checker enable (writing 1 also
       reseeds the checkers)
     - 0, 1, 2
     - 0
   * - 0x1
     - STATUS (read only)
     - busy, done, fail; fail cause (1 no PRBS lock, 2 no error-free trim at the top code, 3 time-out); cycle-count
       overflow (sticky until the next start); sequencer state
     - 0, 1, 2; 4:3; 5; 11:8
     - 0
   * - 0x2
     - CODES
     - bw_code, trim_even, trim_odd (written for override, read back as the codes in use)
     - 2:0, 7:4, 11:8
     - 7, 8, 8
   * - 0x3
     - TOP_TRIMS (read only)
     - trim_even, trim_odd found at the top code
     - 7:4, 11:8
     - 8, 8
   * - 0x4
     - DWELL
     - log2 of the bits per bank at each trim code (at most 11 keeps training within 1,000,000 UI)
     - 3:0
     - 10
   * - 0x5
     - SETTLE
     - cycles waited after every bandwidth-code change
     - 15:0
     - 2048 (8.2 us)
   * - 0x6
     - GUARD
     - codes added above the lowest passing code
     - 2:0
     - 2
   * - 0x7
     - TIMEOUT
     - cycles allowed in one step, in units of 16 cycles
     - 15:0
     - 4096 (65,536 cycles)
   * - 0x8 to 0xA
     - ERRORS_EVEN, ERRORS_ODD, ERRORS_WORD
     - saturating error counts while the checker enable is set (a write clears)
     - 15:0
     - 0
   * - 0xB, 0xC
     - TRAIN_CYCLES_LOW, TRAIN_CYCLES_HIGH
     - cycles spent by the last training
     - 15:0 each
     - 0
   * - 0x13
     - START_SETTLE
     - cycles waited after start, before the PRBS lock and the top-code scan, for the offset loop to come up from a
       cold start (see Start from a discharged filter)
     - 15:0
     - 8192 (32.8 us)

Bus timing, with E the clock edge that samples ``reg_write`` or ``reg_read``:

* A start write takes effect at E+1, so ``busy`` rises one cycle after E and falls TRAIN_CYCLES + 1 cycles after
  E. TRAIN_CYCLES counts the cycles while ``busy`` is high. A reseed (a CONTROL write with the checker enable set)
  also acts at E+1, and the checks of the cycle that ends at E are not counted.
* A bank error reaches ERRORS_EVEN or ERRORS_ODD three edges after the cycle in which it was checked, and
  ERRORS_WORD two. The counters are registered ahead of their saturating adders so that they meet 250 MHz at the slow
  corner.
* ``reg_read_data`` comes from a five-way selection behind registers that E loads, so it settles within the cycle
  after E, may glitch just after E, and is held until the next read.
* GUARD, SETTLE, START_SETTLE and TIMEOUT written during training take effect a cycle later. SETTLE, START_SETTLE
  and TIMEOUT must not be written below a count that a running step has already passed.
* The addresses 0xD to 0x12 are kept for the clock-recovery registers of the second release.

Training
--------

Writing start runs one training. The sequencer waits START_SETTLE cycles for the offset loop, then looks for PRBS lock
(64 clean bits on both banks after a reseed, moving the trims one code from 8 on each of at most 32 attempts). At
the top code it scans the 16 trim codes of both banks together, with three blank cycles and a checker reseed after
every trim change and 2^DWELL bits a bank at each trim. Each bank is set to the centre of its widest error-free run,
and those trims are kept in TOP_TRIMS. The sequencer then steps ``bw_code`` down one code at a time, waits SETTLE
and scans again. A code passes only if all 16 trim codes are error-free on both banks, because a scan of 1024 bits
can only veto a code and never prove a 1e-12 eye. Descent stops at the first failing code. Training keeps the
lowest passing code plus GUARD (at most 7), waits SETTLE and scans once more to set the trims there. Every step
has a time-out. Training ends with done, or with fail and its cause, and the outputs then return to code 7 with
both trims at 8. A new start may follow at once, after done or after a fail of any cause (logic bench cases
``training_twice`` and ``training_restart_after_time_out``).

The trim window (67 ps to 100 ps) is narrower than the eye at any code that training keeps, and a 1,024-bit dwell
sees no rate below about 1e-3, so every trim reads clean, the centre of the run is trim 8, and training has kept
trims 8 and 8 at every corner. The scan therefore vetoes codes whose eye closes or leaves the trim window, and does
not find the phase. In this release the sampling phase is that of the bench clocks (see Bench clocking and
Clock-phase window).

Logic implementation
--------------------

``flow/run.sh`` (``make flow``, and the ``flow`` bench in CI) takes ``kp_logic`` through the kit's stock OpenROAD
flow on sky130hd and then times the routed design with each Liberty alone: ss, 1.60 V, 100 °C and ff, 1.95 V,
-40 °C, which bound the supply and temperature range from outside, with a 5% derate on both. The clock is 4.0 ns.
``data_even`` and ``data_odd`` arrive 2 ns (half a period, from the even bank's phase 0 to its phase 2) plus the
demultiplexer's clock-to-output after the clock, which ``benches/demux_clock_to_output.sp`` measures on the
transistors: 195.7 ps to 217.4 ps at slow and 116.0 ps to 128.5 ps at fast. The register bus and the code outputs
get a fifth of the period on the host's side. Synthesis maps on the slow Liberty without cells of four series PMOS,
and ABC is given the 4 ns period.

From ``python3 -m kaipra.flow_bench`` (what the ``flow`` bench runs) on the RTL with START_SETTLE and the 5-bit
bus, on two cores (routed, each Liberty alone, 5% derate, parasitics that the flow extracts):

.. list-table::
   :header-rows: 1

   * - figure
     - slow (ss, 1.60 V, 100 °C)
     - fast (ff, 1.95 V, -40 °C)
   * - worst setup slack (ns)
     - +0.073
     - +1.941
   * - worst hold slack (ns)
     - +0.492
     - +0.102
   * - power, vectorless estimate (mW)
     - 15.5
     - 22.5

Detailed routing ends with no violation. The core is 64,348 um² with 3,765 standard cells, taps included. Setup
margins across the design lie within about 0.2 ns of each other at the slow corner, and small RTL changes move
which path is worst, so the +0.073 ns is not headroom to build on. Two earlier runs of the same change missed:
with ``busy`` at the head of the 32-bit cycle counter's and the 21-bit step counter's carry chains (-0.051 ns),
and with the START_SETTLE or SETTLE choice ahead of the decrement (-0.697 ns). The cycle counter's upper half now
steps on a registered flag that its lower half is all ones, the step counter runs while idle (its time-out flag is
held clear there), and both settle ends are registered from the bus registers alone. The read data comes from
registers behind a multiplexer for the same reason. The flow took 15 minutes on two cores.

Model
-----

The model (``model/pda.py``) is a peak-distortion analysis of the pulse response at the slicer input. The model
bench (``kaipra/model_bench.py``) simulates, at each corner and for each of the eight codes, the front end's
response to one bit of light against all zeros through the optical path, the output noise from 100 kHz to 10 GHz,
the slicer's offset and sensitivity at that code's own common mode, and the clock trims' delay at every trim and
code. The model then takes, at each sampling phase, the worst-case eye over a 16 UI window (2 pre-cursors, the main
cursor and 13 post-cursors), and subtracts the noise at Q(1e-12), the slicer's offset and sensitivity, and the
wander from the cursors of a 32-bit run that lie beyond the window. The slicer's offset is taken as the 25 mV that
the ``slicer_offset`` row bounds over its mismatch samples, unless the nominal slicer is already further off. The
bit error rate at a phase averages the Gaussian noise tail over 3 ps rms of random jitter, and the horizontal
opening is the width of the phases where that rate is at most 1e-12. Every rate the model gives is an estimate
under these assumptions of noise and jitter. It is not a measured rate. The pulse is linear in the model, so the
opening has no term for the pulse-width distortion at the decision level. The lane bench measures that
distortion against the threshold in the transistor lane, and ``lane_distortion`` bounds it.

Each kind of block deck is one ngspice run at a corner, with the codes stepped by ``alterparam``. The pulse decks
hold two copies of the front end, one bit of light and all zeros, so that the difference cancels the step from the
average light and the offset loop's own motion. Their time step is set by ngspice's truncation error (``trtol``
0.05 under a 50 ps limit), which takes short steps on the edges and long ones on the tail. The model bench prints
each corner's characterisation time in CPU-seconds (``characterisation_total_cpu_s``).

The same script trains the RTL on the model. It turns the model's rate at each code, bank and trim into a table,
and the logic bench's link model flips each received bit with that probability while ``kp_logic`` trains. The
lane bench then runs the transistor lane at the top code with the trims found there and at the trained code with
its trims, one ngspice run at a time.

Each lane run starts where the data holds the slice. A free run of the front end first takes the lane's preamble
and fifteen PRBS7 periods from the operating point at the average light, with the two data slicers on ``sig`` and
``threshold`` (clocked over the last period). The offset loop's remaining error is estimated from the integrator's
averages over periods 9, 12 and 15 as the geometric tail of their differences, or as the larger difference where
they do not shrink, and must be at most 0.2 mV. The lane then starts with the integrator and the loop's mirror and
tail at their last-period averages and the threshold at ``sig``'s, all by ``.ic`` with no source holding them.
The threshold is a 1 us low-pass of ``sig``, so it starts at the value it settles at rather than at its own average
in a run much shorter than that. The bench prints the threshold's start against ``sig``'s mean over the first
compared period (``threshold_gap_mv``), the change of that mean over a period (``sig_drift_mv``, from two
one-period windows 28 bits apart) and the pulse-width distortion of ``sig`` against the threshold over the compared
bits (``decision_pwd_ui``, measured as the ``input_range`` bench measures it), each run's own and the worse.

Bench clocking
--------------

The lane bench (``kaipra/lane.py``) feeds every clock through 50 ohm with 40 ps edges. The bench clock edge of the
even slicer comes 580 ps after the start of the bit it samples at the laser drive, and this one phase serves every
corner. The eye centre moves against the trimmed clock by much more over the corners than the trim's range, so the
phase is set between the extremes. At 525 ps, the value chosen on the schematic front end, the extracted gain core
put the top code's eye centre about 200 ps after trim code 8 at slow, beyond trim 15, and about 50 ps after it at
slow_cold (model bench at slow with ``signoff sim``, and the schematic CI run's margins), so it moved to 650 ps. The
clock trim's lvt tracking chain then added 38 ps to the code-7, trim-8 delay at tt, and the phase moved back to
612 ps to keep trim 8 where it was. The second release's front end moved the eye about 45 ps earlier at tt and
put slow_cold's late 1e-12 edge within 0.20 UI of the sampling instant, so the phase moved to 580 ps, which balances
fast's early window against slow_cold's late one. The demultiplexer phases start 1.3 ns after the bench slicer clock. The latch
output changes a trim delay plus the slicer's clock-to-q after the bench clock edge. The trim delay runs from about
0.28 ns (fast, top code, trim 0) to about 0.6 ns at the trained codes, so 1.3 ns lies inside the latch's 1 ns hold
window at every code that the lane runs. At slow and code 0 the trim delay alone reaches about 1 ns, and the clock
loses edges from trim 12, so the fixed demultiplexer phases would not hold that code there. Code 0 opens only at
fast (0.52 UI in the model bench of the CI run of 701c0bc, a model estimate), where training's descent reaches it and keeps code 2 with its
guard; at the other corners it has no opening and training stops above it.

Clock-phase window
------------------

In this release the slicers sample at the bench clock's phase, and training keeps trims 8 and 8, so a forwarded
clock that replaces the bench clocks must hold that phase. The model bench prints, per bank and corner, how far the
clock may move earlier and later with each 1e-12 edge of the trained code still at least 0.20 UI (half the
0.40 UI row) from the sampling instant. A negative figure would mean the instant already sits closer than that.
Both banks see the same pulse and the same trims, so their windows are equal. From the model benches of the
clean-clone CI run of commit 701c0bc (extracted gain core, model estimate with 3 ps rms of random jitter):

.. list-table::
   :header-rows: 1

   * - corner
     - trained code
     - margins to the 1e-12 edges, left and right (ps)
     - window, earlier and later (ps)
   * - tt
     - 3
     - 148.5, 194.5
     - 48.5, 94.5
   * - slow
     - 3
     - 159.5, 152.9
     - 59.5, 52.9
   * - slow_cold
     - 4
     - 207.1, 111.8
     - 107.1, 11.8
   * - fast
     - 2
     - 117.7, 234.1
     - 17.7, 134.1

One phase serves every corner, so the window that a forwarded clock must hold is the narrowest on each side: at
most 17.7 ps earlier (set at fast) and at most 11.8 ps later (set at slow_cold, where the eye centre lies early
against the clock) than the bench clock's 580 ps after the start of the bit at the laser drive. Clock recovery in
the second release takes the phase from the data instead.

Clock recovery (second release, blocks)
---------------------------------------

The second release recovers the clock from the data with a half-rate bang-bang loop around a ring oscillator. The
transistor blocks and the loop's model are built. The CDR logic (frequency search, integral path and register bus
on ``ref_clk``) is not built yet, so the lane still runs on the bench clocks, and the parent
``cells/kp_slice_cdr.spice`` that wires the blocks together is simulated only by ``make proportional-loop``.

``kp_ring_dco`` is a four-stage pseudo-differential lvt inverter ring on its own virtual supply ``vring``. Every leg
into ``vring`` mirrors one coarse-set current. The five coarse bits switch legs inside a chain of five mirrors, so
each bit multiplies the reference by a fixed ratio (14/13, 15/13, 4/3, 16/9 and 22/7) and every coarse step is about
7% of the current at any code and corner. The nine fine bits and the proportional legs carry a fixed share of the
same current (all 511 fine units together 0.227 of the base leg), so a fine step is a device ratio, about 200 ppm to
250 ppm of the frequency at every corner. The fine and proportional legs always conduct and their drains are steered
to ``vring`` or to ground, which leaves their small bias undisturbed. Each bank has an early leg that is on unless
``early`` is high and a late leg that is on only while ``late`` is high, five fine units each, so with no vote the
ring runs at its code's own frequency. Cross-coupled level shifters and two inverters bring stages 0 and 2 to full
swing as ``clk0``, ``clk180``, ``clk90`` and ``clk270``. The logic holds every code bit low at reset, which gives
the lowest frequency.

``kp_bbpd`` forms early and late for each bank from three latched bits: the bank's data bit, the edge sample after
it and the next data bit. Early means that the edge sample equals the earlier bit, late that it equals the later
one. The vote is taken in a flip-flop on the bank's own trimmed data clock, delayed by four inverters to centre the
window, and held for one clock period. ``enable`` low holds every output low. In scratch decks with ideal 1 GHz clocks through the
clock trims, real slicers and latches, and the data trims at 0/15 and 15/0 (bw_code 7, schematics, CI does not repeat them),
every vote was right at every corner, the latency from the edge slicer's clock to the vote was 1.00 ns (fast) to
1.32 ns (slow), the late data bit's setup margin at least 59 ps (slow), and ``enable`` low cleared the outputs within
0.31 ns. ``kp_divider`` is a Johnson counter
of two flip-flops on the delayed rising edge of the even data clock, with two more flip-flops copying it on the odd
data clock half a period later. ``reset_n`` low holds phases 0 and 1 low and 2 and 3 high in both banks. The edge
path is two more ``kp_slicer``, ``kp_sr_latch`` and ``kp_demux4`` on ``sig`` and ``threshold``, clocked at 90 and
270 degrees through ``kp_clock_trim`` cells with the trim tied at 8 and the same ``bw_code`` as the data clocks, so
that the edge clocks follow the data clocks over corners and codes by construction. The 90-degree latch is sampled
on the odd bank's phases and the 270-degree latch on the even bank's, because each changes close to its own bank's
phases. The logic pairs each edge bit with the two data bits it lies between.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
   * - kp_ring_dco
     - coarse0..4 fine0..8 early_even late_even early_odd late_odd clk0 clk90 clk180 clk270 vdd vss
   * - kp_bbpd
     - data_even edge_even data_odd edge_odd clk_retime_even clk_retime_odd enable early_even late_even early_odd
       late_odd vdd vss
   * - kp_divider
     - clk_even clk_odd reset_n phase_even0..3 phase_odd0..3 vdd vss
   * - kp_slice_cdr (parent)
     - sig threshold coarse0..4 fine0..8 pd_enable reset_n trim_even0..3 trim_odd0..3 code0..2 data_even0..3
       data_odd0..3 edge_even0..3 edge_odd0..3 phase_even2 vdd vdd_dco vdd_edge vss

Oscillator and clock paths
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``clocking`` bench (``kaipra/clocking.py``) runs two ngspice decks a corner, each stepping its codes with
``alterparam``. The code deck (``benches/clocking.sp``) runs the ring with each phase driving a copy of a clock
trim's input inverter: every coarse code at fine 0 and fine 511, then the fine carry codes at the coarse code that
holds 1 GHz, and no vote at the code nearest 1 GHz. The frequencies are timed on a ring node after 1 ns to 2 ns of
settling. Every fine step is judged from the fine legs' currents with ``vring`` held at its 1 GHz average (each
bit's current alone, checked against direct points at the carry codes), with the transient frequencies across each
carry. The loaded deck (``benches/clocking_loaded.sp``) runs the ring at that code with its phase loads as in the
slice (each phase into a clock trim at trim 8, each trim into a slicer, and the phase detector's and divider's
clock pins as 2 fF on the data clocks). It takes no vote, late and early, and the clock spacing at the slicers at
``bw_code`` 7 and 0. ``proportional_ppm`` is half the change from both banks late to both banks early. The bench
stops with an error when the loads move the ring by more than a fine step (200 ppm) from the code deck's frequency,
because the code sweep then would not stand for the ring in the slice. The split keeps the trims and slicers out
of the 75 code runs, which made the bench three to four times cheaper (``doc/failures.rst``, Phase loads in every
code run). The figures below are from hand runs of the bench with ``signoff sim``, one corner at a time, on the
schematics of the commit that follows c57a6ff, with every transient at a 5 ps step, which took 125 CPU-s to
140 CPU-s a corner beside other simulations:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - slow_cold
     - fast
   * - lowest codes (GHz, ``dco_low`` at most 0.90)
     - 0.629
     - 0.500
     - 0.478
     - 0.811
   * - highest codes (GHz, ``dco_high`` at least 1.10)
     - 1.648
     - 1.231
     - 1.491
     - 2.201
   * - code nearest 1 GHz (coarse, fine)
     - 12, 168
     - 19, 209
     - 18, 135
     - 5, 143
   * - largest fine step (ppm, ``dco_fine_step`` at most 300)
     - 231
     - 199
     - 241
     - 240
   * - largest coarse step over the fine range (at most 0.5 in ``dco_monotonic``)
     - 0.42
     - 0.40
     - 0.42
     - 0.43
   * - proportional step (ppm, 1,000 to 4,000)
     - 2,147
     - 1,747
     - 2,274
     - 2,281
   * - clock spacing error at the slicers (ps, ``clock_spacing`` at most 20)
     - 4.9
     - 9.9
     - 7.2
     - 3.9
   * - oscillator supply current at 1 GHz (mA)
     - 1.082
     - 1.118
     - 0.949
     - 1.066
   * - ring swing at 1 GHz (V)
     - 1.24
     - 1.42
     - 1.30
     - 1.09
   * - the loads' pull on the ring at that code (ppm, at most 1,000)
     - 10
     - 0
     - 2
     - 10

Every coarse step and every fine step rises at every corner (``monotonic`` is 1). The clocks leave the buffers at
50% to 52% duty, which the data trim at ``bw_code`` 0 needs at slow and slow_cold (``doc/failures.rst``, Clock trim
at bw_code 0 on the ring's clock). There the trim's nodes never fully settle, so its spacing moves by several
picoseconds with the cycles measured, and at slow_cold with the ring at 1.11 GHz the trim at code 0 passes no edge.

Idle proportional legs dump into a node that a follower holds at ``vring``, so a vote moves no charge on or off
``vring`` and the ring follows it within a period. ``make proportional-latency`` times the path at every corner at
the codes above: ``kp_bbpd`` wired as in the slice, with the trims, slicers and latches, takes one edge sample a
period that votes late (or early) and drives the ring, and the latency is the time from that sample's clock edge
to half of the steady period change, read from the ring's phase against a run with no vote. From
``doc/sweeps/proportional_latency.csv`` (commit c57a6ff's schematics, 780 CPU-s for the four corners). That run
took the codes that the bench then read at a 20 ps step (12/178, 19/222, 18/142 and 5/150), where the ring ran
0.14% to 0.23% above 1 GHz. ``kaipra/proportional_latency.py`` now holds the codes above, and the record has not
been made again on them:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - slow_cold
     - fast
   * - edge sample to half of the ring's change, worst of late and early (ns, at most 2)
     - 1.50
     - 1.82
     - 1.59
     - 1.35
   * - of which edge sample to the vote (ns)
     - 1.11
     - 1.24
     - 1.24
     - 1.03
   * - steady step of one bank's vote every period (ppm, late)
     - 1,002
     - 839
     - 1,095
     - 1,002

Proportional path on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make proportional-loop`` runs the extracted gain core's front end and ``kp_slice_cdr`` (every other block from
its schematic) at tt, at the trained code 3 with trims 8 and 8, with the oscillator held at the ``clocking``
bench's code nearest 1 GHz (coarse 12, fine 168) and only the proportional path moving it. The offset loop starts
from the lane's free run, every ring node from a rail by ``.ic``, and the data are delayed so that the ring's even
clock comes a quarter UI after the eye's centre (the centre taken half a UI from the circular mean of ``sig``'s
crossings of the threshold). The phase detector is enabled as the data arrive. The run then carries the 24-bit
preamble and 640 bits of PRBS7 in one ngspice transient. The phase is the even data clock's edge at its slicer
against the eye's centre, and lock is the first edge after which the phase stays within 0.05 UI of its mean over
the last 40 edges, with the line fitted through those 40 edges moving less than half that band. From
``doc/sweeps/proportional_loop.csv`` and ``doc/img/proportional_loop_tt.png``, made on the cells of commit
bddc977, the ring with the ``vdump`` follower (1,704 CPU-s, 45 minutes at nice 19 beside a CI run):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - phase at the first edge 2 ns into the data (UI, late positive)
     - 0.234
   * - lock after the first edge (ns, UI)
     - 190, 380
   * - phase over the last 40 edges (UI), and its fitted drift across them (UI)
     - -0.084, -0.021
   * - phase spread over the last 40 edges (ps rms, ps pp)
     - 3.8, 11.9
   * - bits checked by a PRBS7 generator seeded from the data demultiplexers, errors
     - 625, 0
   * - oscillator and edge path supply currents (mA)
     - 1.083, 4.406

Both banks vote late on about half of the periods until the phase is close to where it settles, so the path pulls
in at its slew limit, about 700 ppm here. The run's transient steps at most 10 ps, which reads the ring about
400 ppm slower than the 5 ps of the ``clocking`` bench, and that offset takes part of the pull. The phase passes
the centre taken from the crossings and settles before it, because the slicers sample about 35 ps (0.07 UI) after
their clock edges (scratch deck at tt, ``doc/failures.rst``, Proportional path does not hold the phase). The edge
slicer's balance and the data slicer's sampling instant move alike, so the data are sampled near the eye's centre.
The lock figure is met, but over the last 40 periods the phase still creeps 0.021 UI earlier, toward the point
where early and late balance (about -0.09 UI in the run on the earlier ring). The proportional path alone holds a
frequency offset only with a standing phase error, which the integral path of the CDR logic removes. The recovered
bits are a noiseless transient and show only that the data demultiplexers deliver PRBS7 on the recovered clock.
On the earlier ring (commit 8c968ea's cells, code 12/178) the same run locked 101 ns after the data at -0.064 UI.
The first three runs (commits 110c031 and 75b03eb) started the ring on a node that does not exist and ran 300 bits,
too short for the pull-in, and were read as a drift (``doc/failures.rst``).

CDR model
~~~~~~~~~

``model/cdr.py`` models the loop at one vote a bank a clock period. The chance of a late or early vote at a phase
error comes from the same pulse, noise and random jitter as ``pda.py``, taken at the edges of PRBS7. The votes
switch the proportional step after the latency and, counted eight to a 250 MHz cycle, drive a bit-exact integer
copy of the integral path (``IntegralPath``: a 22-bit accumulator with 12 fraction bits, gain as a shift, clamped
to the searched code plus or minus ``clamp_codes``, frozen while a bank shows no transitions and returned to the
searched code on lost lock). The ring's thermal jitter is a random walk with sigma_T^2 = F kT / (I V f0) a period,
from Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators" (single-ended ring oscillators),
with the excess factor F = 17.8 assumed (the paper's eta of 0.75 and a swing five times the characteristic
voltage). The frequency search is not modelled yet, so lock is timed from the searched code.

At tt, with the trained code's pulse and noise from the model bench of the clean-clone CI run of bb1a379 (code 3,
1.58 mV rms of noise, 3 ps rms of random jitter, the 25 mV slicer offset bound, an opening of 0.688 UI at 1e-12)
and the ``clocking`` bench's tt figures of the clean-clone CI run of 75b03eb, before the buffer and proportional
leg changes (0.999945 GHz at the searched code, 229 ppm fine step, 2,100 ppm proportional step, 0.921 mA and 1.24 V
for the thermal jitter, which gives 0.25 ps rms a period), with a latency of 3.4 ns assumed from the proportional
response of that ring and the clamp at 8 fine codes, the model gave these estimates (``/usr/bin/time`` 329 CPU-s, a
scratch script that CI does not run; eight named seeds, 1,000,000 UI each for the offset and jitter searches). They
have not been rerun with the ring above, whose latency is 1.50 ns at tt and whose current is 1.081 mA:

.. list-table::
   :header-rows: 1

   * - figure
     - model estimate at tt
     - row
   * - lock from a quarter UI off, searched code (UI, worst seed)
     - 174
     - ``cdr_lock`` adds the search, not modelled yet
   * - largest offset held either way (ppm)
     - 1,492 (faster), 1,840 (slower)
     - ``cdr_tracking`` at least 500
   * - sinusoidal jitter tolerance at 120 kHz (UI pp)
     - 9.0
     - ``jitter_tolerance_low`` at least 1.5
   * - sinusoidal jitter tolerance at 12 MHz (UI pp)
     - 0.55
     - ``jitter_tolerance_high`` at least 0.15
   * - dither at lock (ps rms, ps pp)
     - 5.7, 36
     -
   * - opening at 1e-12 with the CDR's phase error (UI)
     - 0.610 (0.688 without)
     -

The jitter tolerance and the opening take the largest phase error over the run, not an extrapolation to 1e-12, so
they are estimates. The dither is larger than the proportional step times the latency suggests. It comes from the
edges' spread by ISI and noise, which leaves late less early changing by only about 4.8 a UI a bank near lock, and
it stays with no latency and with the integral path off. The rows are judged only when the model bench runs the
CDR logic in the RTL at every corner, in a later release step, so they stay on ``signoff/pending``.

Energy with clock recovery is an estimate until the lane runs on the recovered clock. From the proportional-loop
run on commit bddc977's cells at tt and code 3 the oscillator draws 1.083 mA (0.97 pJ/bit at 1.8 V and 2 Gb/s) and
the edge path (its two clock trims, slicers, latches and demultiplexers) 4.406 mA (3.97 pJ/bit). That run is the
extracted gain core with every other block from its schematic. Added to the first release's 5.07 pJ/bit at the
trained code at tt (lane bench, clean-clone CI run of 701c0bc, extracted core), the slice with clock recovery
would take about 10.0 pJ/bit, plus the phase detector and divider, which share the data path's supply in that
run and are not counted apart.

Optical sensitivity
-------------------

The model bench also estimates the lowest optical modulation amplitude at which the trained code keeps an opening
at 1e-12, at 0.8 A/W. It scales the trained code's simulated pulse with the signal while the simulated output noise,
the 25 mV slicer offset bound and 3 ps rms of random jitter stay, and bisects the scale to 0.01 dB. The pulse is
taken at the nominal 80 uA pp, so the chain's compression at that level is scaled down with it, which errs on the
side of less gain. These are model estimates from the clean-clone CI run of commit 701c0bc, printed and not judged.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - slow
     - slow_cold
     - fast
   * - sensitivity, OMA (dBm)
     - -15.6
     - -14.3
     - -15.3
     - -15.7

The nominal input is -10 dBm OMA, so the trained code keeps 4.3 dB or more in hand at every corner.

Optical input range
-------------------

The slice is held at three input points, all at 0.8 A/W. The average photocurrent is OMA/2 · (r+1)/(r-1), with r
the extinction ratio as a power ratio. The offset loop's sink covers 40 uA to 168 uA of average photocurrent plus
its code-dependent shift.

.. list-table::
   :header-rows: 1

   * - point
     - OMA (dBm)
     - extinction ratio (dB)
     - photocurrent, peak to peak (uA)
     - average photocurrent (uA)
   * - nominal
     - -10
     - 6
     - 80
     - 67
   * - low extinction
     - -10
     - 3
     - 80
     - 120
   * - overload
     - -6
     - 6
     - 201
     - 168

The ``input_range`` bench runs the front end alone at the top code on PRBS7 through the optical path's model, with
the four slicers on ``sig``, at the two outer points. From the operating point at the point's average light, the
offset loop runs free for 12 PRBS7 periods under a loose truncation error (``trtol`` 20) with a 1 ns step limit.
The integrator is then held at its average over that run's last period and the threshold at that run's average of
``sig`` (the threshold's own low-pass settles there), and a run of two periods at a 20 ps step gives the
waveforms; the second period is measured. The integrator's remaining error is estimated from its averages over the
free run's last four periods, as the geometric tail of their changes (the larger of the last change and the decay
times the one before, so that a run caught at the turn of a dip is judged by the dip), and the run stops with an
error if it is over 0.2 mV or the changes do not shrink. Changes all under 10 uV count as settled. The ``wander``
bench's settling runs are judged the same way over their last four blocks. The eye height is the vertical opening of ``threshold`` less ``sig`` at
its best phase, the pulse-width distortion half the difference between the mean widths of the runs of ones and of
zeros at the slicer input's crossings, and the residual the average photocurrent that the sink leaves, as a share
of that point's peak-to-peak photocurrent. The figures are from the extracted gain core with the other cells as
schematics, from ``signoff sim signoff/kaipra.toml input_range`` at one corner each (tt and slow_cold on commit
e30fa7c, slow and fast on df9e24d, with the same cells).

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - slow
     - slow_cold
     - fast
   * - eye height at 3 dB extinction, mV (at least 100)
     - 332.9
     - 278.2
     - 264.5
     - 345.7
   * - eye height at -6 dBm OMA, mV (at least 100)
     - 685.1
     - 546.7
     - 473.9
     - 751.2
   * - pulse-width distortion, worse point, UI (at most 0.10)
     - 0.010
     - 0.025
     - 0.089
     - 0.010
   * - residual, worse point, % (at most 10)
     - 1.48
     - 1.52
     - 1.74
     - 1.38

Every row is met at every corner. The residual is the integrator's finite gain, 1.7 mV to 3.0 mV across the TIA's
bank; with the replica loop it read 10.9% at slow_cold, where the post-amplifiers' uneven compression moved the
signal's average on which that loop closed (``doc/failures.rst``, Offset loop). The residual's worse point is now the low
extinction point at every corner. The distortion at slow_cold keeps 11% of its row; it is made in the first
post-amplifier's transconductor. ``make sweep-input-range`` runs the whole transistor lane at both
points at every corner, at each corner's trained code (``doc/sweeps/input_range_lane.csv``, Sweeps below).

Sweeps
------

The sweeps run outside CI as make targets and write their tables into ``doc/sweeps/``, failed points included. Each
table's first line names the command that made it.

Phase-trim unit
~~~~~~~~~~~~~~~

``make sweep-trim-unit`` runs ``phase_trim`` with the trim's MIM unit at 3, 4, 5 and 6 um a side at every corner
(``doc/sweeps/trim_unit.csv``, schematic clock trim). The 4 um unit of the cell is the only one that meets the step
and the range together at every corner. At 3 um the range falls to 53 ps at tt and 39 ps at fast, and at 5 um the
step reaches 11 ps to 14 ps everywhere but fast. At 6 um the step is 11.5 ps (fast) to 19.2 ps (slow_cold).

.. list-table:: Largest step and range (ps) at the 4 um unit
   :header-rows: 1

   * - corner
     - tt
     - slow
     - slow_cold
     - fast
   * - largest step (at most 10)
     - 7.15
     - 9.21
     - 9.19
     - 5.17
   * - range (at least 60)
     - 84.4
     - 99.9
     - 100.6
     - 67.3

Slicer offset over 200 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-slicer-offset`` runs ``slicer_offset`` over 200 mismatch samples at tt, where the row holds 30
(``doc/sweeps/slicer_offset.csv``). The table in the repository was made from ``signoff sim signoff/kaipra.toml
slicer_offset --corner tt --samples 200 -j 2`` with the same deck, read from each sample's log. The slicer is the
schematic, at the common modes that the extracted front end gives each sample. The table was made on the replica
loop's front end and was not rerun on the loop that senses across the TIA's bank, whose CI row reads 18.6 mV over
its 30 samples.

.. list-table::
   :header-rows: 1

   * - common mode
     - samples
     - mean of abs (mV)
     - rms (mV)
     - worst (mV)
     - above 25 mV
   * - code 7
     - 200
     - 5.41
     - 6.84
     - 19.31
     - 0
   * - code 0
     - 200
     - 5.28
     - 6.68
     - 18.56
     - 0

Start from a discharged filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-discharged-start`` starts the front end at code 7 at every corner, once with the offset loop's
integrator node ``drive`` at 0 V and once at vdd (``doc/sweeps/discharged_start.csv``, gain core extracted, other
blocks schematic). The light holds its 67 uA average while the loop settles, then carries PRBS7. Each bit is judged
at the slicer input at its sampling instant (the bench clock phase plus the clock trim's delay at trim 8, simulated
in the same run), and passes when threshold - sig has the bit's sign with at least the 25 mV that the slicer offset
row allows. Slicers and latches are not simulated in this run. The sink counts as settled once it stays within 2%
of its own end value, and the threshold once it stays within 5 mV of its own.

The table is the sweep's run on the loop that senses across the TIA's bank (``python3 -m sweeps.discharged_start
run -j 3``, 63 minutes, beside the CI run and then alone). The pattern starts of the sweep's plan were sized for the
replica loop, which was two to three times slower, so in six of the eight runs every bit already passes when the
pattern starts. Those runs fail with "starts the pattern too late" and give no error-free time; the slicer input
was error-free before the pattern's start, which is the figure given below as an upper bound.

.. list-table::
   :header-rows: 1

   * - corner
     - start
     - error-free from (us)
     - sink settled (us)
     - threshold within 5 mV (us)
   * - tt
     - 0 V / vdd
     - before 3.10 / before 5.60
     - 3.08 / 3.73
     - 5.63 / 7.70
   * - slow
     - 0 V / vdd
     - before 5.10 / before 8.20
     - 4.55 / 5.12
     - 7.86 / 9.76
   * - slow_cold
     - 0 V / vdd
     - 5.61 (least margin 25.4 mV) / before 9.40
     - 5.27 / 5.73
     - 8.32 / 8.99
   * - fast
     - 0 V / vdd
     - 2.12 (least margin 31.8 mV) / before 3.70
     - 2.00 / 2.60
     - 4.10 / 5.77

The sink settles within 2.0 us to 5.7 us, against 2.9 us to 12.3 us with the replica loop; the latest is slow_cold
from vdd. The threshold's own RC then takes up to 10 us to come within 5 mV, but the slicer input is error-free with
25 mV to spare well before that. START_SETTLE's default of 8192 cycles (32.8 us) covers every start with more than
20 us to spare, and SETTLE keeps 2048 cycles for the code changes. The plan's pattern starts must move earlier
before the sweep can give every error-free time (``doc/failures.rst``, Sweeps).

Lane over 45 points
~~~~~~~~~~~~~~~~~~~

``make sweep-lane-corners`` runs the whole transistor lane at the code and trims that training selected at tt (code
3, trims 8 and 8) over process tt, ss and ff (resistors and capacitors nominal, high and low with them), supply
1.71 V, 1.8 V and 1.89 V, and -40 °C, 0 °C, 27 °C, 70 °C and 105 °C (``doc/sweeps/lane_corners.csv``, gain core
extracted, other cells schematic). The codes are not trained again at each point, so every point runs at the tt
training's sampling phase. At every one of the 45 points the lane compared 152 bits with no error and no bit at an
invalid level, with an eye at the slicer input of 140 mV (ff, 1.71 V, 105 °C) to 266 mV and 3.9 pJ/bit to 6.1 pJ/bit.
Six ff points (1.8 V at every temperature, and 1.89 V at -40 °C) were stopped by the kernel for memory in the first
run and were run again on their own with ``--corner``. The table was then taken from each point's own log
(``--logs``), because signoff leaves a row out of its values file when any point gave it no value. A clean run of
152 bits shows that the lane carries data with its noiseless eye there, not a low error rate.

Lane over the optical input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-input-range`` runs the whole transistor lane (extracted gain core, every other block schematic) at the
two outer input points at each locked corner, at the code and trims that the model bench trained there on the loop
that senses across the TIA's bank (``signoff sim ... model`` at each corner on commit df9e24d; fast now trains
code 2). The table is ``doc/sweeps/input_range_lane.csv`` from ``make sweep-input-range SWEEP_JOBS=4`` (20 minutes).
Each point compares 152 PRBS7 bits in a noiseless transient.

.. list-table::
   :header-rows: 1

   * - corner, code
     - 80 uA pp on 120 uA: errors, eye (mV)
     - 201 uA pp on 168 uA: errors, eye (mV)
   * - tt, 3
     - 0, 275
     - 0, 511
   * - slow, 3
     - 0, 206
     - 0, 395
   * - slow_cold, 4
     - 0, 223
     - 0, 339
   * - fast, 2
     - 0, 272
     - 0, 520

Every point is clean. With the replica loop the slow_cold overload point made 25 errors in 152 bits with a 253 mV
eye whose best instant lay 80 ps before the bench clock's, while that loop left 10.9% of the point's light at the
TIA input. The loop that senses across the bank leaves 0.9% there, and the lane is clean with a 339 mV eye. Where
that eye's best instant now lies was not measured (``doc/failures.rst``, Lane).

Crossed corners
~~~~~~~~~~~~~~~

``make sweep-crossed-corners`` runs each block's shortest bench at corners that cross the locked ones: the six
crossings of the first release and the skewed sf and fs processes at both temperature ends and 1.71 V, with
``frontend_ac``, ``code_span``, ``frontend_noise``, ``wander``, ``input_range``, ``phase_trim``, ``slicer_decision``
and ``slicer_offset``. The table below is its run on the loop that senses across the TIA's bank, from commit
df9e24d's cells (gain core extracted, every other cell from its schematic), taken from
``doc/sweeps/crossed_corners.csv``. It ran as ``make sweep-crossed-corners SWEEP_JOBS=3 SWEEP_BENCH_JOBS=2`` for
six crossings and, beside it to use the idle cores, ``python3 sweeps/crossed_corners.py --corners ... -j 4
--bench-jobs 2`` for the four sf and fs crossings into a second folder; the folders were joined and the table
written with ``--tabulate-only`` (86 minutes of wall time in all, with the machine shared with the input-range
lane sweep and one lane bench). The first row is the locked slow_cold corner. Bold figures miss their row, the
residual and distortion are the worse input point's, and the decision time is the slicer's at code 0's common
mode, for 10 mV, against a 460 ps clock-high window.

.. list-table::
   :header-rows: 1

   * - crossing
     - Zt (dBohm)
     - bandwidth (GHz)
     - noise (uA rms)
     - wander (%)
     - offset removal (%)
     - range residual (%)
     - distortion (UI)
     - low-ER eye (mV)
     - trim range (ps)
     - decision (ps)
   * - ss, 1.71 V, -40 C, R high, C high
     - 71.8
     - 1.63
     - 0.31
     - 1.4
     - 1.7
     - 1.7
     - 0.089
     - 265
     - 100.8
     - **no decision** (up 558, down 532)
   * - ff, 1.71 V, 105 C, R low, C low
     - 69.0
     - 1.67
     - 0.46
     - 2.0
     - 0.7
     - 1.1
     - 0.025
     - 201
     - 72.3
     - 267
   * - ss, 1.71 V, -40 C, R low, C low
     - **64.6**
     - 1.89
     - 0.38
     - 1.5
     - 1.9
     - 2.0
     - 0.072
     - 126
     - 82.9
     - **no decision** (up 496, down 468)
   * - ss, 1.71 V, 105 C, R low, C low
     - **64.9**
     - 1.63
     - 0.47
     - 1.7
     - 1.5
     - 1.8
     - 0.027
     - 129
     - 81.9
     - 400
   * - ff, 1.89 V, -40 C, R high, C high
     - 79.8
     - 1.78
     - 0.32
     - 2.6
     - 1.1
     - 1.2
     - 0.070
     - 665
     - 83.1
     - 298
   * - ff, 1.89 V, 105 C, R high, C high
     - 77.3
     - 1.44
     - 0.38
     - 3.4
     - 0.3
     - 0.6
     - 0.053
     - 472
     - 82.3
     - 257
   * - sf, 1.71 V, -40 C
     - 70.6
     - 2.09
     - 0.33
     - 1.7
     - 1.6
     - 1.7
     - 0.037
     - 242
     - 80.0
     - **no decision** (up 563, down 530)
   * - sf, 1.71 V, 105 C
     - 70.5
     - 1.64
     - 0.40
     - 2.2
     - 1.3
     - 1.5
     - 0.017
     - 241
     - 79.1
     - 426
   * - fs, 1.71 V, -40 C
     - 73.7
     - 1.81
     - 0.34
     - 1.7
     - 1.5
     - 1.6
     - 0.040
     - 354
     - 97.9
     - 364
   * - fs, 1.71 V, 105 C
     - 71.3
     - 1.43
     - 0.43
     - 1.8
     - 1.0
     - 1.3
     - 0.036
     - 246
     - 96.5
     - 282

The offset loop's rows now hold at every crossing: the residual is at most 1.9% of 67 uA and 2.0% at the worse
input point, the wander at most 3.4%, and ``input_range`` runs at all ten. With the replica loop the residual reached
26% and the loop did not pull back at ff, 1.89 V, 105 C with high resistors. The bandwidth, noise and trim rows hold
too. The slicer makes no decision within the clock's high phase at code 0's common mode at the three cold ss and
sf crossings (496 ps to 563 ps), because every stage now sits at its own trip point and code 0's common mode fell
(by 24 mV at slow_cold); at sf, -40 C, the ``slicer_offset`` deck finds no decision at code 0's 0.636 V either.
Training keeps codes 2 to 4 at the locked corners, two above the lowest clean code, so a slicer that fails at
code 0 vetoes that code and costs power, not data; a slice at those crossings has fewer usable codes. Each miss is
listed in ``doc/failures.rst`` under "Crossed corners of the second release" and on ``signoff/pending``.

The transimpedance misses 68 dBohm only where slow transistors meet low resistors, by 3.4 dB and 3.1 dB. At the top
code the array legs are in triode, so the inverters and not the reference set the stage current, and each post-
amplifier's gain follows the bank's resistance. A constant-gm reference cannot act there. Four attempts are recorded
in ``doc/failures.rst`` (Front end, Gain over the resistor corners). The last, more gain in the second post-
amplifier, met the row at both crossings but moved the eye centre's shift at the low codes past what the clock trim's
code loads can follow (``trim_tracking``), so it was not taken. The code table's misses were already there in the
first release. They have the same cause: at code 0 the resistor reference sets the current and at the top code the
inverters do, and the two part away from tt. The power still rises at every code step at every crossing, with no step
above 0.15 of the top code's power, but a user who runs the slice far from the typical corner saves less power at the
low codes than the code table shows.

Release
-------

Both release runs were made on commit 17dea74, in the clean clone of its CI run (the block characterisation store
of that run reused), one after the other:

- ``signoff run signoff/kp_gain_core.toml -j 8 --release`` ended ``SIGNOFF PASS kp_gain_core: 6 passed; not
  applicable: lef, rebuilt, goals``. An earlier release run of the same block on commit b4937b1 ended the same way.
- ``signoff run signoff/kaipra.toml -j 8 --release`` ended ``SIGNOFF PASS kaipra: 3 passed; not applicable: logic,
  liberty, arcs, reference, rebuilt, goals``, with 32 of 32 specification items, 3 of 3 planted faults and the lock
  passed. The two runs took 2,744 s together. Its figures are the same as those of the CI run in every row.

Not applicable are the checks that need a Liberty view of the slice, which this release does not hand over: its
logic is judged by its own bench and flow rows. Open defects that no row holds stay in ``doc/failures.rst``: the clock
losing edges at slow, code 0 and trims 12 to 15, and the crossed-corner misses above.

The lock has since gained the second release's rows (the optical input range and clock recovery), which are not
built yet and stand on ``signoff/pending``, so no release run is made until they are met.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - file
   * - kp_input_esd
     - pad vdd vss
     - ``cells/kp_input_esd.spice``
   * - kp_gain_core
     - in out code0 code1 code2 vdd vss
     - ``cells/kp_gain_core.spice``, drawn by ``layout/kp_gain_core.py``
   * - kp_tia
     - in out vdd_stage vss
     - ``cells/kp_tia.spice`` (in ``kp_gain_core`` as its device-only copy)
   * - kp_postamp
     - in mid out vdd_stage vss
     - ``cells/kp_postamp.spice``
   * - kp_feedback_bank
     - a b code0 code1 code2 vdd vss
     - ``cells/kp_feedback_bank.spice``
   * - kp_current_array
     - vdd vdd_stage code0 code1 code2 vss
     - ``cells/kp_current_array.spice``
   * - kp_offset_loop
     - sense tia_in threshold vdd_stage vdd vss
     - ``cells/kp_offset_loop.spice``
   * - kp_clock_trim
     - clk_in clk_out trim0 trim1 trim2 trim3 code0 code1 code2 vdd vss
     - ``cells/kp_clock_trim.spice``
   * - kp_slicer
     - inp inn clk outp outn vdd vss
     - ``cells/kp_slicer.spice``
   * - kp_sr_latch
     - set_n reset_n q q_n vdd vss
     - ``cells/kp_sr_latch.spice``
   * - kp_demux4
     - d clk0 clk1 clk2 clk3 retime q0 q1 q2 q3 vdd vss
     - ``cells/kp_demux4.spice`` (written by ``cells/make_demux4.py``)

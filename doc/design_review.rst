Design review
=============

The plan of the receive slice was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. The table keeps each case, how bad it was, what
changed, and the test or run that must cover it. Where that test does not exist yet, the last column says so, and the
item is on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A code with only 0.25 to 0.35 UI of opening at 1e-12 scans clean over all 16 trims at 1024 bits, so keeping
       the lowest clean code keeps a closed eye.
     - high
     - The scan can only veto a code. Descent stops at the first failing code and ``GUARD`` codes are added, chosen
       from the model's opening at every code.
     - Logic bench case ``training_narrowing_eye`` (an eye narrowing by 0.06 UI a code must keep a code with at least
       0.40 UI). The model bench prints the opening at every code (``opening_ui_codeN``), at the kept code
       (``opening_ui``, row ``horizontal_opening``) and at the code below it (``opening_ui_below``).
   * - R2
     - A 16-bit cycle count and time-out wrap at DWELL 12 and at one scan of DWELL 14, so ``training_time`` could
       pass on a wrapped count.
     - medium
     - 32-bit cycle count in two registers with a sticky overflow bit, DWELL at most 11, a time-out default above
       one scan, and a settle after every code change.
     - Logic bench case ``training_dwell_12`` (more than 1,000,000 UI, with the register matching the bench's own
       count). The model bench fails when TRAIN_CYCLES disagrees with the bench's count (row ``training_time``).
   * - R3
     - Phase-trim steps set by transistor drive spread too far over corners to meet 10 ps at slow and 60 ps at fast
       together.
     - high
     - The trimmed node is driven through a res_high_po resistor and the MIM units are at least 4 x 4 um.
     - ``phase_trim`` at every corner (rows ``trim_step``, ``trim_range``, ``trim_monotonic``).
       ``make sweep-trim-unit`` runs it with 3, 4, 5 and 6 um units at every corner (``doc/sweeps/trim_unit.csv``):
       only the 4 um unit meets both rows everywhere.
   * - R4
     - Standard-threshold inverters have almost no overdrive at slow cold, and the chain falls below 68 dBohm and
       1.2 GHz.
     - high
     - lvt gain stages and headers, sized at slow cold for at least 0.25 V of overdrive sum.
     - ``frontend_ac`` at every corner (slow_cold included).
   * - R5
     - Bank switches at mid-rail with bodies at the rails barely conduct at slow cold.
     - high
     - lvt transmission gates with bodies tied to their sources, each at most 10% of its segment at slow cold.
     - ``bank_resistance`` prints every bank's resistance at every code and each switch's share of its leg from 0.70 V
       less the swing to 0.85 V plus the swing, at every corner; ``code_span`` at slow_cold.
   * - R6
     - The offset loop's replica on the main supply pulls the output away from the stage trip point at low codes,
       and on a bright input the transconductor rails.
     - medium
     - The replica runs from the second post-amplifier's virtual supply, and the sink is sized for 120 uA plus the
       code shift. The second release removed the replica: the loop now integrates the pad against ``tia_out``
       across the TIA's bank, so every stage sits at its own trip point.
     - ``code_span`` prints the sink current and ``gap_mv``, now the drop across the TIA's bank (pad less
       ``tia_out``) that the loop nulls, at codes 0 and 7 for 40, 67 and 120 uA, at every corner.
   * - R7
     - A dead or reversed offset loop passes every bench started at its operating point.
     - high
     - The wander bench also starts the loop 0.1 V away (the filter node, and since the second release's loop the
       integrator node ``drive``) and prints ``residual_pct`` (row ``offset_removal``). Training waits ``SETTLE``
       before its first scan.
     - ``wander`` at every corner prints ``residual_pct`` at codes 7 and 0 (row ``offset_removal``), and the
       planted fault ``transconductor_swap`` fails that row. ``make sweep-discharged-start`` starts the front end
       from a discharged filter at slow_cold (``doc/sweeps/discharged_start.csv``, first run): every bit is right at the slicer
       input with 25 mV to spare from 6.35 us. SETTLE's default went from 1024 to 2048 cycles (8.2 us) to cover
       that. The sweep now runs every corner from 0 V and from vdd, and the wait after start has its own register
       (G5). Rerun on the loop that senses across the TIA's bank, whose deck starts the integrator node
       ``drive``: the sink settles within 5.7 us at every corner, and six of the eight runs fail because the plan,
       sized for the replica loop, starts the pattern after the slicer input is already error-free
       (``doc/failures.rst``, Sweeps).
   * - R8
     - Each demultiplexer retimed on its own phase 0, so a word held even group n with odd group n-1 and per-bank
       checkers still read clean.
     - high
     - Both demultiplexers retime on the even bank's phase 0, the logic runs on the even bank's phase 2, and a third
       checker checks the interleaved stream.
     - The lane rebuilds the time-ordered stream from both banks and compares it with the bits sent
       (``tests/test_bits.py`` has a bank one word late). Logic bench case ``odd_bank_late``: the bank checkers read
       clean and the word checker counts errors. The flow's input delays on ``data_even`` and ``data_odd`` come from
       ``benches/demux_clock_to_output.sp`` at slow and fast (rows ``setup_slack_*`` and ``hold_slack_*``).
   * - R9
     - Lower codes add up to 250 ps of group delay and the trim cannot follow, so training keeps a phase off the
       eye centre.
     - medium
     - ``kp_clock_trim`` carries seven MIM loads switched by a thermometer decode of ``bw_code`` (F6).
     - The model bench prints the distance from each bank's trained phase to each 1e-12 edge
       (``margin_left_even_ps`` and the like), and the tracking error at every code (row ``trim_tracking``). Logic
       bench case ``training_centre_outside`` vetoes a code whose eye centre lies outside the trim window.
   * - R10
     - The lane never ran at the top code.
     - medium
     - The lane runs at the top code with ``TOP_TRIMS`` and again at the trained code.
     - The lane runs at the top code with TOP_TRIMS and at the trained code with its trims, and prints each run's
       ``bw_code`` (rows ``prbs_errors``, ``prbs_bits``, ``prbs_trained_errors``, ``prbs_trained_bits``).
   * - R11
     - Peak distortion summed the offset loop's tail over every cursor and counted wander twice.
     - medium
     - A 16 UI window, with the tail left to the wander term.
     - ``tests/test_pda.py`` checks a first-order high-pass pulse whose windowed and beyond-window sums are known.
       The lane prints the model's noiseless PRBS7 eye and the transistor eye (row ``model_agreement``).
   * - R12
     - A scan charged each trim code with bits of the previous one, and two code changes had no settle.
     - medium
     - Three cycles of blanking and a checker reseed after every trim change, and a settle after every code change.
     - Logic bench cases ``training_low_trims_fail`` (trims 0 to 4 failing give 11 clean codes centred on 10) and
       ``training_settle_penalty`` (a high error rate after each code change leaves the result unchanged).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The front-end rows and the lane could pass on schematics, though the extracted layout is what must meet them.
       A 10% layout penalty takes a 1.3 GHz slow-cold bandwidth below 1.2 GHz unseen.
     - high
     - The drawn TIA and first post-amplifier get their own configuration of kind analog, and once drawn their
       ``layout`` key in ``signoff/kaipra.toml`` makes every row and the lane read the extracted netlist. The
       sign-off report names the source of each figure.
     - ``signoff run signoff/kp_gain_core.toml``: DRC clean in both decks, LVS match, extraction, and
       ``core_bandwidth`` on the extracted netlist at every corner. In ``signoff run signoff/kaipra.toml`` the
       block's ``layout`` key makes ``frontend_ac``, ``code_span``, ``frontend_noise``, ``wander``,
       ``slicer_offset``, ``model`` and ``lane`` simulate its extraction. The report lists for every bench the cells
       still simulated from their schematic, where ``kp_gain_core`` no longer appears, and the model and lane benches
       print which netlist of the core they read. The front-end figures on both netlists are in the table at the end
       of this document.
   * - S2
     - Data polarity between the slicers and the logic was not defined, and the natural wiring inverts it, so
       training would always fail and the word would be inverted.
     - high
     - Light gives 1 at the latch, the demultiplexer outputs and the word. Each slicer takes the threshold on ``inp``
       and the signal on ``inn``, and the lane compares with the bits sent, uninverted.
     - The lane (``kaipra/lane.py``), and ``tests/test_bits.py`` (inverted data counts as errors).

Review of the first lane
------------------------

The first lane was reviewed against the specification by reading its netlists, decks and waveforms and by hand
runs of the front end at all eight codes (F1 to F3). The revised plan then had one more review by reading and hand
calculation (F4 to F8). Each finding below names the bench or test that covers it. Where a row is still unmet, it
stands in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The header legs were switches, so code 1 already drew 67% of the top-code power and codes 1 to 6 carried up
       to 8 dB more transimpedance than the top code. Training would have chosen among gains, not energies.
     - high
     - Current-limiting array legs and banks set for constant gain, with a code table held by rows.
     - ``code_span`` prints power, transimpedance, bandwidth and peaking at all eight codes at every corner; rows
       ``code_transimpedance_spread``, ``code_power_step``, ``code_power_monotonic``, ``lowest_code_power`` and
       ``lowest_code_transimpedance`` at tt.
   * - F2
     - The clock trims' ``bw_code`` loads missed the front end's added delay by up to 87 ps at code 3.
     - medium
     - Loads sized from the front end's per-code eye-centre shift (with F6).
     - ``model.tracking_error_ps`` at every corner (row ``trim_tracking``), printed per code as
       ``tracking_ps_codeN``. ``signoff sim signoff/kaipra.toml model --corner X`` with the reworked trim and the extracted core gives 14.1 ps at tt, 13.8 ps at slow, 22.0 ps at slow_cold and 22.3 ps at fast (model),
       and the clean-clone CI run of commit 17dea74 gives the same four figures.
   * - F3
     - Thin margins on met rows (slicer offset, trim step at slow_cold, trim range at fast, offset removal at
       slow_cold).
     - low
     - No change to the plan. Reworked blocks keep their margins.
     - The rows at every corner in CI, and ``make sweep-slicer-offset`` over 200 mismatch samples at tt
       (``doc/sweeps/slicer_offset.csv``).
   * - F4
     - A TIA bank that follows gm raises the transimpedance by about 6 dB at code 0, because the TIA gives R·A/(1+A).
     - high
     - The TIA's bank rises only as much as A/(1+A) falls. Only the post-amplifier banks follow 1/gm.
     - ``code_span`` prints the TIA's transimpedance and each post-amplifier's gain at all eight codes, with
       ``zt_spread_db``.
   * - F5
     - Identical arrays on stages of seven, six and seven unit inverters give the first post-amplifier 7/6 of the
       current a unit, and the offset loop sinks 6 uA to 7 uA that is not photocurrent.
     - high
     - Array legs scale with each stage's unit count, 7 : 6 : 7.
     - ``code_span`` prints each stage's virtual supply and trip point at all eight codes; ``wander`` prints
       ``residual_pct`` at codes 7 and 0 at every corner (row ``offset_removal``).
   * - F6
     - Three binary tracking loads cannot follow the front end's convex delay shift, and standard-threshold drivers
       slow more than the lvt front end at slow_cold.
     - medium
     - Seven thermometer-decoded loads on three nodes driven by lvt inverters, because one node cannot add 408 ps at
       slow and still settle within half a period.
     - The same model bench run as F2, slow_cold included. At slow, code 0 and trims 12 to 15 the nodes do not
       settle and the clock loses edges; the model bench lists that (``lost_clock_trims``) and reads those trims as
       errors, and code 0 has no opening there (``doc/failures.rst``).
   * - F7
     - The slicer-input common mode falls with the code, and the slicer was only checked at the top code's common
       mode.
     - medium
     - ``code_span`` prints the common mode at every code, the slicer is sized at the lowest, and the model takes
       each code's slicer figures at its own common mode.
     - ``slicer_offset`` at the top and lowest codes' common modes; ``slicer_decision`` (10 mV at code 0's common
       mode, printed at every corner); the model bench's ``slicer_decides_codeN``; the trained-code lane at every
       corner (rows ``prbs_trained_errors`` and ``prbs_trained_bits``).
   * - F8
     - The drawn block cannot pass LVS with the shared leaves' ideal wire estimates.
     - medium
     - Device-only versions of the drawn block's leaves, generated by a committed script.
     - ``signoff run signoff/kp_gain_core.toml`` reports an LVS match. ``tests/test_device_only.py`` shows that the
       device-only leaves differ from the shared leaves only in the dropped ``Cw_`` capacitors, and ``kp_frontend``
       keeps the second post-amplifier on the shared leaves with their wire loads, which ``frontend_ac`` simulates.

Review of the signed-off lane
-----------------------------

The signed-off first release was reviewed by reading its netlists, decks, benches, RTL and recorded figures, with
hand calculation and no simulation (G1 to G5). Each finding was checked against the files before the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Phase training never moves the trim. The trim spans 67 ps to 100 ps and a 1,024-bit dwell sees no eye edge
       inside it, so every trim reads clean, the centre is always 8, and the sampling point is the bench constant
       of 612 ps while the docs said that training finds the phase.
     - high
     - The README and the datasheet say that the scan vetoes codes and that the phase is the bench's in this
       release. The model bench prints how far the bench clock may move either way with each 1e-12 edge still
       0.20 UI from the sampling instant, per bank. Clock recovery removes the constant in the second release.
     - The model bench's ``phase_window_early_even_ps``, ``phase_window_late_even_ps`` and the odd bank's at every
       corner (printed, not judged), in the datasheet's Clock-phase window. The recovered-clock lane and its
       ``acquire_ui`` are not built yet (``lane_recovered_clock`` on ``signoff/pending``).
   * - G2
     - A start right after a time-out fails at once, with cause time-out and TRAIN_CYCLES = 1, because the step
       counter and the registered ``reached`` flag survive the time-out.
     - medium
     - The time-out flag is held clear while training is idle, so a start never sees the last training's
       flag. The logic bench showed the fault on the unfixed RTL (fail, cause time-out, TRAIN_CYCLES = 1).
     - Logic bench cases ``training_restart_after_time_out`` (a time-out, then a start that trains to done) and
       ``training_twice`` (done, then done again), each checking the fail cause, TRAIN_CYCLES against the bench's
       own count, and the codes (row ``logic_bench``).
   * - G3
     - The model is compared with the transistors only at the top code, while the opening row and the descent are
       judged at codes 3 and 4, where the chain compresses about twice as much.
     - medium
     - The lane bench compares the model's noiseless PRBS7 eye with the transistor eye in its trained-code run too.
     - ``lane.eye_error_trained_pct`` at every corner (row ``model_agreement_trained``).
   * - G4
     - Only the nominal optical input (80 uA pp on 67 uA) is ever simulated, while a 3 dB extinction ratio puts the
       average at 120 uA and -6 dBm OMA puts 201 uA pp on 168 uA, past the sink's 120 uA sizing.
     - medium
     - Two more input points and a sink sized for 168 uA plus its code shift.
     - Rows ``range_eye_low_extinction``, ``range_eye_overload``, ``range_distortion`` and ``range_residual`` from the
       ``input_range`` bench at every corner, and the whole lane at both points at every corner
       (``make sweep-input-range``, ``doc/sweeps/input_range_lane.csv``), and ``input_range`` at the ten crossed
       corners (``make sweep-crossed-corners``, ``doc/sweeps/crossed_corners.csv``). ``range_residual`` missed at
       slow_cold through four recorded attempts and is met at every corner since the offset loop senses across the
       TIA's bank (fifth attempt, ``doc/failures.rst``).
   * - G5
     - The first wait of training rested on one cold start (slow_cold, filter from 0 V) whose sink had not settled
       by the end of the run. The slow corner was never cold-started.
     - low
     - The cold start is run at every corner from a filter at 0 V and at vdd, and the wait before the first scan
       has its own register, START_SETTLE, sized from the worst case.
     - ``make sweep-discharged-start`` (``doc/sweeps/discharged_start.csv``, eight runs on the loop that senses
       across the TIA's bank, six of them failed with a pattern that starts too late), and logic bench case
       ``training_start_settle`` (the first wait takes START_SETTLE, later ones SETTLE).

Review of the second-release plan
---------------------------------

The plan's second release (clock recovery, the input range and the crossed corners) was reviewed by reading and hand
calculation (H1 to H5). H2 and H3 are built. The oscillator, phase detector, divider and edge path are transistors
and the CDR model is in ``model/cdr.py``, but the CDR logic is not built yet, so H1 and H4 stand on
``signoff/pending`` under ``logic_cdr``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A frequency search that samples the oscillator divided to 62.5 MHz with the 62.5 MHz reference aliases, so
       0.90 GHz and 1.10 GHz count alike and the search ends at the top codes.
     - high
     - A ripple counter on the oscillator's 250 MHz clock counts over a window framed by synchronised reference
       edges and is read after the window closes.
     - Logic bench cases around a stand-in oscillator at 0.9, 1.0 and 1.1 GHz whose search must end within
       500 ppm of 1 GHz. Not built yet (``logic_cdr`` on ``signoff/pending``).
   * - H2
     - Four coarse and six fine bits cannot span the legs' 2.8 times corner spread in 300 ppm steps, and the
       proportional row read late to early, twice the one-sided step.
     - high
     - About 14 bits (5 coarse and 9 fine, each coarse step at most half the fine range), and the proportional row
       is half the change from late to early.
     - Rows ``dco_low``, ``dco_high``, ``dco_fine_step``, ``dco_monotonic``, ``dco_proportional_min`` and
       ``dco_proportional_max`` from the ``clocking`` bench at every corner (``kaipra/clocking.py`` with
       ``benches/clocking.sp`` for the codes and ``benches/clocking_loaded.sp`` for the proportional step, 5 coarse
       and 9 fine bits, the proportional figure half the change from late to early with both banks voting), and the
       planted fault ``fine_bits_swap``, which ``dco_monotonic`` must catch.
   * - H3
     - Two edge slicers add about 35 fF to ``sig`` and take the slow corner's 1.22 GHz bandwidth to its 1.2 GHz
       row or below.
     - medium
     - The front end wins bandwidth first, and every front-end bench carries four slicers from then on.
     - Rows ``bandwidth`` and ``core_bandwidth`` at every corner with four slicers on ``sig`` and ``threshold``
       (``benches/slicer_load.spice`` in ``frontend_ac``, ``code_span``, ``frontend_noise``, ``wander``,
       ``core_ac`` and the model's pulse and noise decks). The second release's parent ``cells/kp_slice_cdr.spice`` puts the same four
       slicers on ``sig``.
   * - H4
     - The logic clocked by the oscillator had no safe state: without ``ref_clk`` it could not report, and after a
       lost lock the integral path could walk the clock fast enough to break the logic's setup slack.
     - medium
     - Register bus on ``ref_clk``, the recovered domain held in reset during the search, the oscillator reset to
       its lowest codes, and the integral accumulator clamped to ±2,000 ppm about the searched code.
     - Logic bench cases for no reference, light off after lock and relock, and the flow's slack at the shortest
       recovered period. Not built yet (``logic_cdr`` on ``signoff/pending``).
   * - H5
     - The CI budget was below what the first release already took, and a search for the largest offset by
       1,000,000-UI holds in the RTL would cost about 27 trainings at every corner.
     - medium
     - Budget from the measured run. The integral path gets a bit-exact Python copy for the offset and jitter
       searches, and the RTL runs only the search, the lock and one hold each way.
     - The clean-clone CI time in the README. The Python copy of the integral path is ``IntegralPath`` in
       ``model/cdr.py``, tested against hand-computed vote sequences in ``tests/test_cdr.py``
       (``tests/cases/cdr_integral_by_hand.csv``). The RTL that it must match is not built yet (``logic_cdr``).

Review of the CDR logic plan
----------------------------

The CDR logic's part of the plan (frequency search, integral path, register bus on ``ref_clk`` and the model's CDR
rows) was reviewed by reading and hand calculation before it was built (J1 to J5). None of it is built yet, so each
cover below stands on ``signoff/pending`` under ``logic_cdr`` or ``model_cdr``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - One count of a 512-cycle window is 488 ppm and the synchronised edges add one more, so a correct search
       cannot promise to end within one fine step of 1 GHz, and where it ends depends on the reference's phase.
     - high
     - The search's known answer is the code that a Python model of the same search picks from the same table and
       reference phase, within one count plus the largest fine step.
     - Logic bench search cases at each corner's table and four reference phases, each ending on the Python
       model's code. Not built yet.
   * - J2
     - With the light off, stuck data and edge bits vote one way every cycle, so a search with the phase detector
       on measures the ring with a proportional leg held and finds a code one proportional step off.
     - high
     - ``kp_bbpd`` gets ``pd_enable``, off during the search and while no transitions hold; the integral path
       freezes while no transitions hold.
     - Logic bench light-off case over the 16 constant patterns, and a search under one-sided votes followed by a
       hold at -500 ppm. Not built yet.
   * - J3
     - Nothing ties the logic's pairing of edge bits and data bits to the transistor edge path, so a pairing one
       period off or a swapped bank would pass every bench.
     - high
     - The edge demultiplexers sample on named phases and retime with the data on the even bank's phase 0.
     - A transistor run of the four slicers, latches and demultiplexers at tt on bench clocks 100 ps early and late,
       replayed in the logic bench. Not built yet (``edge_path`` on ``signoff/pending``).
   * - J4
     - Coarse bits decided at fine code 0 leave the fine code at 0 when the kept coarse code runs fast, so the
       integral path has nothing below and slips at -500 ppm.
     - medium
     - Coarse bits are decided with the fine code at 128.
     - Logic bench search cases on tables whose fine-128 frequency sits 0.3, 0.6 and 0.9 counts above 1 GHz, with
       holds at ±500 ppm. Not built yet.
   * - J5
     - An RTL hold at the largest offset that one seed held is a coin toss, and a hold that replays the reference's
       stream unchecked proves nothing.
     - medium
     - Offsets count as held only when eight stated seeds hold them; the RTL holds in lockstep with the Python copy
       started from its state at lock and fails at the first differing cycle.
     - The model bench's seeds and first differing cycle of each hold, and a unit test of the comparison on a trace
       that diverges at a known cycle. Not built yet.

Review of the second release's front end
----------------------------------------

After the second release's front end landed, its clean-clone run and its lane decks were reviewed (K1 and K2),
and the repair plan was reviewed again by reading, recomputing the budgets from the run folders and four short
simulations (K3 to K7). The repair is built. The figures below are from the clean-clone CI run that the README
names, unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - CI costs 317 CPU-minutes, so a 2-core machine needs at least 160 minutes, and the block characterisation
       runs twelve times a run with two ngspice runs in each model and lane bench.
     - high
     - CI within 200 CPU-minutes and 45 minutes on 8 cores, at most 16 GB, no more ngspice runs at once than cores.
     - The README's clean-clone run with its wall time, CPU time, peak memory and ngspice count (CI section).
   * - K2
     - The lane starts from the DC operating point, so its threshold stays where that point put it, up to 15 mV
       from ``sig``'s mean, and the lane never shows the pulse-width distortion at the decision level.
     - medium
     - Each lane run starts from a free run's last-period averages of the offset loop's slow nodes, with the
       threshold at ``sig``'s average.
     - Rows ``lane_threshold_gap`` and ``lane_distortion`` at every corner, printed by the lane bench. The gap
       row misses at fast (``signoff/pending``, ``doc/failures.rst``, The lane's start).
   * - K3
     - A corner's characterisation of 4 CPU-minutes cannot be reached with the pulse record that the model needs.
     - high
     - At most 6 CPU-minutes a corner, won in the two-copy pulse deck.
     - ``characterisation_total_cpu_s``, printed by the model and lane benches at every corner. The pulse decks
       run under truncation-error control and every kind of deck is one ngspice run over the codes
       (``doc/failures.rst``, Pulse decks at a longer step).
   * - K4
     - A threshold set alone misses the settled level by about 3 mV, because the integrator is still moving.
     - high
     - A free run until the integrator's remaining error is at most 0.2 mV, then the integrator, the loop's mirror
       and tail and the threshold set by initial conditions with no holding source.
     - ``free_remaining_top_uv`` and ``free_remaining_trained_uv`` (the bench fails over 200 uV), and the lane's
       ``sig_drift_mv``, which stays over 0.3 mV because the preamble moves the loop (``doc/failures.rst``, The
       lane's start).
   * - K5
     - A model term switched on by the lane's distortion cannot gate the opening row, which reads the model bench.
     - medium
     - The model's opening stays an estimate without the distortion at the decision level, and the lane bounds
       that distortion in a row of its own.
     - ``lane_distortion`` at every corner. The model bench's ``horizontal_opening`` has no term for it.
   * - K6
     - Two ngspice runs inside each model and lane bench oversubscribe any machine under signoff's ``-j``.
     - medium
     - Every bench runs its ngspice runs one at a time.
     - The model and lane benches have no ``--jobs``. The ngspice processes sampled every 5 s through the
       clean-clone run (README, CI section).
   * - K7
     - The ``input_range`` free run accepts an integrator that moves 1,000 uV in its last period.
     - medium
     - The remaining error is bounded at 0.2 mV in ``input_range``, ``wander`` and the lane's free runs.
     - The benches' error branches at that bound (``tests/test_benches.py``, ``tests/test_lane.py``), and the
       remaining errors each run prints.

Schematic against extraction
----------------------------

Case S1 asked that the front-end rows be judged on the drawn block. The table gives each front-end figure at the top
code on both netlists, schematic first. The schematic figures are from ``make frontend-schematic``
(``doc/results/frontend_schematic.csv``) and ``signoff sim signoff/kp_gain_core.toml core_ac --schematic``, the
extracted ones from the CI run of commit 701c0bc that the README's results come from, both on the loop that senses
across the TIA's bank. The gain core is 213.8 um by 88.9 um (19,002 um2).

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - slow
     - slow_cold
     - fast
   * - gain core bandwidth, GHz (at least 1.2)
     - 1.90 / 1.78
     - 1.51 / 1.43
     - 1.78 / 1.65
     - 2.33 / 2.19
   * - chain transimpedance, dBohm (at least 68)
     - 73.2 / 73.2
     - 72.3 / 72.3
     - 71.7 / 71.8
     - 73.3 / 73.3
   * - chain bandwidth, GHz (at least 1.2)
     - 1.86 / 1.76
     - 1.47 / 1.40
     - 1.74 / 1.63
     - 2.27 / 2.16
   * - input-referred noise, uA rms (at most 2)
     - 0.37 / 0.37
     - 0.39 / 0.40
     - 0.31 / 0.31
     - 0.40 / 0.40
   * - baseline wander, % (at most 10)
     - 2.1 / 2.2
     - 1.9 / 1.8
     - 1.3 / 1.4
     - 2.5 / 2.5
   * - offset removal, % (at most 10)
     - 1.3 / 1.3
     - 1.3 / 1.3
     - 1.7 / 1.7
     - 1.2 / 1.2

The code rows at tt hold on both netlists: lowest-code power 0.261 on each, transimpedance spread 0.85 dB and
0.90 dB, largest power step 0.132 on each. Every row met on the schematic stays met on the extracted netlist. With
the four slicers on ``sig`` the chain's bandwidth at slow keeps 17% over its row on the extraction.

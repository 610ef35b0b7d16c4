Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Unless an entry says otherwise, its
figures are from schematic simulation (transistors with junction areas and estimated wire loads), made by hand runs
of scratch decks at the corner named while the block was designed. The gain core's layout entries name the
``signoff`` runs of ``signoff/kp_gain_core.toml`` they come from, and their bandwidths are from the extracted netlist.
Those decks and runs are not kept and CI does not repeat them; the figures that CI makes are in the README.

Kit and simulator
-----------------

``mult=`` does not multiply a kit device
   The first inverter fan-out-of-4 table read 25 ps instead of 67 ps, and an offset-loop filter built from 100 MIM
   units with ``mult=100`` gave 34 fF instead of 3.4 pF. In the kit's subcircuits ``mult`` only scales mismatch. Every
   cell now uses ``m=N`` for parallel copies, and the table test checks the multiplier.

BSIM4 ``cgg`` leaves out the overlap capacitance
   ft computed from ``cgg`` alone came out high. The sizing tables add cgso, cgdo and cgbo, and agree within 7% with
   an AC current-gain check.

Model checks without ``ngbehavior=hsa``
   Scratch runs without the sign-off start-up options aborted on BSIM4 parameter checks at ss and read clock-to-q
   about 40 ps slow. Every hand run now uses the same start-up options as the sign-off command. Separately, the
   nf=2 bin of nfet_01v8_lvt at L=1, W=4 fails the model check (Pclm not positive), so that device has one finger.

Comparisons in ngspice's control language
   ``<`` and ``>`` in a ``.control`` block redirect output to a file, so a bisection and a monotonic check read wrong
   values and left stray files. The decks use ``lt`` and ``gt``.

ngspice reads freed memory after many transients in one deck (open)
   In the clean-clone CI run of f4e7762 on 2026-12-23, ngspice aborted with ``malloc(): invalid next size`` in the
   test case ``test_slicer_offset_reads_each_code[equal]`` (``slicer_offset`` on its ideal stand-in), and pytest
   failed with 575 of 576 passed. The same case ran 200 times in a row here without a crash. Under valgrind that
   deck reads memory freed by a ``realloc`` inside ngspice during its 15th transient; with ``destroy all`` after
   each bisection step valgrind reports no invalid read and the figures are unchanged. No deck has been changed yet,
   and other decks that keep many transient plots may meet the same read; a crash voids its run.

Front end
---------

ESD diode to vdd leaks round-off current
   With ``diode_pd2nw_05v5`` from pad to vdd, ngspice showed 15 uA steps of spurious current at the pad, which shifted
   the operating point and cut the transient gain about eight times. The model's series resistance is tiny, and with
   the anode away from ground the current is lost to round-off. The clamp to vdd is now the drain junction of an off
   pfet_01v8 (gate and source at vdd), which is the kit's device and gives the same capacitance. The pad-to-vss diode
   (``diode_pw2nd_05v5``, anode at vss) is not affected.

Post-amplifier gain too low
   With a 1.2/2.4 um transconductor each post-amplifier gave a gain of 1.1 and the chain fell to 66.5 dBohm. The
   Cherry-Hooper gain is gm_a R_f less gm_a/gm_b, and the second term dominates when gm_a is small. A 1.8/3.6 um
   transconductor gives 1.65 a stage.

Bank switch PMOS cost bandwidth
   Transmission gates with the PMOS twice the NMOS width (L = 0.35 um) loaded every stage output and took the
   bandwidth from 2.6 to 2.1 GHz. Equal widths (1.5, 3 and 6 um) restore 2.59 GHz and keep each switch below 5% of
   its segment at slow_cold.

Middle codes carried too much gain
   In the first lane the transimpedance rose by up to 8 dB at codes 1 to 3, and code 1 already drew 70% of the
   top-code power, because the header legs were switches and the array stopped limiting after the first code
   step. The code table was reworked in three recorded attempts, below under "Code table".

Chain offset defeats the offset loop's residual
   The offset loop nulls ``sig`` to the replica's trip point, but with no input the chain's own offset put ``sig``
   28 mV to 43 mV below that point, so the loop sank up to 12 uA more than the average photocurrent and
   ``residual_pct`` read 11.8% at fast. The post-amplifier's transconductor, with single narrow fingers, tripped
   5 mV to 12 mV above the TIA and output inverters (narrow-width effect), and the post-amplifiers multiplied that
   about four times. Every inverter of the chain and the loop's replica is now a whole number of copies of one
   unit inverter, so the trip points agree by construction, and the zero-input offset is 1 mV to 7 mV at every
   corner. Earlier offset figures from hand runs without ngspice's ``hsa`` compatibility mode read up to 137 mV and
   were wrong.

Stages rectify the data swing
   With the offset gone and the PMOS at twice the NMOS width, the stages bent the 1100 pattern unequally (the NMOS
   near threshold at slow_cold bends more), so the average of ``sig`` sat 43 mV high and the loop sank 18.8% too
   little. The unit's PMOS is 4.5 times the NMOS width, which brings the rectification at ``sig`` to within 15 mV
   at every corner. The output common mode moved up to 0.87 V to 0.95 V, and the top-code power rose from 3.9 mW to
   4.6 mW at tt.

Offset loop's comparator balance
   With the first resistor-loaded comparator the sink carried 67 uA at tt but 29 uA at slow and 141 uA at fast
   with the threshold at the trip point, and the loop gain was only 10 to 30. The comparator is now a PMOS pair
   into an NMOS mirror whose sink is eight copies of the mirror device, so the balance current tracks the corner.
   The rework is under "Offset loop" below.

Clock trim tracking loads against the front end's group delay
   The trim's three ``bw_code`` loads add 25 ps to 200 ps at tt for codes 6 to 0, sized before the front end's
   figures existed. The front end adds 11 ps to 228 ps, and at the middle codes the two differ by up to 87 ps
   (code 3). The loads were rebuilt as seven thermometer loads on lvt drivers, under "Clock trim" below.

Bandwidth for the edge slicers
   With the two edge slicers beside the data slicers on ``sig`` and ``threshold`` (all four in reset, 5 fF more
   wire on each net) the first release's front end fell from 1.216 GHz to 1.207 GHz at slow on the extracted core
   (``signoff sim ... frontend_ac --corner slow``), and to 1.205 GHz with two of the four deciding. The row held
   by 0.6%. The stages were reworked below, and the chain now gives 1.42 GHz at slow with the four slicers.

Gain over the resistor corners (four attempts, open at the low-resistor crossings)
   At the top code the array legs sit in triode: 0.120 V across them at slow_cold against a saturation voltage of
   0.158 V, 0.098 V against 0.178 V at ss, -40 C and low R and C. The inverters, not the reference, set the stage
   current, so from high to low resistors the reference rises 30% but the TIA's current only 11% and the
   transconductor's gm 6%, and each post-amplifier's gain falls with R almost in proportion. The chain fell 7.1 dB.
   A reference whose gm follows 1/R can only act where the legs limit.

   1. A longer reference resistor (59 um to 140 um of res_high_po), so that the legs limit at the top code. The
      high-to-low-R spread fell only from 7.1 dB to 6.0 dB, and slow_cold lost 6 dB of gain.
   2. An ideal constant-gm current, emulated by hand at the low-resistor crossing with 1.8 and 2.3 times the
      reference current. It won back 1.0 dB and 1.7 dB of the 7.4 dB at ss, -40 C, low R and C, because the legs
      are already fully open there. Matching every corner to what that crossing can reach would need a reference
      about three times weaker at slow, where the bandwidth then falls to about 1.15 GHz.
   3. More gain at nominal. 77.0 dBohm at tt (two-unit transconductor, post-amplifier legs at 0.7 times) swung
      ``sig`` 535 mV pp and took ``offset_removal`` to 10.5% at tt and 15.3% at slow_cold, code 0, because the
      post-amplifiers' compression lifts sig's average more than the replica's offset cancels.

   The stages keep the resistor reference and gain 1.8 dB instead (73.2 dBohm at tt): a nine-unit TIA, post-
   amplifiers of two transconductor and seven output units, and arrays scaled to those counts. The low-resistor
   crossings at ss rose from 62.9 dBohm and 63.3 dBohm to 64.7 dBohm and 65.0 dBohm on the schematic, still under
   68 dBohm. They need more headroom a unit (more units at a lower current density, at the cost of input
   capacitance) or an offset loop that tolerates more compression.

   4. More gain at nominal again, once the offset loop sensed across the TIA's bank and no longer cared about the
      post-amplifiers' compression: a three-unit transconductor in the second post-amplifier only (its array at ten
      units, so every unit keeps its current), with its bank legs 16% longer. The second post-amplifier is not drawn,
      so the gain core stayed as it was. ``signoff sim`` of ``frontend_ac`` on a scratch copy of da59650 with the
      change (extracted gain core, other cells schematic) gave 69.0 dBohm and 69.4 dBohm at the ss low-resistor
      crossings, 76.7 dBohm and 1.38 GHz at slow, and 1.39 GHz at the slowest crossing. ``input_range`` at slow_cold
      met all four rows (distortion 0.062 UI, from 0.089 UI), and ``code_span`` at tt held every code row (0.86 dB,
      0.260). The model bench (``signoff sim ... model``, all four corners) then missed ``trim_tracking``: 35.6 ps at
      fast, code 0, against 22.3 ps from the same bench on da59650 itself, and at code 1 the error read 26.5 ps at
      fast and -23.4 ps at slow_cold (22.6 ps and -18.3 ps on da59650). Those two have opposite signs, so no code
      load in the clock trim brings both within 25 ps. The change was not taken. It raised the gain at every corner
      (4.4 dB at slow), where only the ss low-resistor crossings need it, and the eye centre's shift at the low codes
      moved with it, most at fast, code 0 (13.3 ps).

   So the transimpedance at the ss low-resistor crossings stays open. Meeting it needs a smaller gain spread over the
   corners rather than more gain at every corner, that is, legs that limit at the top code everywhere, and the
   headroom at ss, -40 C, 1.71 V does not allow that at the present unit current (attempts 1 and 2).

Stage rework, the sizes that failed
   These come from scratch configurations of ``signoff sim`` on the schematic.

   * Post-amplifier switches widened in proportion to legs 1.67 times shorter took the post-amplifier's bandwidth from
     2.27 GHz to 1.82 GHz at slow through the switch capacitance on ``out``. The legs are halved and the switches
     widened only to the 10% rule (1.72 times), with two transconductor units for the gain.
   * A TIA bank at 0.45 times its legs, with top and base segments 2.2 times longer (11 TIA units), put ``code_span``
     at tt, code 0 in the offset loop's latched state (``sig`` at 0.458 V), and ``wander`` at slow_cold read 176%
     residual. The legs at 0.6 times gave a second operating point at fast (``wander_pct`` 111.7%). The TIA bank is
     now 0.8 times its old legs. The legs alone barely set it (0.45 times lowered the transimpedance only 1.7 dB),
     because the top and base segments and the resistor heads dominate, and the TIA's bandwidth is set by its own
     pole, so more units help and a lower bank does not.
   * Eleven TIA units collapsed the first post-amplifier's supply to 1.04 V at sf, 1.71 V, -40 C and code 2 (60.6
     dBohm). Seven to ten units work; the TIA has nine.
   * Four output units with a two-unit transconductor lost 0.8 dB and bandwidth against seven.
   * Moving the bank MIMs from legs 1 to 4 to legs 1 and 2 gave 0.07 GHz more at slow, with peaking at 1.27 dB there
     on the schematic.

Code table
----------

The figures in this section come from the ``code_span``, ``frontend_ac`` and ``bank_resistance`` decks at the
corner named, run on the schematic with plain ngspice on the sign-off corner headers or with ``signoff sim``.

Too little current at the top code with the first reference
   The reference-biased arrays first used a 17 uA reference and legs of two, one, two and four 1.6 um weights a
   unit. That gave 2.33 mW at the top code at tt and 68.6 dBohm with 1.7 dB of peaking, and at slow_cold the header
   dropped 142 mV. The legs are now weights of 1.2 um (three always on, and two, four and eight switched, per unit)
   on a 21 uA reference: 2.71 mW at tt, 1.23 mW at slow_cold with 120 mV across the header, 3.78 mW at fast.

Constant banks leave the low codes 15 dB short
   With every bank at its top-code value, code 0 gave 55.9 dBohm against 71.6 dBohm at code 7 at tt, because each
   post-amplifier's gain fell from 1.34 to 0.59. The TIA lost only 1.0 dB, the fall of its A/(1+A). The
   post-amplifier banks now follow 1/gm, and the TIA's bank rises only by that 1.0 dB.

Binary banks cannot follow the stage gm (attempts 1 and 2)
   Two fits of binary-weighted bank segments to the measured gm gave a transimpedance spread of 3.32 dB and then
   2.46 dB at tt (71.2, 73.6 and 71.3 dBohm at codes 0, 4 and 7). The stage gm goes about as the square root of the
   current, and the header current compresses at the top codes as the legs' drain voltage shrinks, so the
   conductance each code needs is not a sum of one weight a bit.

Thermometer banks (attempt 3, met)
   Each bank now decodes ``bw_code`` to a thermometer inside the cell: seven legs in parallel with a base leg, leg k
   in at codes k and above, so every code has its own resistance. The array keeps its binary legs. The spread is
   0.16 dB at tt, 0.80 dB at slow and 1.17 dB at slow_cold. The first pass sized the switches 1.6 times too wide,
   which took the top-code bandwidth from 2.42 GHz to 1.87 GHz at tt, and they were resized from their measured
   share of each leg.

A capacitor on every leg stops the bandwidth rising with the code
   A minimum MIM across each of the seven leg resistors held peaking under 0.95 dB at every code, but the bandwidth
   read 1.690, 1.686 and 1.670 GHz at codes 5, 6 and 7 at tt, because the feedback capacitance grew with the code as
   fast as the resistance fell. Only legs 1 to 4 carry a MIM, so the capacitance holds from code 4 up. One fixed
   16 fF capacitor across the post-amplifier banks gave 1.17 dB of peaking but took code 0 from 0.84 GHz to
   0.57 GHz, so it was not used.

Switch share checked below the real top of the swing
   The stages sit at up to 0.85 V at the top code, so ``sig`` reaches 1.0 V, where the post-amplifier switches took
   13.1% of their legs and the TIA switches 11.0% at slow_cold. ``bank_resistance`` now checks each bank from 0.70 V
   less its swing to 0.85 V plus its swing, and the post-amplifier switches were widened 1.47 times, to at most 8.9%
   at slow_cold. The wider switches took the top-code bandwidth from 1.41 GHz to 1.33 GHz at slow.

Bandwidth against peaking (open)
   The number of legs that carry a MIM sets the trade at the top code: legs 1 to 4 give 1.49 dB of peaking and
   1.73 GHz at tt and 1.33 GHz at slow, legs 1 to 3 give 1.77 dB, 1.80 GHz and 1.40 GHz. The cell has legs 1 to 4,
   which leaves 11% on the 1.2 GHz row at slow before extraction.

Offset loop
-----------

Latched state with current-limited arrays
   With the reference-biased arrays the first loop had a second stable state. A broken-loop sweep (the filter node
   held at a swept voltage, every zero crossing of sig less that voltage an equilibrium) found three equilibria at
   code 0 at every corner: the working point, an unstable one, and a latched state with the pad at 0.08 V to
   0.16 V and 162 uA to 254 uA of sink, where the TIA's virtual supply had collapsed. A discharged filter settled
   there, and the ``wander`` settling run at fast and code 0 read 279% residual. A sink bounded below the
   photocurrent plus the TIA's code-0 array current cannot work, because at slow_cold that is 40 uA + 62 uA while
   the sink must reach 120 uA. A minimum NMOS, with its gate one threshold above the trip point, now drains the
   comparator's tail into the pad when the pad falls some tenths of a volt under the trip point, so the mirror and
   the sink turn off. It passes 0.2 uA in normal operation. The sweep now finds one equilibrium at codes 0 and 7 at
   every corner for 1, 40, 67 and 120 uA, and a filter started at 0 V or at vdd reaches the working point.

Residual from the chain's compression
   With the latch removed, the residual read up to 11.6% (slow_cold, code 0), because the 1100 pattern lowers the
   sink by 12% to 13% at code 0: the post-amplifiers compress the swing unevenly and lift sig's average by 2 mV to
   33 mV. Loop gain cannot remove an error at the comparator's input. About 9 uA from the bias into the replica's
   diode node lifts its trip by 22 mV at code 0 and 10 mV at code 7 at tt, following the code because the
   replica's own gm does. ``residual_pct`` is now 2.65% and 2.44% at tt (codes 7 and 0), 0.20% and 1.58% at slow,
   7.62% and 5.13% at slow_cold, 5.87% and 2.61% at fast (``wander``, ``signoff sim``).

Corner spread of the residual (open, best 7.6%)
   The row is met at every corner, but slow_cold at code 7 sits 4.9 uA under the photocurrent and fast 4.0 uA over
   it, because the compression lifts sig's average by about 16 mV at slow_cold and not at all at fast. A third
   attempt with 50% more injection moved both by the same 2%, so the spread stays near 13% from corner to corner.
   It needs an offset that grows at slow_cold against fast, or post-amplifiers that compress less there.

Closed-loop time constant away from tt (open)
   A 20 mV step of the filter node settles to 1/e in 195 ns and 280 ns at tt (codes 7 and 0), 375 ns and 565 ns at
   slow, 355 ns and 720 ns at slow_cold and 65 ns and 150 ns at fast. The cell before this rework gave nearly the
   same spread. The filter's RC and the loop gain both move with the corner, so holding 150 ns to 300 ns everywhere
   needs a loop gain that rises where the filter slows. Wander stays within 3.2% at every corner.

Start-up longer than the settle count
   From a filter at 0 V or at vdd the loop takes 2.5 us to 18.4 us (slow_cold, code 0) to come within 5 mV of its
   working point, longer than ``SETTLE`` at its default (4.1 us). Training after power-up must wait for the loop,
   so the default SETTLE is short for a cold start. The make target that starts the slice from a discharged
   filter is later work.

Replica with narrow fingers
   A replica with narrower fingers than the output inverter tripped 22 mV higher (narrow-width effect). The replica
   is now a third of the output inverter with the same 3 um fingers.

Loop noise
   With a 10-unit filter on the sink's gate, the loop doubled the input-referred noise (0.447 against 0.219 uA rms),
   because bias, tail and pair noise reach the sink. Twenty units give 0.369 uA rms with at most 6% overshoot, and
   the same pole keeps the wander under 2%.

Settling run too short
   A 3 us settling run read 9.1% residual at slow, because after a +0.1 V start the sink stays off for about 1.5 us
   while the filter slews back. The wander bench's settling run is 6 us.

Sink at the overload point (three attempts, open at slow_cold)
   At -6 dBm OMA and a 6 dB extinction ratio (201 uA pp on 168 uA) the post-amplifiers compress the swing
   unevenly and lift sig's average well above the trip point, and the loop can only null the average. With the
   first release's stages the residual at slow_cold read 12.5% with eight sink units, 11.0% with twelve separate
   units, 10.6% with twelve fingers sharing drains, and 11.6% with the comparator's resistor doubled instead, against
   10% of 201 uA. The pulse-width distortion stayed at 0.109 UI to 0.122 UI. The sink is now one device of twelve
   1 um fingers (about 80 uA with ``sig`` at the trip point at tt, against 60 uA), and its pad junction is smaller
   than the eight separate units'. A broken-loop sweep from vdd to 0 V and back at 1, 40, 67, 120, 168 and 200 uA,
   codes 0 and 7, found one equilibrium in each direction at every corner. A larger sink does not cure the residual;
   it needs post-amplifiers that compress less at slow_cold or a sense point ahead of the limiting.

Where the overload distortion is made (fourth attempt, open at slow_cold)
   With the second release's stages the overload residual reads 10.85% at slow_cold (sink 147.0 uA against
   168.8 uA of light), -2.8% at tt, -5.5% at slow and +1.9% at fast, the sign being sink less light (CI run of
   bcc51c0). A scratch copy of the bench's overload sequence at slow_cold on the extracted core, saving every
   stage's output, gave the average less the middle of the swing and the pulse-width distortion about each node's
   average:

   ========== ========== ======================== ===============
   node       swing (mV) average less middle (mV) distortion (UI)
   ========== ========== ======================== ===============
   pad        80         0.1                      0.006
   tia_out    416        0.9                      0.010
   mid1       242        7.8                      0.075
   post1_out  565        -12.0                    0.056
   mid2       364        7.1                      0.129
   sig        717        -22.2                    0.105
   ========== ========== ======================== ===============

   So the TIA stays linear and the distortion starts in the first post-amplifier's transconductor, whose inverter
   input swings 416 mV about its trip point. The fourth attempt added decoupling on the stage supplies, because
   the second post-amplifier's supply moved 125 mV with the pattern when the filter was held off its working
   point: 3.6 pF and 10.8 pF more on its supply, and 3.6 pF on each post-amplifier's supply, gave a residual of
   10.2% to 10.3% in that scratch run (10.05% without them) and a distortion at sig of 0.108 UI to 0.110 UI
   (0.105 UI without them). At the working point the supply moves only 24 mV. The remaining fix is a sense point
   ahead of the limiting. The feedback bank is the only DC path between the pad and tia_out, so the net current into the
   TIA equals the difference of their averages over the bank's resistance (39 mV for 20.2 uA, 1.93 kOhm, at the
   top code at slow_cold). A loop that integrates low-passed tia_out against low-passed pad nulls that current to
   its pair's offset over 1.93 kOhm, whatever the post-amplifiers do, while the slicers' threshold stays a passive
   low-pass of sig. It needs tia_out as a pin of the drawn gain core and a new held search in ``input_range``.

   A scratch study of that loop ran plain ngspice decks on the extracted core with tia_out brought out of the
   netlist by hand (5 fF of wire assumed on it). Equal filters of about 200 kOhm and two MIM units low-pass the pad
   and tia_out, a PMOS pair (4/4 um, 0.15 uA tail) into an NMOS mirror (1/8 um) integrates their difference on 20
   MIM units at the sink's gate, and the replica, the comparator's resistor and the start-up guard are gone. The
   overload and low-extinction residuals read 0.90% and 1.74% at slow_cold, 0.72% and 1.48% at tt and 0.65% and
   1.38% at fast, ``offset_removal`` 1.2% to 1.7%, ``baseline_wander`` 1.0% to 1.7% and the input noise 0.31 to
   0.40 uA rms at those corners, and the distortion at slow_cold 0.089 UI. The closed-loop time constant is 134 ns
   to 319 ns, and a discharged integrator reaches the working point in 4.61 us at slow_cold, code 0. The bandwidth
   at slow fell from 1.418 GHz to 1.404 GHz in the same decks. With the pair at L = 1 um and the mirror at 2 um the
   integrator's gain was 27 and left 3.7 uA at 67 uA, and filters of 1.7 MOhm put a pole at the loop's crossover
   (48% overshoot on a 5 uA step at slow_cold). The slow corner, mismatch, the crossings and the lane were not run
   on it, and the slicers' threshold becomes an open RC of about 4 us, which must be shortened to follow a code
   step within training's settle count (2,048 cycles of the 250 MHz clock). It went into the product as the
   next entry describes.

Sense across the TIA's bank (fifth attempt, in the product)
   ``kp_offset_loop`` is now the study's loop, with ``tia_out`` as the eighth pin of the drawn gain core (a met2
   label on the existing wire in the gap between the halves; DRC clean in both decks, LVS 194 devices and 8 ports).
   The second post-amplifier's array went from ten units to nine, since the replica's unit is gone. The slicers'
   threshold RC was shortened from 1.2 MOhm (4.2 us) to 295 kOhm (about 1.0 us at tt, 1.4 us at slow_cold) with
   the same 100 MIM units, so that it follows a code step within SETTLE. ``input_range`` now runs the loop free for
   23 PRBS7 periods from the operating point at the point's average light and then holds the integrator for a
   short measured run, and ``wander`` starts the integrator node ``drive`` 0.1 V away. From ``signoff sim`` of
   each bench at one corner on the extracted gain core (tt and slow_cold on commit e30fa7c, slow and fast on
   df9e24d, the same cells), the residual at the worse input point reads 1.48%, 1.52%, 1.74% and 1.38%, so ``range_residual`` is met at
   every corner, ``offset_removal``
   1.30%, 1.34%, 1.65% and 1.21%, ``baseline_wander`` 2.19%, 1.80%, 1.44% and 2.55%, and the distortion 0.010,
   0.025, 0.089 and 0.010 UI (tt, slow, slow_cold, fast). The planted faults ``transconductor_swap`` (the pair's gates swapped: 100%
   residual at tt) and ``filter_one_unit`` (one unit of the threshold's capacitor: 0.361 UI opening at tt) still
   fail their rows in ``signoff sim`` of the patched copies. The model bench (df9e24d) trains codes 3, 3, 4 and 2
   and opens 0.686, 0.625, 0.638 and 0.704 UI there, with the clock-trim tracking at 16.6, 24.8, 18.3 and 22.7 ps
   against 25 ps (model, on block simulations with the extracted core); fast trained code 3 before, and slow's
   tracking keeps the least margin now.

Transimpedance flatness over the codes (finding, rows met)
   With the new loop, ``code_span`` at tt (``signoff sim`` on e30fa7c, extracted core; the CI run of 701c0bc reads
   the same) reads 0.90 dB from the top to the lowest code and 0.90 dB of spread
   (limit 2 dB), against 0.02 dB and 0.04 dB with the replica loop (73.20 dBOhm at code 7, 72.30 dBOhm at code 0).
   The replica held sig 29 mV above the chain's own trip point at code 0 (0.726 V against 0.697 V), where the
   post-amplifiers' gain was higher (1.69 against 1.63), and the banks had been tuned for flat gain there. At
   slow_cold, where the rows are not held, the change is 2.20 dB against 1.33 dB. The fix, not made, is to retune
   the post-amplifier banks' low-code legs at the new operating point.

Threshold RC sized from a misread settle count (finding)
   The study took SETTLE as 2,048 UI (1 us). It counts cycles of the 250 MHz logic clock, so it is 8.19 us, and the
   threshold RC was sized for 8.19 us: it leaves under 0.1 mV of the largest step of sig's average between codes
   (32 mV, code 1 to 0, at tt), at the cost of about 0.8% of slicer-input wander after 32 equal bits, which
   ``wander`` now reads at the slicer input, sig less threshold (2.19% against 1.56% on sig alone at tt,
   ``signoff sim`` on e30fa7c, extracted core).

Lower common mode at code 0 (finding)
   Every stage now sits at its own trip point, so sig's common mode at code 0 fell from 0.776 V to 0.752 V at
   slow_cold (0.697 V at tt). ``slicer_decision`` at slow_cold (``signoff sim``, front end of df9e24d with the
   extracted core, slicer schematic) decides
   10 mV in 558 ps up and 532 ps down, after the clock's 460 ps high phase, and the deck rejects both decisions;
   it made them in 411 ps at 0.776 V. The model bench at slow_cold (a model estimate) finds that the slicer does not decide at code 0
   and opens only 0.27 UI at code 1, and training keeps code 4 (0.638 UI). The slicer needs more overdrive at the
   lowest codes, for example a PMOS-input pair or a common mode lifted by the second post-amplifier's array;
   that is not done. A scratch sweep of the same deck's common mode at slow_cold (plain ngspice on the run's own
   netlist with signoff's start-up lines, ``runs/`` only) decides the up step in 558 ps at 0.752 V, 463 ps at
   0.77 V, 416 ps at 0.78 V and 348 ps at 0.80 V, so the slicer wants about 0.775 V there, which code 1 (0.774 V)
   only just has.

Wander and phase trim at code 0 (finding)
   The ``wander`` and ``phase_trim`` decks run at bw_code 7 alone, and the documents gave their rows with no code.
   Scratch runs recorded in issue 31, not kept, found both rows failing at code 0 at slow_cold: the wander after
   32 identical bits is over 10% of the swing, the drift being on ``sig`` itself, and the phase trim is not
   monotonic, with a step over 10 ps, because at code 0 every tracking load is in and the trim's nodes do not
   settle within half a period. The cause of the wander at code 0 was not analysed further. No circuit was
   changed: code 0 is already unusable at slow_cold and training never keeps it. The README and the datasheet
   now label both rows with their code.

Slicer and latch
----------------

NAND latch loads the slicer unequally
   A slicer driving the NAND latch directly gave stuck decisions at 10 mV, because the latch input on top of each
   stack loads its driver according to the held state. The latch inputs drive the bottom NMOS of each stack, and the
   slicer outputs are buffered.

NMOS lvt input pair at low common mode
   An lvt NMOS input pair gave no decision at 0.65 V to 0.75 V at slow_cold, where its threshold is 0.6 V to 0.69 V.
   The first cut moved to a PMOS lvt input stage. The front end's output common mode turned out higher (0.81 V at
   slow_cold), which reopens an NMOS-input StrongARM.

PMOS-input StrongARM too slow, and a double-tail latch in its place
   A StrongARM with its lvt PMOS pair (L = 0.35 um) in the regeneration loop took 430 ps to 450 ps at tt for 10 mV.
   The first cut was therefore a double-tail latch, which met the function but is not a StrongARM and loaded the
   signal node with 31 fF while evaluating. It was replaced by a StrongARM with an lvt NMOS pair, which decided
   10 mV in 318 ps at slow_cold at the front end's common mode of that time (0.81 V), with 14 fF on ``inn``.

Kickback offset on the signal side
   The plain StrongARM showed a 15 mV systematic offset, and 10 mV decisions came out wrong at tt, because the
   threshold sits on 3.2 pF while the signal comes through about 150 ohm, so only ``inn`` moves with the kickback.
   A cascode clocked by ``clk`` between the pair and the latch keeps the pair's drains still, and a small lvt dummy
   channel on ``inn``, switched by ``clk_b``, returns an opposite charge. About 2 mV is left at every corner.

Offset grew with the front end's common mode
   When the front end's output common mode moved from 0.83 V to 0.93 V, the untrimmed offset over the 30 mismatch
   samples grew from a worst of 24 mV to 38.25 mV. The pair integrates for less time at the higher overdrive, so the
   mismatch of the small cross-coupled NMOS and the clocked cascodes counts for more. The cascodes went from 4 um to
   12 um and the cross-coupled NMOS from 2 um to 6 um, with the precharge devices and the kickback dummy resized to
   match. The worst sample is now 19.75 mV, and a 10 mV decision at slow_cold takes 336 ps. A longer input pair
   (L = 0.25 um) made the offset worse and was dropped.

Output buffers slow at slow_cold
   Standard PMOS in the output buffers need 0.92 V of gate drive at slow_cold, so the outputs waited until the latch
   node was near 0.5 V, which cost 130 ps to 180 ps. The first buffer's PMOS and the latch's cross-coupled devices
   are lvt.

Decision memory and offset spread
   Unequal recovery of the stack nodes left about 4 mV of memory of the previous bit, fixed by a small precharge on
   each stack node. Early regeneration (lvt second-stage inputs) gave an offset sigma of 12 mV to 20 mV, and
   standard-threshold second-stage inputs with a current-limited tail brought it to 5.2 mV.

Slicer at the lowest code's common mode (open, three attempts)
   The slicer must decide at the lowest common mode that any code gives. With the graded code table that is
   0.72 V at tt and 0.71 V to 0.78 V over the corners at code 0. In scratch decks the lane's slicer made no
   decision on 10 mV at 0.55 V to 0.70 V at slow_cold and took 542 ps at 0.75 V for one sign only. At slow_cold's
   own code-0 common mode (0.776 V) it takes 411 ps (``slicer_decision``), against 400 ps aimed at, and it keeps no
   margin below that. Three reworks were tried. An lvt pair in an isolated p-well tied to its sources changed
   nothing, because the tail sits within 30 mV of ground while the pair conducts. A native NMOS pair
   (``nfet_03v3_nvt``) under the clocked cascode decided everywhere but sat in triode under the cascode, so the
   cascodes set the current and the worst of 30 mismatch samples reached 44.5 mV. A plain native StrongARM without
   the cascode met every figure alone (221 ps to 265 ps at code 0 at every corner, 14.5 mV worst over 30 samples),
   but with the second slicer on the same ``sig`` and ``threshold`` its drains kicked ``inn`` by up to 66 mV as the
   other bank sampled, and a two-slicer ramp never flipped within 48 mV. The cell stays the first lane's, whose
   cascode keeps the drains still in reset. The model bench takes each code's slicer figures at that code's own
   common mode and prints ``slicer_decides_codeN``.

Offset bench read the offset loop's latched state
   The first cut of the two-code offset bench took the front end's operating point without guesses, and over 30
   mismatch samples at tt the code-0 common mode spread from 0.40 V to 0.74 V, because some samples landed on the
   offset loop's latched branch of that time. The sampling decks start the operating point from node guesses.

Clock trim
----------

Restorer slope effect
   In the first cut the steps at tt ran from 19.5 ps down to 8.6 ps, because the restoring inverter's delay grew
   steeply with its input slope over the first codes. A stronger restorer and a fixed load of eight units on the
   trimmed node move it out of that region.

Duty cycle at slow_cold
   A P/N ratio of 2 gave 56.6% duty at slow_cold (slow PMOS when cold). A ratio of 3 on every stage gives 49% to 54%,
   and 3.2 on the current-driven ``bw_code`` node keeps every code within 47% to 54%.

Seven tracking loads on lvt drivers
   The model on the extracted gain core puts the eye centre 322, 191, 112, 73, 50, 27 and 11 ps later at codes 0 to
   6 than at code 7 at tt, 408 ps to 14 ps at slow, 400 ps to 15 ps at slow_cold and 250 ps to 10 ps at fast. The
   three binary loads missed that by 85 ps (fast) to 187 ps (slow). The rebuilt cell has a thermometer decode and one
   load a code step behind lvt inverters. Tracking errors below are the schematic clock trim at trim 8 against
   those eye-centre shifts, from a deck built with the model bench's trim functions.

   1. Two lvt nodes and a standard-Vt output. Within 32 ps at tt, but at slow code 0 never switched (the clock
      peaked at 0.34 V) and at slow_cold its delay moved by 128 ps from edge to edge. One node that adds more than
      about 200 ps at slow does not settle within half a period, so the loads went onto three nodes.
   2. Three nodes behind the old standard-Vt restoring inverter and a sharpener. The code-7 delay grew by 120 ps and
      code 0 was dead at slow. The first lvt inverter now restores the RC node itself.
   3. Wide switches. Code 1 was 52 ps off at slow and 57 ps at slow_cold, and code 0 27 ps at fast, because the MIM
      corner adds to the drive spread, so the clock's shift spread over corners more than the front end's.
   4. Narrow switches on every load (80 ps of R·C). Fast came right, but code 2 was 110 ps off at slow and code 0
      did not settle at slow or slow_cold. With 30 ps and 45 ps of R·C, code 1 stayed 47 ps to 57 ps off at
      slow_cold.
   5. Load 2 and part of load 1 on the first node behind narrow switches, whose resistance rises when hot, loads 3
      to 7 on the last node behind wide ones, and load 1 split over two nodes. After two trims of load 2 and load 1b
      every code is within 22 ps at every corner (14.4 ps tt, 13.8 ps slow, 21.6 ps slow_cold, 22.0 ps fast). The
      trim rows still hold (largest step 9.21 ps at slow, smallest range 67.3 ps at fast).
   6. Stronger drivers on the last two nodes, to win back the 38 ps that the chain added to the code-7 delay at tt,
      gained nothing, because their gates load the node before them. The bench clock phase moved from 650 ps to
      612 ps instead.

Tracking nodes do not settle at slow, code 0, high trims (open)
   The first model bench run with the rebuilt trim (``signoff sim signoff/kaipra.toml model``, extracted gain core)
   stopped at slow: at code 0 the delay is 840 ps at trim 0 and about 1 ns at trim 11, and from trim 12 the clock
   loses edges (its swing falls to 1.28 V at trim 15). Every node of the chain slews there without settling, from the
   trim node (0.28 V to 1.39 V at trim 15) to the third tracking node. Code 0 needs 408 ps of tracking at slow over
   three nodes, and a node that adds more than about 140 ps there does not finish its edge within half a period.
   The model bench now reads a trim whose clock loses edges as a coin toss at that code and lists it
   (``lost_clock_trims``), and a delay near a whole period is read about its circular mean instead of splitting into
   values near 0 and near 1 ns. Code 0 has no opening at any corner, so training never reaches it. A fourth
   tracking node would cure it at the cost of about 50 ps more delay at code 7.

Tracking after the second release's front end
   The faster front end moves the eye less at the low codes. With the extracted core and the first release's trim
   the model bench read ``tracking_error_ps`` 21.2, 22.8, 14.2 and 31.7 ps (tt, slow, slow_cold, fast), with codes 0
   and 1 30 ps short of clock delay at fast. Load 2 (codes 0 and 1) grew 1.19 times, MIM and switch together, which
   gives 16.1, 22.8, 17.7 and 23.7 ps against the same eye-centre shifts (trim decks of the model bench's functions,
   scratch runs). A 1.3 times MIM behind the old switch gave 22.8 ps at fast but moved code 0 at slow_cold to
   22.2 ps, so it was not kept.

Bench clock phase after the faster front end
   The eye at the trained code moved about 45 ps earlier at tt, and at slow_cold the bench clock's sampling instant
   came within 0.20 UI of the late 1e-12 edge (the model's phase window read 145.3 ps early and -21.7 ps late). The
   earliest window is fast's (45.1 ps early), so the bench phase moved from 612 ps to 580 ps.

Demultiplexer
-------------

Weak master pass gate at slow_cold
   A scratch transient at slow_cold read one bit wrong when the data edge came only 180 ps before the capture clock,
   because the master's keeper overpowered a master node at 1.3 V. The master pass PMOS went from 0.42 um to
   0.84 um, which cut the capture setup time from 74 ps to 31 ps.

Lane
----

Bench clock phase
   The first lane run at tt sampled 230 ps after the eye centre and still read 0 errors in 153 bits, because the
   eye is open over about 0.9 UI. The trim delay at code 8 is 330 ps to 430 ps, more than first assumed. The bench
   clock phase was moved 225 ps earlier, which puts trim code 8 within 20 ps of the eye centre at tt.

Demultiplexer phase
   The slicer's clock-to-q (up to 0.47 ns at slow_cold) plus the trim delay (up to 0.43 ns) is close to the 0.5 ns
   first planned between the slicer clock and the demultiplexer's capture. The demultiplexer phases now start 1.2 ns
   after the bench slicer clock, in the middle of the latch's hold window at every corner.

Trim delay read a period low
   At code 0 the trimmed clock reaches the slicer 560 ps (tt) to 790 ps (slow_cold) after its bench edge, more than
   half a period, and the lane's delay measure rounded to the nearest bench edge, so it read -435.5 ps where the
   waveform gave 564.5 ps. The delay is now taken modulo the 1 ns period, and a test holds a 720 ps case.

Demultiplexer phase with the slower low codes
   With the graded front end the trim delay runs from 0.24 ns (fast, top code) to 0.79 ns (slow_cold, code 0), and
   with the slicer's clock-to-q the latch output changes up to 1.14 ns after the bench edge, too close to the
   1.2 ns capture. The demultiplexer phases now start 1.3 ns after the bench slicer clock.

Bench clock phase on the extracted core
   With the extracted gain core the front end's group delay at 500 MHz rose from 465 ps to 544 ps at slow, and the
   model bench at slow (``signoff sim``, bench clock at 525 ps) trained with both trims at 15, the end of their range,
   12 ps outside the 1e-12 eye on its early side. The eye centre there was about 200 ps after trim code 8, against
   about 50 ps at slow_cold, and the trim spans about 100 ps. The bench clock phase moved to 650 ps, between those
   extremes. The same run then trained at code 4 with trims 8 and 116 ps and 163 ps of margin to the 1e-12 edges.

Lane on bench clocks at the overload point, slow_cold (mended by the offset loop)
   ``make sweep-input-range`` ran the whole lane at both outer input points at every corner. Seven points were
   clean, and slow_cold at 201 uA pp on 168 uA (code 4, trims 8 and 8) made 25 errors in 152 bits with a 253 mV
   eye. The eye's best instant lies 80 ps before the bench clock's there, against 60 ps at 80 uA pp on 120 uA, and
   the fixed bench phase of 580 ps leaves only 10.4 ps of phase window on the late side at slow_cold at the nominal
   input.
   The pulse-width distortion there is 0.099 UI (``input_range``). With the loop that senses across the TIA's bank
   (Offset loop, fifth attempt) the same sweep made no error at any of the eight points, and the slow_cold
   overload point's eye is 339 mV at code 4 (``make sweep-input-range SWEEP_JOBS=4``, extracted core,
   ``doc/sweeps/input_range_lane.csv``). The recovered clock's lane is still to be run at this point.

Gain core layout
----------------

Array risers crossed every rail
   The first layout shorted ``code0`` to ``code2`` and ``vdd`` to the substrate, and LVS and extraction refused it.
   The met2-to-met1 crossing of the array's code risers was placed at the switch logic's own height in the array's
   frame, so its met1 ran through every rail. A met1 ground join in the post-amplifier column also crossed the output
   inverter's gate line. The channel edge is now passed in the caller's frame, and the transconductor's ground is
   bridged on met3.

Via enclosures, the lone reference resistor and tap contacts
   The next runs failed DRC on via enclosures, ``rpm.1a``, ``licon.7`` and ``m2.2``. The met2 drain straps ended
   0.055 um past their via1 and now run 0.32 um past the strap. A lone 0.35 um reference resistor needs 1.27 um of
   rpm, which is now drawn. Tap contacts are inset 0.12 um from the tap ends, and the channel's track pitch went from
   0.45 um to 0.5 um so that the via2 landings fit.

Array bias split three ways
   LVS found the array's bias in three pieces. The bias riser's met2 started above its gate-bus via1, and the bias
   MIM's met4 tab stopped short of its top plate. The riser now starts at the gate bus and the tab runs into the
   capacitor.

Top segment shorter than Magic allows
   Magic reads a res_high_po body 0.16 um shorter than its marker, so the TIA bank's 0.5 um top segment read 0.34 um
   and failed ``P+poly.1a`` (0.35 um). The kit's own Magic generator gives the same error at 0.5 um. Drawing 0.51 um
   cleared DRC but failed LVS by 2% against the schematic. The segment is now 0.52 um in both the schematic and the
   drawing, which the script reads from the schematic, and adds about 10 Ohm to the bank.

Bank wiring cost the slow corner its bandwidth
   The first layout that matched gave ``core_ac`` 1.073 GHz at slow, below 1.2 GHz. The deep n-well, its ring and the
   p-well of each bank were all at ``b``, which put 103 fF on ``out`` and 78 fF on ``tia_out``, and the leg resistors
   were aligned at the node end, so every leg ran up to 50 um of wire back to its switch. The resistors are now
   aligned at the switch end with a staircase for the node across their far heads, the deep n-well covers only the
   NMOS switches with its ring at ``vdd``, the PMOS switches have their own n-well at ``b``, each switch pair shares
   one drain column, wide switches are folded in two fingers, and the drain metal of the wide PMOS fingers covers
   only their first micron. Over those runs the slow-corner bandwidth went 1.073, 1.161, 1.178, 1.208, 1.221 and
   1.228 GHz. What is left on the signal nets is 7.8 fF on ``in``, 31 fF on ``tia_out``, 8.1 fF on ``mid1`` and 42 fF
   on ``out``.

Contact arrays off the grid and a strap on the wrong pins
   Contact arrays that started from unsnapped centres drew 0.165 um cuts; their start is now snapped to the 5 nm
   grid. A later run shorted ``tia_out`` to the switch gates ``on1`` to ``on7``, because the switch island's ``b``
   strap was measured from the slot origin instead of the device edge and landed on the last mirrored NMOS. The
   island now ends past the device edge, and the pin columns are snapped to the grid.

Wiring taken off the signal nets for the edge slicers
   Each step below was a whole ``signoff run signoff/kp_gain_core.toml`` on the first release's schematic, clean in
   both DRC decks and matched, with ``core_ac`` at slow on the extracted netlist and four slicers on ``sig``. From
   1.2265 GHz: inverter gate buses on poly and li with met1 only at the first gate (1.2338), channel tracks and
   stubs 0.14 um wide with landings only at vias (1.2442), bank wells that follow each switch with one body tap
   (1.2538), a 0.4 um track pitch (1.2579), met3 and met1 vdd shields over the switch-gate tracks (1.2709), and the
   MIM legs moved away from the stage (1.2781), 1.2795 GHz in all. A shield over the island channel too (1.2696) and
   folding every switch over 1.5 um (1.2744) were worse and were taken out. The switch gates are driven by minimum
   inverters and are not at AC ground near 1.2 GHz, so a leg's coupling to its switch gate costs more than the same
   capacitance to ground: in netlist experiments 3 fF to ground on every ``on`` node gave 8.6 MHz at slow. Stronger
   gate drivers would win more and are not built.

Redraw for the second release's stages
   The script now reads the stage unit counts, the array's units and leg weights and which bank legs carry a MIM
   from the schematic, and stops on a device it does not draw. The runs that failed on the way:

   * Drain met1 cut to 0.5 um left one mcon under the via1 (m1.6, via.5a); it runs at least 0.36 um.
   * Narrowed island rails left the source stubs at the old edge, and ``out`` lost every switch source and body in
     LVS. The narrow strip keeps the edge nearest the devices.
   * One tap at the far end of the 16 um post-amplifier island failed LU.2.1 and LU.3 (diffusion over 15 um from a
     tap), nwell.2a and nwell.4. The tap now sits in the rail over the widest switch within 15 um of every diffusion.
   * A single switch after a folded one left a 0.41 um gap that split the p-well (two NMOS bodies unmatched in LVS)
     and an m1.2 space at the ``b`` via; bridges now join neighbouring wells and the rail starts 0.6 um further out.
   * Switches 0.03 um apart in width left a well notch (nwell.2a); valleys in the outline are filled.
   * A met4 jog left a 0.05 um slot against a MIM's top plate (m4.2); the strip abuts the plate.
   * Reordering the island put the met4 bar off the node via (the MIM plates came off ``node`` in LVS), let a short
     leg's wire reach its own far head (leg 1 shorted to ``node``), and placed two bottom plates 1.12 um apart
     (capm.2b). The bar spans the via, such a leg moves nearer the stage, and MIMs are staggered by position.
   * A single switch followed by a folded one overlapped in the mirrored NMOS row, and the array's vss bus missed the
     decoupling MIM's vias once the array widened; both came with the larger stages and are fixed.

   The redrawn core is 213.8 um by 88.9 um and holds 1,736 fF of wiring, with 8.5 fF on ``in``, 28.9 fF on
   ``tia_out``, 9.2 fF on ``mid1`` and 44.3 fF on ``out`` (larger than after the wiring steps above because the
   stages grew). ``core_ac`` reads 1.804, 1.446, 1.671 and 2.207 GHz (tt, slow, slow_cold, fast) on the extraction
   against 1.533 GHz at slow on the schematic.

Benches and planted faults
--------------------------

A failed training voided the model bench, so a planted fault went uncaught
   The model bench was changed to raise when training ended without done. Under the planted one-unit filter
   capacitor, training at fast ends in fail (no lock), so the bench exited 1 and the row ``horizontal_opening`` had no
   value there instead of a failing one, and CI failed with the fault not caught (CI run of commit 154dc84, 2483 s). A
   training that fails is a result of the lane, not a broken bench. The bench now prints ``train_done = 0`` and the
   fail cause, takes its figures at the code the logic falls back to (code 7, mid trims), and prints no time to done,
   which leaves ``training_time`` without a value. A run of ``signoff sim ... model --corner fast`` on a patched copy
   then gave 0 UI of opening at code 7 (60 mV of wander), so ``horizontal_opening`` fails there.

Benches timed out on the extracted core
   The first whole ``signoff run`` with the extracted gain core, in the work tree with every core busy, stopped
   ``wander`` at its 30-minute limit in its code-0 settling run and the lane bench at its 20-minute limit during its
   two lane transients, so nine rows had no value. The extracted core adds about 940 capacitors, and a 10 ns piece of
   the lane transient took 44 s on the default solver against 34 s with KLU on an idle machine. The lane and
   ``wander`` decks now use KLU, and the wander, model and lane benches may take 60 minutes.


CI ran past its two hours
   The clean-clone CI of the commit that brought the extracted gain core took 6934 s on 8 cores here (rows 3631 s,
   planted faults 3111 s), and on the CI machine it did not finish within 7200 s. The extracted core adds about 510
   devices and 920 capacitors to every front-end deck, and device evaluation takes most of each time step. Four
   benches carried the cost. ``slicer_offset`` ramped its input over 200 clock cycles per code with the front end in
   the netlist (about 370 s a sample, 30 samples). ``wander`` ran two 6 us settling runs at 100 ps steps (about
   1900 s a corner), and the planted transconductor swap repeated it at two corners at a time. The model and lane
   benches each simulated the same 32 block decks at every corner. The fixes:

   * ``slicer_offset`` bisects the input difference in runs of two clock edges, stepping the source with ``alter``
     (about 60 s a sample). The first attempt removed the front end from the ramps with ``.if``, but ngspice then
     read the kit's parameters in file order and failed on ``rrdl``.
   * ``wander`` settles each code from 0.1 V off on the average photocurrent alone, with 1 ns steps, and then runs
     1.5 us of the 1100 pattern at 100 ps steps from where that left the filter (about 13 minutes a corner under
     load, against about 32). A first version ran the pattern at 1 ns steps, and its code-0 sink at tt settled at
     65.9 uA against 66.9 uA at 100 ps (residual 1.7% against 0.15%). A zero-amplitude pulse source meant to hold the
     step to 100 ps through the pattern changed nothing (1.9%). The pattern moves the filter again with a time
     constant of about 0.35 us at code 0, so 1.2 us of it in one run left the sink short as well. The split runs give
     3.17% and 0.17% at tt, against 3.18% and 0.13% from the 6 us runs. A loop that leaves more than half of the
     67 uA after the average-only run is reported there, so the planted transconductor swap costs under 3 minutes a
     corner.
   * The model and lane benches keep each block deck's table in ``build/characterisation`` under a hash of the
     deck and the files it includes, so the second bench at a corner copies what the first simulated. Four ngspice
     runs a bench instead of two then ran the machine out of memory: each block deck takes about 950 MB, the eight
     model and lane benches ran 32 of them, and the kernel killed decks of the model bench at every corner in a
     clean-clone CI run that had the 45-point lane sweep beside it. The benches are back at two runs each.

Benches shared their block simulations
   The model and lane benches kept each block deck's table in ``build/characterisation`` under a hash of the deck
   and its includes, so the second bench at a corner copied what the first had simulated. That is a cache between
   benches, which the sign-off does not allow, because a bench must simulate what it reads. The store is gone and
   each bench simulates its own 32 block decks. Alone on the machine the model bench at tt took 8 min 21 s
   (15.5 CPU minutes) and the lane bench at slow_cold 14 min 49 s (28.2 CPU minutes), with two ngspice runs each
   (``signoff sim`` runs in this work tree). The lane at slow_cold gave the same figures as with the store (8.70%
   model agreement at the top code, 3.848 pJ/bit).

CI past its hour once the benches stopped sharing
   The clean-clone CI run of commit 4f69aa2 (``bash .ci/run`` with an empty HOME, nothing else on the machine) took
   3,799 s, against the 60 minutes aimed at: specification rows 2,585 s, planted faults 1,085 s. The model and lane
   benches now simulate 32 block decks each at every corner, and the planted one-unit filter reruns the model bench
   at four corners, so twelve characterisations share the run. The eight pulse decks are half of each, at about
   55 s a deck alone on the machine and 126 s under CI's load. Their step limit went from 10 ps to 20 ps. At slow,
   code 4 and at tt, code 7 (hand runs of the pulse deck on CI's corner netlists) the pulse moved by at most 0.4 mV
   and 0.7 mV, the model's opening by 0.0017 UI and 0.0014 UI, the eye centre by 0.7 ps and 0.5 ps, and the PRBS7
   eye by 0.2 mV and 0.5 mV, while a deck took 39 s instead of 67 s. The clean-clone CI run of commit b86b005
   then gave a ``trim_tracking`` of 28.5 ps at slow_cold, against 22.0 ps and a 25 ps row. The figure is the eye
   centre's shift at code 1, a closed eye whose centre is the peak of a flat worst-case eye, and the coarser step
   moved that peak by 6.5 ps. The run was stopped and the step limit went back to 10 ps, so CI stays at the
   3,799 s of commit 4f69aa2, past the hour it aims at. Open: the model and lane benches need cheaper block decks
   (one deck stepping the codes with ``alter``, or shorter pulse windows) that keep the closed codes' eye centres
   where they are, or a tracking figure that does not rest on a closed eye's flat top.

CI past its CPU budget
   CI must stay within 45 minutes and 200 CPU-minutes on 8 cores. The clean-clone CI run of commit cc73974 took
   5,117 s and 505 CPU-minutes, with up to 16 ngspice runs at once on 8 cores. The costs were the twelve block
   characterisations (model and lane benches at four corners, and the one-unit filter fault's model bench at
   four), the two ngspice runs inside each model and lane bench, and the free runs of ``input_range`` and
   ``wander``. Each kind of block deck is now one ngspice run over the codes, the pulse decks run under
   truncation-error control, the model and lane benches run one ngspice run at a time, and ``input_range`` and
   ``wander`` run shorter, as the entries below give. The clean-clone run of commit bb1a379 took 1,850 s and
   151 CPU-minutes with at most 8 ngspice runs and 8.2 GB in use, and its rows and faults passed as before
   (extracted gain core, other cells schematic). Two
   earlier clean-clone runs of this work were stopped once they had failed (Eleven free periods were too few at
   slow, and a pending row for ``lane_distortion``, which was met and so failed the pending check).

Pulse decks on one copy of the front end
   To halve the pulse decks, one copy started at its operating point with no light, the threshold and the
   offset loop's integrator held at their values at the average light. At slow it moved code 0's pulse by 12.7 mV
   and code 7's by 1.6 mV against the two-copy deck, because four bits after the step from the average light the
   front end at code 0 is still settling (the all-zeros copy's slicer input moves 20 mV between 5 ns and 20 ns). The
   holds alone, on both copies, moved code 7 by 0.8 mV. Both are past the 0.5 mV that a pulse may move, so the two
   copies stay (scratch ngspice runs at slow, codes 0 and 7, on the b05d4aa run's netlist, extracted gain core
   with the other cells as schematics, against that run's own decks).

Pulse decks at a longer step
   With every step at the 10 ps limit the pulse decks were 60% of a corner's characterisation. A 20 ps limit moved
   code 7's pulse at slow by 0.71 mV and 40 ps by 3.4 mV. Tightening ngspice's truncation error (``trtol`` 0.05 under
   a 50 ps limit) puts short steps on the edges and long ones on the tail: 825 points instead of 2,435, and codes 0
   and 7 within 0.06 mV and 0.28 mV of the 10 ps decks. That was taken, with the codes stepped by ``alterparam`` in one
   run. Over the four corners every pulse stayed within 0.36 mV, the clock-trim delays within 0.04 ps and the noise
   exactly, and a corner's characterisation took 291 CPU-s to 324 CPU-s with the machine loaded (627 CPU-s to
   669 CPU-s before). The same ``trtol`` on the clock-trim decks cost more (443 CPU-s against 134 CPU-s at slow),
   because their clocks are edges throughout, so they keep the 10 ps limit. All are scratch runs of the block
   decks on the b05d4aa run's netlists (extracted gain core, other cells schematic).

A lane transient at a 20 ps step
   It saved 25% of the 213 CPU-s of a top-code lane run at tt but moved the trim delay by 1.3 ps, so the lane keeps
   its 10 ps limit (scratch run at tt, top code, on the b05d4aa run's netlist, extracted gain core).

Lane start at the free run's integrator alone
   With only the integrator and the threshold set from a free run, ``sig`` in the lane at fast, top code, still
   fell 3.6 mV a period and sat 3.1 mV under the threshold's start. Saving every front-end node showed why: the
   loop's input filter held 8 mV more at the start of the compared PRBS than in the free run's last period, because
   in the lane the PRBS follows the 1010 preamble and in the free run it follows the end of the last period (seven
   ones). The integrator took that in and fell 1.2 mV over 60 ns. Setting the loop's mirror and tail too (they settle
   over tens of nanoseconds at 0.15 uA) changed the figures by under 0.1 mV. A free run of the lane's whole pattern
   over and over, so that the PRBS follows the preamble there too, cut the drift to 0.6 mV to 0.85 mV a period, but
   that pattern holds more zeros than PRBS7 and put the integrator 3.6 mV away from the data's own point, a 9 mV to
   13 mV gap. The free run therefore stays on PRBS7 after the preamble, as the data holds it. See the lane's start
   (open) below for what is left. These are scratch lane and free runs at tt, slow_cold and fast on the b05d4aa
   run's netlists (extracted gain core, other cells schematic).

Eleven free periods were too few at slow
   The first clean-clone CI run of this lane start (commit 001019c, stopped once it had failed) ended the lane
   bench at slow, top code, with the integrator's remaining error at 0.248 mV against 0.2 mV. The loop is slowest at
   slow (ss, 105 °C), about 0.83 a period, not at slow_cold, where the scratch runs had been judged. The free run now
   takes fifteen periods, which leaves about 0.12 mV there.

Free runs with the slicers clocked throughout
   Twelve periods of free run with the two data slicers clocked took 321 CPU-s to 424 CPU-s, against the
   5 CPU-minutes a corner that both free runs may take. Held in reset the same run took 86 CPU-s and left the
   integrator within 1 uV (the loop senses across the TIA's bank, so the slicers do not reach it) and ``sig``'s
   period average within 0.15 mV. The slicers are now clocked over the last period only, from which the averages
   are taken (scratch runs at tt, slow_cold and fast on the b05d4aa run's netlists, extracted gain core).

The lane's start (open)
   Each lane run now starts from a free run of fifteen PRBS7 periods after the lane's preamble, with the
   integrator, the loop's mirror and tail at their last-period averages and the threshold at ``sig``'s. In the CI
   runs of commits e345068 and bb1a379 the free runs left the integrator 0.1 uV to 87 uV from where it settles,
   against 200 uV. The threshold starts 0.6 mV to 1.4 mV from ``sig``'s mean over the first compared period at
   tt, slow and slow_cold, but 3.0 mV and 3.1 mV at fast (top and trained codes), against the 2 mV of
   ``lane_threshold_gap``. ``sig``'s mean falls 0.85 mV (slow) to 3.6 mV (fast) a period over the compared bits,
   against 0.3 mV. Three starts were tried (Lane start at the free run's integrator alone, above). The cause is
   the 1010 preamble ahead of the compared PRBS. It leaves the loop's input filter off the data's own point, and
   the integrator follows for about 60 ns. The real slice, whose threshold is a 1 us low-pass of ``sig``, would
   show the same gap after such a preamble. The row stands on ``signoff/pending`` with its figure.
   ``lane_distortion`` is met at every corner (0.063 UI to 0.088 UI). Against the b05d4aa run, which started at
   the operating point, the lane's eye heights moved by 0.6 mV at most, the energy by 0.004 pJ/bit at most (5.074
   pJ/bit at tt either way), the model agreement rows by 0.27 points at most and the opening by 0.0007 UI at
   most, and every lane run still compared 152 bits with no error (CI run of bb1a379,
   ``doc/results/figure_moves.md``).

Shorter runs in input_range and wander
   To fit the CI budget, ``input_range``'s free run went from 23 PRBS7 periods to 12 under ``trtol`` 20 and its held
   run from three periods to two, and ``wander``'s settling runs from 4.5 us at 1 ns and 1.5 us at 100 ps to 3 us at
   up to 10 ns and 0.6 us at up to 500 ps. At each corner ``input_range`` fell from 476 CPU-s to 601 CPU-s
   to 189 CPU-s to 216 CPU-s, and ``wander`` from 331 CPU-s to 419 CPU-s to 91 CPU-s to 100 CPU-s, with every figure within its
   tolerance of the b05d4aa run (``signoff sim`` at the four corners on a scratch copy, extracted gain core
   with the other cells as schematics). These were tried and
   dropped. ``trtol`` 0.05 on the measured runs doubled their steps. A held run of 97.5 ns moved the distortion by
   0.002 UI, because its window cut different runs of bits. ``trtol`` 50 on the free run left ``sig``'s average
   0.76 mV off. A longer step limit, a start at the PRBS7 average light and holding the integrator for the first
   period saved nothing. Ten free periods left 126 uV and 176 uV at slow, where the loop is slowest, and moved
   ``range_residual`` by 0.12 points, so the run has 12. ``meas avg`` dropped the last part-step of a window that
   ends between time points and read the light 0.12% low, so the averages now use ``meas integ``. A first rule that
   floored each change at 5 uV inside the ratios failed the bench on settled ringing at tt overload and was replaced.

The input-range bench could not wait for the loop
   Letting the offset loop settle freely at each input point took two 1.5 us runs at a 20 ps step, 12 min 51 s at
   tt, because the overload point settles with about a 170 ns time constant. The bench now finds each point's
   operating point under PRBS7: it holds the filter node with a bench source, steps the held voltage by secant
   until sig's average over the pattern equals it, and measures the last PRBS7 period of a run held there. The DC
   loop gain was a poor guide (25.9 against 18.8 under PRBS7 at tt overload), releasing the filter 1.5 periods into
   the measured run kicked it by 0.4 mV and the sink by 3 uA, a 1 ns step read the overload eye 536 mV against
   571 mV at 20 ps, and two secant points left sig's average 103 mV off at fast overload (a false 16.5% residual).
   The deck takes up to four clamped secant steps, holds the filter through the measured run, and prints the
   remaining gap, so the loop's own ripple under PRBS7 is left to the ``wander`` rows.

Sweeps
------

Start from a discharged filter
   ``make sweep-discharged-start`` first simulated the whole slice, slicers and latches included, for 9 us at
   slow_cold. At about 2 CPU seconds a simulated nanosecond that was five hours, and it was stopped. The deck now runs
   the front end alone, on the average light with long steps while the loop is pinned (the filter read 0.204 V,
   0.522 V and 0.746 V at 1, 3 and 5 us against 0.205 V, 0.523 V and 0.747 V with a 1100 pattern), and then PRBS7,
   judging each bit at the slicer input against the 25 mV offset bound. From a discharged filter the sink starts at
   376 uA, and every bit is right from 6.35 us. SETTLE's default of 1024 cycles (4.1 us) would have started the
   top-code scan before that, so it is now 2048 (8.2 us).

Cold start judged with one corner's trim delay
   Run at every corner, the sweep still sampled each bit at the bench phase plus 476.9 ps, the code-7, trim-8
   clock-trim delay measured at slow_cold. The delay is 404.2 ps at tt, 518.3 ps at slow and 315.8 ps at fast, so at
   fast every bit would have been judged 161 ps late. Each run now simulates its own clock trim at code 7 and
   trim 8 in a short first transient, and the post-processor reads the delay from it (477.0 ps at slow_cold).

Sink settling judged against the photocurrent
   The sink counted as settled only within 2% of 67 uA. Under PRBS7 the loop settles at 63.7 uA at slow_cold and
   71.2 uA at fast (the chain's own offset), so those runs could never settle however long they ran. The sink is now
   judged within 2% of its own end value, with its distance from 67 uA in a column of its own, and the two starts of
   a corner must end within 2% of each other.

A filter charged to vdd starts slowest
   The SETTLE default of 2048 cycles (8.2 us) rested on one start from 0 V at slow_cold. From a filter charged to
   vdd the sink stays off while the filter discharges at about 0.1 V/us, and the slicer input is right only from
   10.0 us at slow and 11.1 us at slow_cold, with the sink settled at 11.3 us and 12.3 us
   (``make sweep-discharged-start``, eight runs, ``doc/sweeps/discharged_start.csv``). The wait before the first scan
   now has its own register, START_SETTLE, with a default of 8192 cycles (32.8 us), 20 us more than the slowest
   settling. SETTLE keeps 2048 cycles for the code changes.

Cold-start runs too costly with the pattern throughout
   The PRBS7 part of a cold-start run costs about 290 to 370 CPU seconds a simulated microsecond, against about
   11 s on average light at 1 ns steps, so a 14 us run with the pattern throughout would take well over an hour.
   Runs of 25 us on average light alone at every corner and start showed where the sink settles, and each run now
   starts PRBS7 0.8 us (1.5 us from vdd) before that point and ends 1.6 us after the sink settles, at 934 to
   1,669 CPU seconds a run.

Lane sweep points killed for memory
   ``make sweep-lane-corners`` ran 45 lane transients five at a time while a clean-clone CI run shared the machine.
   The CI run's model and lane benches then ran 32 block decks at once, and the kernel stopped six of the sweep's
   ngspice runs (ff at 1.8 V at every temperature and ff at 1.89 V and -40 C) and the model bench's decks at every
   corner of the CI run. signoff leaves a row out of its values file when any point gave it no value, so the table
   came out empty, and the sweep's script now reads each point's own log (``--logs``). The six points were run again
   on their own and are clean.

Discharged-start plan sized for the replica loop (open)
   The sweep's plan starts PRBS7 800 ns before the replica loop's error-free time at each corner and start. On the
   loop that senses across the TIA's bank (``python3 -m sweeps.discharged_start run -j 3``, 63 minutes, extracted
   core) the sink
   settles within 2.0 us to 5.7 us, two to three times sooner, and in six of the eight runs every bit already passes
   when the pattern starts, so those rows fail with "starts the pattern too late" and give only an upper bound on
   the error-free time. slow_cold and fast from 0 V give 5.61 us and 2.12 us. The fix is a plan whose pattern
   starts about 1 us before the new sink settling at each corner and start; it is not made, and
   ``doc/sweeps/discharged_start.csv`` holds the failed rows as they ran.

Crossed corners of the first release (listed, not mended)
   ``make sweep-crossed-corners`` runs each block's shortest bench at corners that cross the locked ones. The
   transimpedance falls to 62.9 dBohm (ss, -40 C) and 63.3 dBohm (ss, 105 C) with low resistors and capacitors, and to
   67.3 dBohm with fast transistors at 105 C and 1.71 V, against the 68 dBohm row. The TIA follows the res_high_po
   sheet resistance and each post-amplifier follows gm·R, with a gm that does not follow the poly resistor, so the
   gain falls about 7 dB from the high to the low resistor corner at slow. A bias that makes the post-amplifiers' gm
   follow 1/R would remove it, and is not built. At slow_cold the slicer takes 485 ps to decide 10 mV at code 0's
   common mode with the extracted core (0.766 V), past the 460 ps clock-high window (the open slicer item above).
   The code-span rows are held by the specification at tt alone, and judged against their tt limits they miss at
   most crossings: the lowest-code power over the top code's is 0.31 to 0.38 against 0.30 at five of the six
   crossings (0.34 at slow_cold), and the transimpedance change from the top to the lowest code is 2.6 dB (ff, 1.71 V,
   105 C, R and C low) and 2.1 dB (ff, 1.89 V, 105 C, R and C high) against 2 dB. Their cause has not been analysed;
   they are listed, not mended.
   The other figures met their limits at every crossing.

Crossed corners of the second release (listed, open)
   The first run of ``make sweep-crossed-corners SWEEP_JOBS=3 SWEEP_BENCH_JOBS=2`` on the second release's design
   (commit 2b8e34e, replica loop, 83 minutes) found the offset loop missing at most crossings: ``offset_removal``
   11.0% to 26.1% at six crossings, ``baseline_wander`` 16.5% and no ``input_range`` figure at ff, 1.89 V, 105 C with
   high R and C (the loop did not pull back under the pattern), and ``range_residual`` 24.8% with 0.19 UI of
   distortion at ff, 1.89 V, -40 C with high R and C. The loop closed on sig's average against a replica's trip
   point, and the post-amplifiers' compression moved that average differently at every corner.

   The sweep was run again on the loop that senses across the TIA's bank (df9e24d's cells, the six first crossings
   by the make target and the four sf and fs crossings by a second instance beside it, joined with
   ``--tabulate-only``; extracted core, other cells schematic). Now the offset loop's rows and the four range rows are met at all ten crossings
   (residual at most 1.9% and 2.0%, wander at most 3.4%), as are the bandwidth (1.43 GHz at least), noise
   (0.47 uA rms at most), trim and range-eye rows (126 mV at least). The slicer's offset rows need mismatch samples,
   which the sweep leaves out. The misses that remain are these.

   * The transimpedance at the ss low-resistor crossings, 64.6 dBohm (-40 C) and 64.9 dBohm (105 C) against
     68 dBohm (three attempts under "Gain over the resistor corners").
   * The slicer at code 0's common mode at the cold ss and sf crossings: ``slicer_decision`` decides 10 mV only
     after the clock's 460 ps high phase, 558 ps at slow_cold (0.752 V), 496 ps at ss, -40 C with low R and C, and
     563 ps at sf, -40 C, and at sf, -40 C the ``slicer_offset`` deck finds no decision at code 0 (0.636 V). The
     common mode fell when the replica went (see Lower common mode at code 0); with the replica loop only sf, -40 C
     missed (466 ps).
   * The code-span rows, which the specification holds at tt alone, judged against their tt limits. The
     lowest-code power ratio is 0.31 to 0.37 against 0.30 at four crossings and 0.31 at slow_cold, and the
     transimpedance change from the top to the lowest code 2.24 dB to 3.68 dB against 2 dB at three crossings and
     2.20 dB at slow_cold (3.68 dB at fs, 1.71 V, 105 C), against 2.05 dB to 4.06 dB at four crossings with the
     replica loop. At tt the change grew with the new operating point (see Transimpedance flatness over the
     codes).

     The cause is the one behind the transimpedance at the low-resistor crossings. At code 0 the always-on leg
     limits, so the resistor reference sets the current, while at the top code the legs are in triode and the
     inverters set it. The reference's current rises at low resistance and when hot, and the inverters' own current
     does not follow it. ``code_span`` at three crossings (``signoff sim sweeps/crossed_corners.toml code_span``,
     extracted gain core, on da59650) shows this. At ss, -40 C, low R and C the code-0 power was 27% above
     slow_cold's in the sweep's table and the top code's 13%. At fs, 1.71 V, 105 C each post-amplifier's gain was
     1.88 at code 0 and 1.55 at the top code, so code 0 carries 3.7 dB more transimpedance. At sf, 1.71 V, -40 C the
     gains were 1.26 and 1.51, and code 0 carries 3.3 dB less. The TIA moved 0.4 dB at both. The banks follow 1/gm
     from code to code as tt has it, so they hold the gain where the two currents keep tt's ratio and nowhere else.
     No attempt at these rows has been made. A reference that follows the unit inverter's own current (a unit
     inverter at its trip point as the reference diode) would keep that ratio, and it would take a redraw of the gain
     core's arrays.

Clock recovery
--------------

The oscillator's figures in this section come from scratch decks and drafts of ``benches/clocking.sp`` run by hand
at the corner named; the final bench's figures are in the README.

Ring latched from a one-node start
   With the cross-coupled pairs at a third of the main inverters, a ring started by ``.ic`` on one node settled in
   its common-mode latch, both rails of a stage equal, and never ran. The pairs are now half the main inverters.

Coarse mirror ratios sagged with the current
   The coarse bits switch legs inside a chain of five mirrors, so each bit multiplies the current by a fixed ratio.
   With 1 x 1 um units the ratios fell as the diodes' voltages rose, and the step into coarse code 16 came out at
   11.8 % against about 5 % for the others. Units of 2 x 4 um hold the ratios, and bit 4 moved from 19/6 to 22/7
   because its step then came out at 0.45 of the fine range.

Fine range read wrong with the fine code switched within a run
   The 511 steered fine drains jolt the fine bias when the code changes, and it takes about 70 ns to recover, so a
   frequency taken after a code change within one transient was off. The bench now gives every code its own
   operating point and transient.

Frequencies timed on the buffered clock
   Periods timed on ``clk0`` scattered by a few hundred ppm, because its edges are too fast for the 20 ps step to
   place. The bench times the periods on a ring node.

A fine current sweep over all 512 codes
   A ``.dc`` sweep over every fine code resolved about 0.3 uA on the total, more than one fine unit, and took 24 s.
   The bench now takes each fine bit's current alone with vring held, at reltol 1e-7, which gives all nine possible
   step values, and checks their sums against direct points at the carry codes.

Proportional response two periods long
   At tt, half of the proportional step arrived about 2.0 ns after the vote, and the edge sample to the ring's
   change took 2.66 ns (fast) to 3.20 ns (slow) through ``kp_bbpd`` against the 2 ns budget, with the period
   first moving the wrong way for about 0.5 ns. A dumped proportional leg's drain sat near 0.57 V, one threshold
   above ground. Steered to ``vring`` it had to charge 2 fF to 3 fF by 0.6 V, more charge than its 0.65 uA
   delivers in a nanosecond, and it took that charge from ``vring`` first. Toggled at 250 MHz, the votes then
   slowed the ring by more than a whole step on average in both directions. Idle legs now dump into ``vdump``,
   which a five-transistor follower holds about 13 mV above ``vring`` from ``vdd``. With a weak follower tail
   (m=2) ``vdump`` sat 40 mV off and drifted for several ns (2.05 ns at tt). With the drains held, the steering
   switches' channel charge still kicked the ring the wrong way by 0.25 ps to 0.33 ps a vote (1.77 ns at tt,
   1.98 ns at slow). Smaller dump switches of two or three units compensated only the late direction, and an lvt
   dummy overshot three times the other way. A standard-threshold dummy on ``vring`` for each switch, gated like
   the dump switch, gives the charge back. The ``vring`` capacitor went from 12 x 12 um to 6 x 6 um, since at the
   full size slow reached 1.92 ns and with none the ring's supply rippled 6 mV. The latency bench
   (``make proportional-latency``) then gives 1.35 ns (fast) to 1.82 ns (slow). The fine legs keep dumping to
   ground, because at fine code 0 they dump about 66 uA, far more than a small follower can take.

Operating points at fast
   At fast the bench's operating point did not converge at the 54th of its 64 coarse runs, and ngspice fell back
   to a transient operating point that ran for over six minutes. The ring had been started by ``.ic`` on one node
   and vring. Every ring node now starts at full swing, rails apart, so the operating point has no cross-coupled
   pair to balance, and the fast corner runs through.

Clock trim at bw_code 0 on the ring's clock
   At slow and slow_cold the data clock trim at trim 8 and ``bw_code`` 0 gave no edge at all when the ring drove
   it, so the ``clocking`` bench could not measure the clock spacing at the lowest code there. The trim's RC node
   swung only 0.11 V to 1.37 V and the lvt tracking chain with all seven code loads never crossed. With the bench
   clocks' source (50 ohm, 40 ps edges, 50% duty) the same trim gave a full-swing clock. The ring's ``clk0`` at slow
   was high for 406 ps of its 997 ps period (41% duty). Each side of a buffer's level shifter pulls down about 70 ps
   after its ring edge but pulls up only once the other side has fallen, some 85 ps later at slow. With an ideal
   clock into one trim at slow and code 0, 50% duty in gave 54.4% out, 49% gave 39% and 47.5% no edge, so the trim
   needs the clock's duty a little above half. Four attempts at the buffer failed in scratch decks at slow: cross
   pairs at the drive and output nodes with the old sizes (47.7%, no edge at code 0), a PMOS-mirror
   differential-to-single-ended stage (46.1%, no edge), the shifter's pull-up in series with a ring-gated PMOS
   (38.9%) and an NMOS cross pair on the level nodes (38% to 43%). The fix ties the two drive nodes of each stage
   with a cross-coupled inverter pair at 1.5 times halved drive inverters, so they switch together, and widens the
   output PMOS to 7.2 um. The clocks then come out at 50.3% to 51.8% over the corners and 0.9 GHz to 1.1 GHz, and
   the bench measures the spacing at every corner. The oscillator's supply current rose by 13% to 19%. At slow_cold
   and 1.11 GHz the trim at code 0 still passes no edge, and at slow its spacing at code 0 moves by about 10 ps with
   the cycles measured, because the trim's nodes never fully settle there. The trim at ``bw_code`` 0 is the weak
   point of the ring's clock path and the first place to look when the ring's buffers change.

Proportional path does not hold the phase
   In the first three ``make proportional-loop`` runs at tt (commits 110c031 and 75b03eb) the phase kept moving
   earlier to the end of the run and looked like a drift with no cause. The fourth run (commit d20e73e, ring started
   from all its nodes, 400 bits) began 0.252 UI late and moved earlier at a nearly steady 850 ppm through the eye's
   centre to -0.09 UI at 215 ns. Its vote waveforms show why: both banks voted late on about half of the periods
   and never early until the phase reached about -0.05 UI, and only at -0.08 UI did early and late balance. So the
   loop was pulling in at its slew limit all along, and the point it pulls to lies about 0.09 UI before the centre
   that the run measures. That centre is half a UI from ``sig``'s crossings of the threshold, and the phase is the
   data clock's edge at its slicer, while the slicer samples about 35 ps (0.07 UI) after its clock edge (scratch
   deck at tt: a 100 mV step of 100 ps edges on ``inn`` flips the decision when it crosses 30 ps to 40 ps after the
   clock's 50% point). The edge slicer's balance and the data slicer's sampling instant move alike, so the loop
   settles with the data sampled near the eye's centre. The 400-bit run was too short to show it: from 0.25 UI on
   this scale the pull-in covers about 0.34 UI, about 200 ns at the slew limit, and the lock figure needs 40 more
   periods after it. The run now carries 640 bits, and on commit 8c968ea's cells it locked 101 ns after the data
   and settled at -0.064 UI with 4.5 ps rms of dither.

Proportional loop's start taken from the bench clock phase
   The first ``make proportional-loop`` run aimed the ring a quarter UI late from the bench clocks' sampling phase
   (580 ps after a bit's start plus the trim's delay) and began 0.114 UI late instead. The eye's centre from the
   free run's crossings of the threshold lies about 68 ps from that estimate. The start is now taken from the free
   run's crossings. The second run measured 0.164 UI at its first edge and the third 0.371 UI with the same aim.
   The cause was the ring's start. The runs set ``.ic`` on ``xslice.xdco.ring0p``, a node that ``kp_ring_dco``
   does not have (its nodes are ``ring_p0`` to ``ring_n3`` and ``vring``), and ngspice ignores an ``.ic`` on a
   missing node without a word. The noiseless ring then left its metastable point on round-off, at a phase that
   differed between the short run that aims the data and the long run itself. The run now starts all nine ring
   nodes at alternating rails, as the clocking bench does, and stops with an error when the cell lacks any of them.

Phase detector's late data bit missed the flop
   The first ``kp_bbpd`` gave 3 wrong votes at tt and 13 to 15 at slow with the data trims at 0 and 15. The next
   data bit, which arrives last, went through a shared, heavily loaded inverter (97 ps) and a minimum AOI (87 ps),
   and the master's NOR rose so slowly that its keeper restored the old value; at slow the falling bit needed
   235 ps against 84 ps available. The bit now has its own complement inverters at twice the size, picks between
   one-hot terms of the other two bits in an AOI22 at three times with two fingers, and the flops' clocks come two
   inverter pairs after the pin. Its setup margin is then 59 ps at slow, the least of any corner, and the latency
   1.32 ns at most (scratch decks with ideal clocks through the clock trims, trims 0/15 and 15/0).

Divider on the falling edge, and its odd copy
   Counting on the falling edge of the even data clock put the phases 0.74 ns into the data latches' window and
   3 ps to 17 ps before the edge latches next changed. The counter now takes the rising edge through six delay
   inverters. At slow and slow_cold with the trims at 15 and 0 the odd copy lost the race to its keeper with
   0.4 ns available and came a period late; it now has its own inverter, closes on a later clock complement and
   has a slave pass PMOS three times the NMOS. The light phase buffers ran about 30 ps early against
   ``phase_even0`` and got a long-channel middle stage.

Phase detector and divider in every code run
   With the latches, phase detector and divider simulated in every one of the bench's 79 runs, the bench took
   382 CPU-s at tt against 183 CPU-s without them, even with their clocks held still in the code runs, because
   ngspice evaluates every device at every step. Their load on the data clocks is one minimum inverter each, so
   the bench carries it as 2 fF on each data clock.

Phase loads in every code run
   With the four clock trims and their slicers on the ring in all 80 of its runs, the ``clocking`` bench took
   188 CPU-s at slow (``signoff sim`` by hand, other work on the machine), and its planted fault reruns it at
   every corner, which left CI 2 CPU-minutes under its budget. In a scratch deck at slow, twelve coarse runs took
   24.5 s with the loads and 6.0 s without them, and holding the loads' supply at 0 V saved nothing (29.3 s),
   since ngspice evaluates every device at every step. The code sweep now runs on the ring alone, and a second
   deck with the loads takes the proportional step, the current and the spacing at the code that the sweep found
   and checks that the loads move the ring by less than a fine step (200 ppm) there. With a bare 45 fF on each
   clock output the check failed at fast (396 ppm) and slow_cold (290 ppm), because the trim's input inverter
   loads the buffer more than its gate capacitance. Each phase now drives a copy of that inverter into 150 fF,
   and the loads move the ring by -110 ppm (fast) to 60 ppm (tt). The bench took 55 CPU-s to 72 CPU-s a corner,
   against 183 CPU-s to 312 CPU-s before (``signoff sim`` by hand, one corner at a time).

Ring frequencies read 0.2% low at a 20 ps step
   On the ring with the ``vdump`` follower, ``make proportional-loop`` at tt slipped cycles: the phase passed the
   point where the earlier ring had settled and kept moving earlier at about 850 ppm against the proportional
   path's pull, to -0.5 UI at 300 ns (commit c57a6ff, code 12/178). The latency bench's run with no vote had the
   ring at 1.00204 GHz at that code, where the ``clocking`` bench had read 0.99998 GHz. The difference was the
   transient's largest step. The latency deck at tt read 1.00022 GHz at 20 ps, 1.00170 GHz at 10 ps, 1.00212 GHz at
   5 ps and 1.00224 GHz at 2 ps, and the ring alone read 1.00004 GHz at 20 ps and 1.00213 GHz at 5 ps. The bench's
   20 ps step therefore put every frequency about 0.2% low, about nine fine codes, and the loop's ring ran that far
   fast at the code the bench called nearest 1 GHz. The earlier ring locked only because its votes, toggling, slowed
   it by about a step on average (``Proportional response two periods long``). The bench now takes every
   transient at a 5 ps step (about 1.5 times the CPU), which leaves about 120 ppm against 2 ps, and its tt code
   moved to 12/168. The same step had made the loads seem to pull the ring by up to 320 ppm; at 5 ps they pull it
   10 ppm. The proportional-loop run keeps its 10 ps step, which reads about 400 ppm slower than 5 ps, inside the
   proportional path's pull.

Coarse runs that kept their first codes
   The first runs of the ``clocking`` bench at a 5 ps step at slow and slow_cold ran over ten minutes and printed
   "alterparam: too many args" after every transient but the first, and every run read the first run's period
   (a scratch copy of the slow deck). The coarse loop counted its fine code in a control vector named ``fine``,
   like the deck's node, and after a transient the name no longer held one number, so the runs kept the codes
   they had. At 20 ps the same deck showed no such error. The loop's vector is now ``fine_code``, and the runs
   step their codes at every corner with no such error.

Logic
-----

Timing at 250 MHz on the slow Liberty
   The stock flow on the first RTL ended at -7.5 ns of setup slack at ss, 1.60 V, 100 C: a popcount and a ripple
   saturating add behind each PRBS checker (full adders of 0.8 ns to 1.3 ns each there) in one 4 ns cycle. Turning
   off the kit's adder map gave -3.6 ns, and registering the error increments ahead of the adders -1.9 ns after
   placement. Synthesis on the typical Liberty chose or3 and or4 cells of about 1 ns each at slow, so it maps on the
   slow Liberty without cells of four series PMOS (-1.2 ns). The default port buffer cost 0.5 ns on every bus input
   and is now buf_4. Training's window ends, checker counts and time-out compare were registered one at a time
   (-0.93, -0.74, -1.06, -0.61 and -0.20 ns after the clock tree). Routed wires then cost another 0.25 ns at slow,
   and the first complete attempt stopped in detailed routing with 693 violations at 20 minutes, at -0.42 ns after
   global routing.
   ORFS read no clock period from the SDC, which sets it through a variable, so ABC mapped with no delay target; it
   now gets 4000 ps. At a placement density of 0.50 instead of 0.60, with start and reseed registered, a staged
   read port, one-hot training states and a registered any-error flag from each bank checker, the routed logic has
   +0.024 ns of setup slack at slow and no routing violation (detailed routing converged in seven iterations). The
   read stage keeps the least margin.

The model bench's cycle check after start was registered
   With start registered, training begins one cycle after the write from which the bench counts, and the model
   bench failed at every corner with TRAIN_CYCLES one below its own count (46,975 against 46,976 at tt). The logic
   bench had been told, the model bench's check had not. Both now expect exactly one cycle more on the bench's side,
   and ``training_time`` takes the bench's count, from the start write to the fall of busy.

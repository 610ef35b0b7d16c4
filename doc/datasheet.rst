KAIPRA receive slice datasheet
==============================

KAIPRA is the 2 Gb/s NRZ receive slice of an active optical cable, for SKY130 at 1.8 V (1.71 V to 1.89 V) from
-40 °C to 105 °C. Photodiode current enters one pad. An inverter front end amplifies it to a single-ended voltage
at the slicer input, and two half-rate slicers with their latches and 1:4 demultiplexers hand eight bits every
4 ns to the logic, which forms a 32-bit word at 62.5 MHz. This release holds the transistor blocks of the whole data
path as schematics. The logic, the layout and training are not built yet (``signoff/pending`` lists them).

Front end
---------

The front end is a variable-bandwidth, power-scalable inverter chain after the thesis "A Variable Bandwidth,
Power-Scalable Optical Receiver Front-End" (P. P. Dash, Concordia University, 2013), sections 3.5 (TIA design),
3.7 (post-amplifier design), 3.8 (offset compensation) and 3.9 (PMOS array and resistive bank). A self-biased lvt inverter TIA drives two
inverter Cherry-Hooper post-amplifiers. Each of the three gain stages runs from its own virtual supply, fed by a
``kp_current_array`` (an always-on PMOS and three binary-weighted PMOS) and has its own ``kp_feedback_bank``
(res_high_po segments switched by lvt transmission gates). One 3-bit code, ``bw_code``, drives every array and
every bank. At code 7 every header is on and every bank is at its lowest resistance, which gives the widest
bandwidth. At code 0 only the always-on headers conduct, the virtual supplies drop, and the banks raise their
resistance so that the transimpedance stays within 2 dB while the power falls to about a quarter (0.23 at tt in
the CI run whose figures the README gives, on the schematic).

Every inverter of the chain, and the offset loop's replica, is a whole number of copies of one unit inverter
(lvt NMOS 1.35 um at L 0.15 um, lvt PMOS 6.075 um at L 0.35 um): seven in the TIA, one in each post-amplifier's
transconductor and five in its output inverter. Inverters with other finger widths trip several millivolts apart,
and the post-amplifiers would multiply that into an offset that the offset loop then removes as if it were light.

The chain inverts once: more light lowers the slicer input. ``kp_offset_loop`` low-pass filters the slicer input
through a res_xhigh_po resistor and a 3.2 pF MIM capacitor (100 units of 4 x 4 um), compares the filtered node
with a trip-point replica on the second post-amplifier's virtual supply, and sinks the average photocurrent
(40 uA to 120 uA) from the TIA input. Its closed-loop time constant is about 200 ns at tt (a hand run of the
schematic front end with a 5 uA step, not repeated by CI). The filtered node is also
the slicers' threshold, so each slicer compares the signal with its own average.

Sampling
--------

Each bank has a ``kp_clock_trim`` buffer, a ``kp_slicer``, a NAND ``kp_sr_latch`` and a ``kp_demux4``. The clock trim
drives a res_high_po resistor into a node loaded by four binary-weighted groups of 4 x 4 um MIM units, switched by
``trim[3:0]``, and a second node loaded by three MIM groups switched by the inverse of ``bw_code``, so that the
clock follows the front end's extra group delay at lower codes. Each slicer takes the threshold on ``inp`` and the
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
     - slicer input (second post-amplifier output), about 0.93 V average at tt and 0.87 V at slow_cold
   * - threshold
     - out
     - offset loop's filtered node, the slicers' threshold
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

Bench clocking
--------------

The lane bench (``kaipra/lane.py``) feeds every clock through 50 ohm with 40 ps edges. The bench clock edge of the
even slicer comes 525 ps after the start of the bit it samples at the laser drive, so that trim code 8 samples the
centre of the eye at tt and the top code. This one phase serves every corner. The demultiplexer phases start 1.2 ns
after the bench slicer clock, which is the middle of the latch's 1 ns hold window at every corner.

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
   * - kp_tia
     - in out vdd_stage vss
     - ``cells/kp_tia.spice``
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

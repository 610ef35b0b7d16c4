* kp_offset_loop: passive offset loop with replica-referenced sink
.subckt kp_offset_loop sense tia_in threshold vdd_stage vdd vss

* low-pass filter
* sets the closed-loop time constant near 200 ns with the loop gain
XRF sense threshold vss sky130_fd_pr__res_xhigh_po w=0.35 l=165
* The capacitor is 100 equal 4 x 4 um MIM units, counted with m= because the kit's mult= scales only mismatch in ngspice.
XCF threshold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=100

* trip-point replica
* One unit of the post-amplifier's inverter, a seventh of its output inverter. A copy with other finger
* widths or counts trips elsewhere, and the loop would null sig to that point.
XMRN trip trip vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 mult=1
* same 4.5:1 as every stage
XMRP trip trip vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.075 nf=1 ad=1.762 as=1.762 pd=12.73 ps=12.73 mult=1
* The chain's compression lifts sig's average above its zero-current level, by up to 33 mV at code 0
* and up to 16 mV at code 7. About 9 uA into the replica lifts its trip by 22 mV at code 0 and 10 mV at
* code 7 at tt, because the replica's own gm follows the code, and so centres the residual.
XMI trip pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* tail bias
* about 9 uA
XRB pbias vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=17
XMB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* twice the reference
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* comparator
* PMOS pair into an NMOS mirror, so at balance the sink's gate sits at the mirror diode's gate and the
* sink carries eight times half the tail over corners. XRSH sets the gain between the two halves.
XMA drive threshold tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XMBB mirror trip tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XMC mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMD drive mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* about 150 kOhm, loop gain 8 to 20
XRSH drive mirror vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
* An 80 ns pole that keeps pair and mirror noise out of the sink. More capacitance costs phase margin at ff.
XCG drive vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=15

* start-up guard
* When the sink takes more than the photocurrent plus the TIA's array current, the TIA's virtual supply
* collapses, sig falls and the loop would hold the sink on. The TIA input then sits some tenths of a volt
* below the trip point, and XMG empties the tail into tia_in, which turns the sink off. XMX puts XMG's gate one
* threshold above the trip point, so in normal operation XMG passes only XMX's 0.2 uA.
XMXB gate_guard pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMX gate_guard gate_guard trip vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* minimum size, under 1 fF on the TIA input
XMG tail gate_guard tia_in vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* sink
* Twelve 1 um fingers of the mirror unit, about 80 uA with sig at the trip point at tt, so that 40 uA to 168 uA
* of average light keep the comparator within about 20 mV of balance. Pairs of fingers share a drain, which
* keeps the junction at the pad under that of eight separate units.
XMS tia_in drive vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 m=1

* wire estimate
Cw_threshold threshold vss 10f
* wire estimate
Cw_tia_in tia_in vss 2f
* wire estimate
Cw_trip trip vss 1f
* wire estimate
Cw_pbias pbias vss 1f
* wire estimate
Cw_tail tail vss 1f
* wire estimate
Cw_drive drive vss 2f
* wire estimate
Cw_mirror mirror vss 1f
* wire estimate
Cw_gate_guard gate_guard vss 1f

.ends kp_offset_loop

* kp_offset_loop: passive offset loop with replica-referenced sink
.subckt kp_offset_loop sense tia_in threshold vdd_stage vdd vss

* low-pass filter
* sets the closed-loop time constant near 200 ns with the loop gain
XRF sense threshold vss sky130_fd_pr__res_xhigh_po w=0.35 l=165
* The capacitor is 100 equal 4 x 4 um MIM units, counted with m= because the kit's mult= scales only mismatch in ngspice.
XCF threshold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=100

* trip-point replica
* One unit of the post-amplifier's inverter, a fifth of its output inverter. A copy with other finger
* widths or counts trips elsewhere, and the loop would null sig to that point.
XMRN trip trip vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 mult=1
* same 4.5:1 as every stage
XMRP trip trip vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.075 nf=1 ad=1.762 as=1.762 pd=12.73 ps=12.73 mult=1

* tail bias
* about 10 uA from vdd
XRB vdd nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=17
* long channel for a steady mirror
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* Twice the reference for a 20 uA tail. One finger, because this bin at nf=2 fails the BSIM model check.
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1

* comparator pair
* near weak inversion, gm/ID about 20 at 9 uA each
XM1 drive threshold tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 mult=1
XM2 spill trip tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 mult=1
* about 1 V at half the tail, so the pair balances near 75 uA of sink at tt
XRL1 vdd drive vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.5
XRL2 vdd spill vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.5
* Keeps bias, pair and resistor noise out of the sink above 2 MHz. Its 75 ns pole also holds the sink nearly still
* through a 32-bit run, which is most of why the wander stays small. More capacitance costs phase margin at ff.
XCG drive vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=20

* sink
* short and narrow for about 1 fF of drain at the pad, still 160 uA at slow within the drive range
XMS tia_in drive vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1

* wire estimate
Cw_threshold threshold vss 10f
* wire estimate
Cw_tia_in tia_in vss 2f
* wire estimate
Cw_trip trip vss 1f
* wire estimate
Cw_nbias nbias vss 1f
* wire estimate
Cw_tail tail vss 1f
* wire estimate
Cw_drive drive vss 2f
* wire estimate
Cw_spill spill vss 1f

.ends kp_offset_loop

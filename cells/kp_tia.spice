* kp_tia: self-biased inverter TIA core
.subckt kp_tia in out vdd_stage vss

* Seven copies of the post-amplifier's transconductor inverter rather than one wide pair, because a
* pair with other finger widths trips 5 mV to 12 mV away and the post-amplifiers multiply that about
* four times at sig. Seven units also draw what the second post-amplifier and the loop replica draw
* together, so the two headers drop alike.
* gm about 7.3 mS at tt, loop gain near 7 with the 2 kOhm bank
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=7 mult=7
* 4.5 times the NMOS width, as in the post-amplifier
XMP out in vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.075 nf=1 ad=1.762 as=1.762 pd=12.73 ps=12.73 m=7 mult=7

* wire estimate
Cw_out out vss 3f

.ends kp_tia

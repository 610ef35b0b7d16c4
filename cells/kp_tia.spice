* kp_tia: self-biased inverter TIA core
.subckt kp_tia in out vdd_stage vss

* Nine copies of the chain's unit inverter rather than one wide pair, because a pair with other
* finger widths trips 5 mV to 12 mV away and the post-amplifiers multiply that at sig.
* Nine units, not seven, because the TIA's own pole set the chain's bandwidth at slow, and a lower
* bank to speed it up lets the offset loop settle in its latched state. With eleven units the
* operating point at sf, -40 C and code 2 fell into that state.
* gm about 7.8 mS at tt
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=9 mult=9
* 4.5 times the NMOS width, as in the post-amplifier
XMP out in vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.075 nf=1 ad=1.762 as=1.762 pd=12.73 ps=12.73 m=9 mult=9

* wire estimate
Cw_out out vss 3f

.ends kp_tia

* kp_tia: self-biased inverter TIA core
.subckt kp_tia in out vdd_stage vss

* gm about 7.5 mS at tt, loop gain near 7 with the 2 kOhm bank
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 mult=1
* twice the NMOS width puts the trip point near 0.8 V
XMP out in vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 mult=1

* wire estimate
Cw_out out vss 3f

.ends kp_tia

* kp_postamp: inverter Cherry-Hooper gain stage
.subckt kp_postamp in mid out vdd_stage vss

* transconductor
* Two copies of the chain's unit inverter. The TIA and the output inverter are whole copies of it too
* (m=), because another finger width or count trips at another point.
* Two units, so the bank can be half as long for the same gain, which moves the stage's pole up.
* gm about 1.7 mS at tt, gain near 1.7 with the 1.3 kOhm bank
XMNA mid in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=2 mult=2
* The PMOS is 4.5 times the NMOS, not twice, so that its bend matches the near-threshold NMOS at slow
* cold. At 2:1 the stage rectified the data swing and the offset loop sank about 13 uA less than the
* photocurrent. The trip point moves up to about 0.9 V.
XMPA mid in vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.075 nf=1 ad=1.762 as=1.762 pd=12.73 ps=12.73 m=2 mult=2

* transimpedance stage
* seven units, 1/gm near 165 Ohm keeps mid a low-impedance node against the doubled transconductor
XMNB out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=7 mult=7
* seven units of the transconductor's PMOS
XMPB out mid vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.075 nf=1 ad=1.762 as=1.762 pd=12.73 ps=12.73 m=7 mult=7

* wire estimate
Cw_mid mid vss 2f
* wire estimate
Cw_out out vss 3f

.ends kp_postamp

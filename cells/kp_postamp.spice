* kp_postamp: inverter Cherry-Hooper gain stage
.subckt kp_postamp in mid out vdd_stage vss

* transconductor
* gm about 1.1 mS, gain near 1.65 with the 2 kOhm bank
XMNA mid in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 mult=1
* same 2:1 ratio as the TIA, so the trip points match
XMPA mid in vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 mult=1

* transimpedance stage
* 1/gm near 180 Ohm keeps mid a low-impedance node
XMNB out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 mult=1
* same 2:1 ratio as the TIA
XMPB out mid vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 mult=1

* wire estimate
Cw_mid mid vss 2f
* wire estimate
Cw_out out vss 3f

.ends kp_postamp

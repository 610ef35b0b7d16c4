* kp_postamp: inverter Cherry-Hooper gain stage
.subckt kp_postamp in mid out vdd_stage vss

* transconductor
* gm about 1 mS sets a gain of 1.6 with the bank
XMNA mid in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* same 2:1 ratio as the TIA, so the trip points match
XMPA mid in vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1

* transimpedance stage
* low 1/gm at mid keeps the inner pole above 4 GHz
XMNB out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 mult=1
* same 2:1 ratio as the TIA
XMPB out mid vdd_stage vdd_stage sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 mult=1

* wire estimate
Cw_mid mid vss 2f
* wire estimate
Cw_out out vss 3f

.ends kp_postamp

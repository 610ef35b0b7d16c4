* kp_current_array: reference-biased PMOS header for one gain stage
.subckt kp_current_array vdd vdd_stage code0 code1 code2 vss units=7

* The legs are counted in unit inverters (units=9 for each stage), so every unit runs at the same current
* at every code. A parameter rather than m= on the instance, because m= would also copy the reference
* and the decoupling.

* bias reference
* about 21 uA at tt, four leg weights' worth
XRREF bias vss vss sky130_fd_pr__res_high_po w=0.35 l=59
* four weights in parallel, so each leg weight mirrors a quarter of the reference
XMREF bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
* holds the bias to vdd against the legs' gate coupling
XCB bias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1

* legs, in weights of 1.2 um per unit
* always on, three weights of seventeen
XML0 vdd_stage bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={3*units}
XML1 vdd_stage gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={2*units}
XML2 vdd_stage gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={4*units}
XML3 vdd_stage gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={8*units}

* leg gates, bias when the bit is set and vdd when clear
* static, minimum size
XMNI0 code0_n code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI0 code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* lvt, so it still passes the bias at slow cold
XMPS0 gate0 code0_n bias vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPU0 gate0 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* wire estimate
Cw_code0_n code0_n vss 1f
* wire estimate
Cw_gate0 gate0 vss 3f

XMNI1 code1_n code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI1 code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMPS1 gate1 code1_n bias vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPU1 gate1 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* wire estimate
Cw_code1_n code1_n vss 1f
* wire estimate
Cw_gate1 gate1 vss 3f

XMNI2 code2_n code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI2 code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMPS2 gate2 code2_n bias vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPU2 gate2 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* wire estimate
Cw_code2_n code2_n vss 1f
* wire estimate
Cw_gate2 gate2 vss 3f

* local decoupling
* 3.6 pF, needed most at code 0 where the header is weakest
XC0 vdd_stage vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
XC1 vdd_stage vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
* wire estimate
Cw_bias bias vss 3f
* wire estimate
Cw_vdd_stage vdd_stage vss 5f

.ends kp_current_array

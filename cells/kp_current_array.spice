* kp_current_array: coded PMOS header for one gain stage
.subckt kp_current_array vdd vdd_stage code0 code1 code2 vss

* alone at code 0, about a quarter of the top-code current
XMP0 vdd_stage vss vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* binary weight, all on keeps the drop under 50 mV at slow cold
XMP1 vdd_stage gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 mult=1
XMP2 vdd_stage gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 mult=1
XMP3 vdd_stage gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 mult=1

* gate drive, active low
* static, minimum size
XMNI0 gate0 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI0 gate0 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* wire estimate
Cw_gate0 gate0 vss 3f
XMNI1 gate1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI1 gate1 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* wire estimate
Cw_gate1 gate1 vss 3f
XMNI2 gate2 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI2 gate2 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* wire estimate
Cw_gate2 gate2 vss 3f

* local decoupling
* 3.6 pF, needed most at code 0 where the header is weakest
XC0 vdd_stage vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
XC1 vdd_stage vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1
* wire estimate
Cw_vdd_stage vdd_stage vss 5f

.ends kp_current_array

* kp_feedback_bank: switched res_high_po feedback resistor
.subckt kp_feedback_bank a b code0 code1 code2 vdd vss

* Switch bodies are tied to the b side (isolated p-well over deep n-well, own n-well).
* With bodies at the rails both devices sit near threshold at the 0.8 V bias.
* always-in leg, sets the code-0 resistance
XRBASE a b vss sky130_fd_pr__res_high_po w=0.69 l=9.49

* leg 0, 23.33 kOhm
XR0 a leg0 vss sky130_fd_pr__res_high_po w=0.35 l=22.45
* under 10% of the leg at slow cold
XMN0 leg0 code0 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMP0 leg0 code0_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
* wire estimate
Cw_leg0 leg0 vss 1f

* leg 1, 11.67 kOhm
XR1 a leg1 vss sky130_fd_pr__res_high_po w=0.35 l=10.74
* under 10% of the leg at slow cold
XMN1 leg1 code1 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMP1 leg1 code1_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* wire estimate
Cw_leg1 leg1 vss 1f

* leg 2, 5.83 kOhm
XR2 a leg2 vss sky130_fd_pr__res_high_po w=0.35 l=4.89
* under 10% of the leg at slow cold
XMN2 leg2 code2 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMP2 leg2 code2_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* wire estimate
Cw_leg2 leg2 vss 1f

* switch drive
* static, minimum size
XMNI0 code0_n code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI0 code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* wire estimate
Cw_code0_n code0_n vss 2f
XMNI1 code1_n code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI1 code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* wire estimate
Cw_code1_n code1_n vss 2f
XMNI2 code2_n code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI2 code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* wire estimate
Cw_code2_n code2_n vss 2f

.ends kp_feedback_bank

* kp_feedback_bank: switched res_high_po feedback resistor
.subckt kp_feedback_bank a b code0 code1 code2 vdd vss

* Each switch has its bodies tied to its b side (NMOS in an isolated p-well over
* deep n-well, PMOS in its own n-well). With the bodies at the rails, both devices
* would sit near threshold at the 0.8 V stage bias.

* always-in leg, sets the code-0 resistance
XRBASE a b vss sky130_fd_pr__res_high_po w=0.69 l=5.82

* leg 0, 36.05 kOhm
XR0 a leg0 vss sky130_fd_pr__res_high_po w=0.35 l=35.21
* under 10% of the leg at slow cold
XMN0 leg0 code0 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMP0 leg0 code0_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
* wire estimate
Cw_leg0 leg0 vss 1f

* leg 1, 18.02 kOhm
XR1 a leg1 vss sky130_fd_pr__res_high_po w=0.35 l=17.12
* under 10% of the leg at slow cold
XMN1 leg1 code1 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMP1 leg1 code1_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
* wire estimate
Cw_leg1 leg1 vss 1f

* leg 2, 9.01 kOhm
XR2 a leg2 vss sky130_fd_pr__res_high_po w=0.35 l=8.08
* under 10% of the leg at slow cold
XMN2 leg2 code2 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1
XMP2 leg2 code2_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 mult=1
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

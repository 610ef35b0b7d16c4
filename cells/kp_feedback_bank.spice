* kp_feedback_bank: switched res_high_po feedback resistor
.subckt kp_feedback_bank a b code0 code1 code2 vdd vss
+ ltop=2 wtop=2 lbase=5.82 wbase=0.69 l0=35.21 l1=17.12 l2=8.08 wsw0=1.5 wsw1=3 wsw2=6

* The resistance is the top segment in series with the base leg and the switched legs in parallel.
* Each stage sets its own lengths: the TIA's legs trim a few percent of a long top segment, and a
* post-amplifier's legs span the whole range with a short top segment.

* Each switch has its bodies tied to its leg side, the NMOS in an isolated p-well over deep n-well and
* the PMOS in its own n-well. With the bodies at the rails, both devices would sit near threshold at
* the 0.8 V stage bias.

* top segment
XRTOP a node vss sky130_fd_pr__res_high_po w={wtop} l={ltop}

* always-in leg, sets the code-0 resistance
XRBASE node b vss sky130_fd_pr__res_high_po w={wbase} l={lbase}

* binary legs, switches at most 10% of their leg at slow cold
XR0 node leg0 vss sky130_fd_pr__res_high_po w=0.35 l={l0}
XMN0 leg0 code0 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw0} nf=1 ad={0.29*wsw0} as={0.29*wsw0} pd={2*wsw0+0.58} ps={2*wsw0+0.58} mult=1
XMP0 leg0 code0_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw0} nf=1 ad={0.29*wsw0} as={0.29*wsw0} pd={2*wsw0+0.58} ps={2*wsw0+0.58} mult=1
XR1 node leg1 vss sky130_fd_pr__res_high_po w=0.35 l={l1}
XMN1 leg1 code1 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw1} nf=1 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58} mult=1
XMP1 leg1 code1_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw1} nf=1 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58} mult=1
XR2 node leg2 vss sky130_fd_pr__res_high_po w=0.35 l={l2}
XMN2 leg2 code2 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw2} nf=1 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58} mult=1
XMP2 leg2 code2_n b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw2} nf=1 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58} mult=1

* switch drive
* static, minimum size
XMNI0 code0_n code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI0 code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMNI1 code1_n code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI1 code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMNI2 code2_n code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI2 code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1

* wire estimate
Cw_node node vss 1f
* wire estimate
Cw_leg0 leg0 vss 1f
* wire estimate
Cw_leg1 leg1 vss 1f
* wire estimate
Cw_leg2 leg2 vss 1f
* wire estimate
Cw_code0_n code0_n vss 2f
* wire estimate
Cw_code1_n code1_n vss 2f
* wire estimate
Cw_code2_n code2_n vss 2f

.ends kp_feedback_bank

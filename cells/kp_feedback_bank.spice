* kp_feedback_bank: thermometer-switched res_high_po feedback resistor
.subckt kp_feedback_bank a b code0 code1 code2 vdd vss
+ ltop=2 wtop=2 lbase=5.82 wbase=0.69 l1=100 l2=100 l3=100 l4=100 l5=100 l6=100 l7=100
+ wsw1=1 wsw2=1 wsw3=1 wsw4=1 wsw5=1 wsw6=1 wsw7=1

* The resistance is the top segment in series with the base leg and seven switched legs in parallel.
* The code is decoded to a thermometer (leg k is in at codes k and above), so every code gets its own
* resistance. Binary legs cannot follow the stage gm, which goes about as the square root of a header
* current that itself compresses at the top codes.

* Each switch has its bodies tied to the stage side, the NMOS in an isolated p-well over deep n-well
* and the PMOS in its own n-well. With the bodies at the rails, both devices would sit near threshold
* at the 0.8 V stage bias.

* top segment
XRTOP a node vss sky130_fd_pr__res_high_po w={wtop} l={ltop}

* always-in leg, sets the code-0 resistance
XRBASE node b vss sky130_fd_pr__res_high_po w={wbase} l={lbase}

* switched legs
* Each switch takes at most 10% of its leg at slow cold at the top of its stage's swing (1.0 V at sig).
* The first two legs carry a minimum MIM across their resistor, so the feedback capacitance grows up to code 2
* and then holds. That damps the peaking at the middle codes while the bandwidth still rises with the code.
* One fixed capacitor across the bank would also slow code 0, and MIMs on legs 3 and 4 cost 0.07 GHz at slow.
XR1 node leg1 vss sky130_fd_pr__res_high_po w=0.35 l={l1}
XMN1 leg1 on1 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw1} nf=1 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58} mult=1
XMP1 leg1 off1 b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw1} nf=1 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58} mult=1
XC1 node leg1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
XR2 node leg2 vss sky130_fd_pr__res_high_po w=0.35 l={l2}
XMN2 leg2 on2 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw2} nf=1 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58} mult=1
XMP2 leg2 off2 b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw2} nf=1 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58} mult=1
XC2 node leg2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
XR3 node leg3 vss sky130_fd_pr__res_high_po w=0.35 l={l3}
XMN3 leg3 on3 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw3} nf=1 ad={0.29*wsw3} as={0.29*wsw3} pd={2*wsw3+0.58} ps={2*wsw3+0.58} mult=1
XMP3 leg3 off3 b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw3} nf=1 ad={0.29*wsw3} as={0.29*wsw3} pd={2*wsw3+0.58} ps={2*wsw3+0.58} mult=1
XR4 node leg4 vss sky130_fd_pr__res_high_po w=0.35 l={l4}
XMN4 leg4 on4 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw4} nf=1 ad={0.29*wsw4} as={0.29*wsw4} pd={2*wsw4+0.58} ps={2*wsw4+0.58} mult=1
XMP4 leg4 off4 b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw4} nf=1 ad={0.29*wsw4} as={0.29*wsw4} pd={2*wsw4+0.58} ps={2*wsw4+0.58} mult=1
XR5 node leg5 vss sky130_fd_pr__res_high_po w=0.35 l={l5}
XMN5 leg5 on5 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw5} nf=1 ad={0.29*wsw5} as={0.29*wsw5} pd={2*wsw5+0.58} ps={2*wsw5+0.58} mult=1
XMP5 leg5 off5 b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw5} nf=1 ad={0.29*wsw5} as={0.29*wsw5} pd={2*wsw5+0.58} ps={2*wsw5+0.58} mult=1
XR6 node leg6 vss sky130_fd_pr__res_high_po w=0.35 l={l6}
XMN6 leg6 on6 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw6} nf=1 ad={0.29*wsw6} as={0.29*wsw6} pd={2*wsw6+0.58} ps={2*wsw6+0.58} mult=1
XMP6 leg6 off6 b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw6} nf=1 ad={0.29*wsw6} as={0.29*wsw6} pd={2*wsw6+0.58} ps={2*wsw6+0.58} mult=1
XR7 node leg7 vss sky130_fd_pr__res_high_po w=0.35 l={l7}
XMN7 leg7 on7 b b sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wsw7} nf=1 ad={0.29*wsw7} as={0.29*wsw7} pd={2*wsw7+0.58} ps={2*wsw7+0.58} mult=1
XMP7 leg7 off7 b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wsw7} nf=1 ad={0.29*wsw7} as={0.29*wsw7} pd={2*wsw7+0.58} ps={2*wsw7+0.58} mult=1

* thermometer decode, static and minimum size
* code 1 and above
XMP1A off1_p1 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP1B off1_p2 code1 off1_p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP1C off1 code0 off1_p2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN1A off1 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN1B off1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN1C off1 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* code 2 and above
XMP2A off2_p1 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP2B off2 code1 off2_p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN2A off2 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN2B off2 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* code 3 and above
XMP3A off3_p1 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP3B off3 code1 off3_p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP3C off3 code0 off3_p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN3A off3 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN3B off3 code1 off3_n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN3C off3_n1 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* code 4 and above
XMP4 off4 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN4 off4 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* code 5 and above
XMP5A off5 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP5B off5_p1 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP5C off5 code0 off5_p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN5A off5 code2 off5_n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN5B off5_n1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN5C off5_n1 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* code 6 and above
XMP6A off6 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP6B off6 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN6A off6 code2 off6_n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN6B off6_n1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* code 7
XMP7A off7 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP7B off7 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP7C off7 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN7A off7 code2 off7_n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN7B off7_n1 code1 off7_n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN7C off7_n2 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* switch gates
XMPI1 on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI1 on1 off1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI2 on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI2 on2 off2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI3 on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI3 on3 off3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI4 on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI4 on4 off4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI5 on5 off5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI5 on5 off5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI6 on6 off6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI6 on6 off6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI7 on7 off7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI7 on7 off7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1

* wire estimate
Cw_node node vss 2f
* wire estimate
Cw_leg1 leg1 vss 1f
* wire estimate
Cw_leg2 leg2 vss 1f
* wire estimate
Cw_leg3 leg3 vss 1f
* wire estimate
Cw_leg4 leg4 vss 1f
* wire estimate
Cw_leg5 leg5 vss 1f
* wire estimate
Cw_leg6 leg6 vss 1f
* wire estimate
Cw_leg7 leg7 vss 1f
* wire estimate
Cw_off1 off1 vss 2f
* wire estimate
Cw_off2 off2 vss 2f
* wire estimate
Cw_off3 off3 vss 2f
* wire estimate
Cw_off4 off4 vss 2f
* wire estimate
Cw_off5 off5 vss 2f
* wire estimate
Cw_off6 off6 vss 2f
* wire estimate
Cw_off7 off7 vss 2f
* wire estimate
Cw_on1 on1 vss 2f
* wire estimate
Cw_on2 on2 vss 2f
* wire estimate
Cw_on3 on3 vss 2f
* wire estimate
Cw_on4 on4 vss 2f
* wire estimate
Cw_on5 on5 vss 2f
* wire estimate
Cw_on6 on6 vss 2f
* wire estimate
Cw_on7 on7 vss 2f

.ends kp_feedback_bank

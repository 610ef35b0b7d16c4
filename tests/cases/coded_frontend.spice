* coded_frontend: one-pole transimpedance and supply current looked up by bw_code, with a fixed sink
.param coded_zt0=4k coded_zt1=4k coded_zt2=4k coded_zt3=4k coded_zt4=4k coded_zt5=4k coded_zt6=4k coded_zt7=4k
.param coded_current0=1m coded_current1=1m coded_current2=1m coded_current3=1m
.param coded_current4=1m coded_current5=1m coded_current6=1m coded_current7=1m
.param coded_pole=2g coded_gain=2 coded_sink_overdrive=0.35

.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

* code from the three bits
Bcode code vss v = (v(code0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(code1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(code2,vss) > 0.5*v(vdd,vss) ? 4 : 0)
Bzt zt vss v = v(code) < 0.5 ? {coded_zt0} : v(code) < 1.5 ? {coded_zt1} : v(code) < 2.5 ? {coded_zt2}
+ : v(code) < 3.5 ? {coded_zt3} : v(code) < 4.5 ? {coded_zt4} : v(code) < 5.5 ? {coded_zt5}
+ : v(code) < 6.5 ? {coded_zt6} : {coded_zt7}

* TIA, first stage and a second stage behind one pole; the TIA takes zt over the two stage gains, so the
* drop from the pad (held at 0.9 V) to tia_out is zt / gain^2 times the photocurrent
Vsense pad vss 0.9
Btia tia_out vss v = 0.9 - v(zt) / ({coded_gain}*{coded_gain}) * i(Vsense)
Bpost1 post1_out vss v = 0.9 + {coded_gain} * (v(tia_out) - 0.9)
Rpole post1_out pole 1k
Cpole pole vss {1 / (2 * 3.141592653589793 * 1k * coded_pole)}
Bsig sig vss v = 0.9 + {coded_gain} * (v(pole) - 0.9)

* supply draw
Bsupply vdd vss i = v(code) < 0.5 ? {coded_current0} : v(code) < 1.5 ? {coded_current1}
+ : v(code) < 2.5 ? {coded_current2} : v(code) < 3.5 ? {coded_current3} : v(code) < 4.5 ? {coded_current4}
+ : v(code) < 5.5 ? {coded_current5} : v(code) < 6.5 ? {coded_current6} : {coded_current7}

* nets the deck prints, drawing nothing from vdd
Xcore post1_out vdd vss coded_core
Estage_post2 vdd_stage_post2 vss vdd vss 0.5
Emid2 mid2 vss sig vss 1
Vthreshold threshold vss 0.9
Xoffset tia_out pad sig threshold vdd vss kp_offset_loop
.ends

* the gain core's inner nets, where the deck finds them
.subckt coded_core post1_outer vdd vss
Estage_tia vdd_tia vss vdd vss 0.5
Estage_post1 vdd_post1 vss vdd vss 0.5
Emid1 mid1 vss post1_outer vss 1
.ends

.subckt kp_offset_loop sense tia_in sig threshold vdd vss
* Sink with a fixed gate and its own drain supply, off the sensed pad.
Vdrive drive vss {0.4 + coded_sink_overdrive}
Vdrain drain vss 0.9
XMS drain drive vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
.ends

* square law, 500 uA/V^2 times the overdrive squared
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
msky130_fd_pr__nfet_01v8_lvt d g s b square_law w=10u l=1u
.model square_law nmos level=1 vto=0.4 kp=100u lambda=0
.ends

.subckt kp_slicer inp inn clk outp outn vdd vss
Routp outp vss 1meg
Routn outn vss 1meg
.ends

* loop_frontend: linear transimpedance and bank, an ideal integrator with finite gain and a square-law sink
* in a closed offset loop
.param loop_zt=4k loop_bank=2k loop_gain=10 loop_overdrive=0.4 loop_filter_tau=1u loop_sign=1 loop_kick=0

.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

* The pad is held at 0.9 V and the sink drains its own supply. tia_out and sig fall with the photocurrent
* less the sink's current, over the bank and over the whole transimpedance.
Vsense pad vss 0.9
Vdrain drain_supply vss 0.9
Vsink drain_supply sink_drain 0
Btia tia_out vss v = 0.9 - {loop_bank} * (i(Vsense) - i(Vsink))
Bsig sig vss v = 0.9 - {loop_zt} * (i(Vsense) - i(Vsink))

Rsupply vdd vss 1k
Xoffset tia_out sink_drain sig threshold vdd vss kp_offset_loop
.ends

.subckt kp_offset_loop sense tia_in sig threshold vdd vss

* threshold, a low-pass of sig
Rthreshold sig threshold 1meg
Cthreshold threshold vss 1p

* Integrator with a DC gain of loop_gain from the drop across the bank (0.9 V less sense) to drive, and a
* time constant of loop_filter_tau. loop_sign=-1 reverses it, and loop_kick pushes a current into drive
* once the transient starts.
Bintegrator vss drive i = {loop_sign * loop_gain / 1meg} * (0.9 - v(sense))
Rintegrator drive level 1meg
Vlevel level vss {0.4 + loop_overdrive}
Cintegrator drive vss {loop_filter_tau / 1meg}
Bkick vss drive i = time > 0 ? {loop_kick} : 0
XMS tia_in drive vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
.ends

* square law, 500 uA/V^2 times the overdrive squared
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
msky130_fd_pr__nfet_01v8_lvt d g s b square_law w=10u l=1u
.model square_law nmos level=1 vto=0.4 kp=100u lambda=0
.ends

* slicer inputs
.subckt kp_slicer inp inn clk outp outn vdd vss
Cinp inp vss 1f
Cinn inn vss 1f
Routp outp vss 1meg
Routn outn vss 1meg
.ends

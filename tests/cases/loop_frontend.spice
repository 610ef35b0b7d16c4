* loop_frontend: linear transimpedance with an ideal filter and a square-law sink in a closed offset loop
.param loop_zt=4k loop_trip=0.9 loop_overdrive=0.4 loop_drive_gain=5 loop_filter_tau=1u loop_sign=1

.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

* The pad is held at 0 V and the sink drains its own supply. Sig falls with the photocurrent less the sink's current.
Vsense pad vss 0
Vdrain drain_supply vss 0.9
Vsink drain_supply sink_drain 0
Bsig sig vss v = {loop_trip} - {loop_zt} * (i(Vsense) - i(Vsink))

Rsupply vdd vss 1k
Xoffset sig sink_drain threshold vdd vdd vss kp_offset_loop
.ends

.subckt kp_offset_loop sense tia_in threshold vdd_stage vdd vss

* filter
Rfilter sense threshold 1meg
Cfilter threshold vss {loop_filter_tau / 1meg}

* The sink's gate rises as the filter falls below the trip point, so the loop pulls back; loop_sign=-1 reverses it.
Bdrive drive vss v = 0.4 + {loop_overdrive} + {loop_sign} * {loop_drive_gain} * ({loop_trip} - v(threshold))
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

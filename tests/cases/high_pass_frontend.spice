* high_pass_frontend: transimpedance with a first-order high-pass, an ideal integrator, a square-law sink
* and a low-pass threshold
.param frontend_zt=4k frontend_sign=-1 frontend_droop_tau=200n
.param frontend_gain_above=1 frontend_gain_below=1
.param offset_drive_op=0.65 offset_filter_tau=1u offset_sink_overdrive=0.35 offset_sink_overdrive_code0=0.35
.param offset_threshold_tau=1

.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

* transimpedance and high-pass
Vsense pad vss 0
Hgain gain vss Vsense {frontend_sign * frontend_zt}
Chigh_pass gain high_pass {frontend_droop_tau / 1k}
Rhigh_pass high_pass vss 1k

* Different gains above and below the resting level make a run of ones and a run of zeros droop by
* different shares of the swing, which is what the worst-case pick needs.
Bsig sig vss v = 0.9 + {frontend_gain_above}*max(v(high_pass), 0) + {frontend_gain_below}*min(v(high_pass), 0)

Rsupply vdd vss 1k
* The loop's sense pin carries bit 0 of the code here, so the sink can differ between codes 0 and 7.
Xoffset code0 pad sig threshold vdd vss kp_offset_loop
.ends

.subckt kp_offset_loop sense tia_in sig threshold vdd vss

* integrator node, a filter from a fixed level
Vdrive_source drive_source vss {offset_drive_op}
Rdrive drive_source drive 1k
Cdrive drive vss {offset_filter_tau / 1k}

* threshold, a low-pass of sig that holds still at the default time constant
Rthreshold sig threshold 1k
Cthreshold threshold vss {offset_threshold_tau / 1k}

* Sink with a fixed gate and its own drain supply. Its drain sits off the sensed pad, which is held at 0 V.
Bgate gate vss v = 0.4 + (v(sense,vss) > 0.9 ? {offset_sink_overdrive} : {offset_sink_overdrive_code0})
Vdrain drain vss 0.9
XMS drain gate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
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

* kp_sr_latch: NAND set-reset latch
.subckt kp_sr_latch set_n reset_n q q_n vdd vss
XMP1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* kp_sr_latch: NAND set-reset latch
.subckt kp_sr_latch set_n reset_n q q_n vdd vss

* The set and reset inputs drive the bottom NMOS of each stack. On top, the
* input gate capacitance would depend on the held state and shift the
* slicer threshold with the previous bit.
* q = nand(set_n, q_n)
XMP1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ q drives 5 fF of demultiplexer input and the other NAND
XMP2 q q_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ same as the set device
XMN1 q q_n stack_q vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ stack of two, twice the unit
XMN2 stack_q set_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ stack of two, twice the unit

* q_n = nand(reset_n, q)
XMP3 q_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ mirror of the q side
XMP4 q_n q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ mirror of the q side
XMN3 q_n q stack_qn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ mirror of the q side
XMN4 stack_qn reset_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ mirror of the q side

* wire estimates
Cw_q q vss 1f
Cw_q_n q_n vss 1f
Cw_stack_q stack_q vss 0.5f
Cw_stack_qn stack_qn vss 0.5f

.ends kp_sr_latch

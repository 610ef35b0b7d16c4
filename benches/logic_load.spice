* logic_load: one standard-cell-sized inverter input on a demultiplexer output
.subckt logic_load a vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=1
Cw_a a vss 3f
Cw_y y vss 1f
.ends logic_load

* kp_input_esd: pad clamp diodes to both rails
.subckt kp_input_esd pad vdd vss

* pad to vss, with the clamp below about 120 fF at the 0.8 V pad bias
XDDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=110 perim=42

* The clamp to vdd is the drain junction of an off PMOS.
* We avoid diode_pd2nw_05v5 because its tiny series resistance, with the anode
* off ground, leaves ngspice with 15 uA steps of round-off current at the pad.
XMPU pad vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 mult=1

.ends kp_input_esd

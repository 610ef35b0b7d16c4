* kp_input_esd: pad clamp diodes to both rails
.subckt kp_input_esd pad vdd vss

* about 60 fF each at the 0.8 V pad bias
XDUP pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=80 perim=36
XDDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=80 perim=36

.ends kp_input_esd

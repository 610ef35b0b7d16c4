.subckt kp_gain_core in out code0 code1 code2 vdd vss
.ends

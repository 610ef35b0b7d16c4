* resistor_frontend: a lone resistor at the pad, read out by a noiseless unity buffer
.param frontend_resistance=1k

.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss
Rpad pad vss {frontend_resistance}
Esig sig vss pad vss 1
Vthreshold threshold vss 0.9
.ends

.subckt kp_slicer inp inn clk outp outn vdd vss
Routp outp vss 1meg
Routn outn vss 1meg
.ends

* sampling_slicer: ideal sampling comparator with a set input offset, and an ideal NAND latch
.param slicer_offset=0

.subckt kp_slicer inp inn clk outp outn vdd vss

* track while the clock is low, hold while it is high
Barmed armed vss v = 0.5 + 0.5*tanh((v(clk,vss) - v(vdd,vss)/2) / 20m)
Btrack vss held i = (1 - v(armed))*(v(inp,inn) - v(held,vss))
Chold held vss 1p

* decide on the held difference less the offset
Bdecide decide vss v = 0.5 + 0.5*tanh((v(held,vss) - {slicer_offset}) / 0.1m)
Boutn outn_drive vss v = v(vdd,vss)*(1 - v(armed)*v(decide))
Boutp outp_drive vss v = v(vdd,vss)*(1 - v(armed)*(1 - v(decide)))
Routn outn_drive outn 1k
Routp outp_drive outp 1k
Coutn outn vss 10f
Coutp outp vss 10f
.ends

.subckt kp_sr_latch set_n reset_n q q_n vdd vss
Bq q_drive vss v = v(vdd,vss)*(1 - (0.5 + 0.5*tanh((v(set_n,vss) - v(vdd,vss)/2) / 50m))*(0.5 + 0.5*tanh((v(q_n,vss) - v(vdd,vss)/2) / 50m)))
Bq_n q_n_drive vss v = v(vdd,vss)*(1 - (0.5 + 0.5*tanh((v(reset_n,vss) - v(vdd,vss)/2) / 50m))*(0.5 + 0.5*tanh((v(q,vss) - v(vdd,vss)/2) / 50m)))
Rq q_drive q 1k
Rq_n q_n_drive q_n 1k
Cq q vss 10f
Cq_n q_n vss 10f
.ends

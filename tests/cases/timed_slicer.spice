* timed_slicer: ideal sampling comparator with an offset, hysteresis, set decision times and a lowest
* common mode below which it never decides, and an ideal NAND latch
.param slicer_offset=0 slicer_hysteresis=0 slicer_lowest_common=0
.param slicer_time_one=80p slicer_time_zero=80p

.subckt kp_slicer inp inn clk outp outn vdd vss

* track while the clock is low, hold while it is high
* The switch-over takes a few ps, symmetric about mid-supply, so that the bench's time step resolves it.
Barmed armed vss v = 0.5 + 0.5*tanh((v(clk,vss) - v(vdd,vss)/2) / 100m)
Btrack vss held i = (1 - v(armed))*(v(inp,inn) - v(held,vss))
Chold held vss 1p

* last decision, for the hysteresis
* It follows a hard copy of the decision, because following decide itself would slide towards zero.
Blast vss last i = v(armed)*(0.5 + 0.5*tanh((v(decide,vss) - 0.5) / 10m) - v(last,vss))
Clast last vss 1p

* decide on the held difference, only above the lowest common mode
Bable able vss v = 0.5 + 0.5*tanh(((v(inp,vss) + v(inn,vss))/2 - {slicer_lowest_common}) / 1m)
Bdecide decide vss v = 0.5 + 0.5*tanh((v(held,vss) - {slicer_offset} - {slicer_hysteresis}*(1 - 2*v(last,vss))) / 0.1m)
Boutn outn_drive vss v = v(vdd,vss)*(1 - v(armed)*v(able)*v(decide))
Boutp outp_drive vss v = v(vdd,vss)*(1 - v(armed)*v(able)*(1 - v(decide)))

* each output crosses mid-supply RC ln 2 after the clock, and is precharged within a few ps
Routn outn_drive outn 1k
Coutn outn vss {slicer_time_one / 0.6931471805599453 / 1k}
Bprecharge_n vss outn i = (1 - v(armed))*(v(vdd,vss) - v(outn,vss)) / 10
Routp outp_drive outp 1k
Coutp outp vss {slicer_time_zero / 0.6931471805599453 / 1k}
Bprecharge_p vss outp i = (1 - v(armed))*(v(vdd,vss) - v(outp,vss)) / 10
.ends

.subckt kp_sr_latch set_n reset_n q q_n vdd vss
Bq q_drive vss v = v(vdd,vss)*(1 - (0.5 + 0.5*tanh((v(set_n,vss) - v(vdd,vss)/2) / 50m))*(0.5 + 0.5*tanh((v(q_n,vss) - v(vdd,vss)/2) / 50m)))
Bq_n q_n_drive vss v = v(vdd,vss)*(1 - (0.5 + 0.5*tanh((v(reset_n,vss) - v(vdd,vss)/2) / 50m))*(0.5 + 0.5*tanh((v(q,vss) - v(vdd,vss)/2) / 50m)))
Rq q_drive q 1k
Rq_n q_n_drive q_n 1k
Cq q vss 10f
Cq_n q_n vss 10f
.ends

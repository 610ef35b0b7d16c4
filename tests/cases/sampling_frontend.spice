* sampling_frontend: ideal front end that sets the common mode by code, and an ideal sampling slicer
* whose offset follows the common mode and whose decision takes a set time for each sign
.param frontend_vcm_code0=0.6 frontend_vcm_code7=0.9
.param slicer_offset_code0=0 slicer_offset_code7=0
.param slicer_delay_up=200p slicer_delay_down=200p
.param slicer_dead=0

.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss
Blevel level vss v = (v(code0,vss) + 2*v(code1,vss) + 4*v(code2,vss)) / (7*max(v(vdd,vss), 0.1))
Bsig sig vss v = {frontend_vcm_code0} + ({frontend_vcm_code7} - {frontend_vcm_code0}) * v(level)
Bthreshold threshold vss v = v(sig,vss)
Rpad pad vss 1k

* nets that the decks' operating-point guesses name
Rtia_out tia_out vss 1k
Xcore vss sampling_core
Xoffset vss sampling_offset_loop
.ends

.subckt sampling_core vss
Rstage_tia vdd_tia vss 1k
.ends

.subckt sampling_offset_loop vss
Rdrive drive vss 1k
.ends

.subckt kp_slicer inp inn clk outp outn vdd vss

* track while the clock is low, hold while it is high
Barmed armed vss v = 0.5 + 0.5*tanh((v(clk,vss) - v(vdd,vss)/2) / 20m)
Btrack vss held i = (1 - v(armed))*(v(inp,inn) - v(held,vss))
Chold held vss 1p

* offset drawn linearly between the two codes' common modes
Boffset offset vss v = {slicer_offset_code0} + ({slicer_offset_code7} - {slicer_offset_code0})
+ * (v(inp,vss) - {frontend_vcm_code0}) / ({frontend_vcm_code7} - {frontend_vcm_code0})

* decide on the held difference less the offset, each output through its own delay line
Bdecide decide vss v = (1 - {slicer_dead}) * (0.5 + 0.5*tanh((v(held,vss) - v(offset,vss)) / 0.1m))
Boutn outn_drive vss v = v(vdd,vss)*(1 - v(armed)*v(decide))
Boutp outp_drive vss v = v(vdd,vss)*(1 - v(armed)*(1 - {slicer_dead} - v(decide)))
Tup outn_drive vss outn_late vss z0=1k td={slicer_delay_up}
Tdown outp_drive vss outp_late vss z0=1k td={slicer_delay_down}
Rup_end outn_late vss 1k
Rdown_end outp_late vss 1k
Routn outn_late outn 1k
Routp outp_late outp 1k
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

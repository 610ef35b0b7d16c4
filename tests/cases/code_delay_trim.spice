* code_delay_trim: clock trim as a ramp and comparator, with a delay set by both the trim code and bw_code
* The delay is trim_base + trim_step*trim + code_step*(7 - bw_code) from the input's midpoint, plus about
* 2 ps that every code shares.
.param trim_base=150p trim_step=6p code_step=20p

.subckt kp_clock_trim clk_in clk_out trim0 trim1 trim2 trim3 code0 code1 code2 vdd vss

* codes as numbers
Btrim trim vss v = (v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss)) / v(vdd,vss)
Bcode code vss v = (v(code0,vss) + 2*v(code1,vss) + 4*v(code2,vss)) / v(vdd,vss)

* ramp of 1 V/ns while the input is high, drained in 50 ps once it falls
Blevel level vss v = min(max(v(clk_in,vss) / v(vdd,vss), 0), 1)
Bramp vss ramp i = 1m*v(level) - 20m*v(ramp,vss)*(1 - v(level))
Cramp ramp vss 1p

* delay in ns as volts
Bthreshold threshold vss v = 1e9 * ({trim_base} + {trim_step}*v(trim) + {code_step}*(7 - v(code)))

* comparator and buffer
* The output edge takes about 30 ps, like a real buffer's, so that the bench's time step resolves it.
Bcompare compare vss v = v(vdd,vss) * (0.5 + 0.5*tanh((v(ramp,vss) - v(threshold,vss)) / 15m))
Eout clk_out vss compare vss 1
Rsupply vdd vss 18k
.ends

* clock load
.subckt kp_slicer inp inn clk outp outn vdd vss
Cclock clk vss 20f
Routp outp vdd 1k
Routn outn vdd 1k
.ends

slicer_offset: input offset of one kp_slicer loaded by a kp_sr_latch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param vcm=0.93

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 1 GHz clock, rising edges at 0.5 ns + k ns
Vclock clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
Rclock clock_source clk 50

* Source impedances of the front end: the threshold is the offset loop's filter node (3.2 pF behind
* a large resistor) and the signal comes from the second post-amplifier (about 150 ohm).
Vthreshold threshold_source 0 {vcm}
Rthreshold threshold_source inp 100k
Cthreshold inp 0 3.2p

* inp - inn ramps from -48 mV to +48 mV and back at 0.5 mV a clock cycle
Vsignal signal_source 0 pwl(0 {vcm+0.048} 4n {vcm+0.048} 196n {vcm-0.048} 388n {vcm+0.048})
Rsignal signal_source inn 150

* device under test
Xslicer inp inn clk outp outn vdd vss kp_slicer
Xlatch outn outp q q_n vdd vss kp_sr_latch
Cload q 0 5f

.ic v(inp)={vcm}

.control
set num_threads=1
save v(q) v(vdd)
tran 2p 392n 0 5p
let half = v(vdd)[0] / 2

* q first rises on the way up and first falls on the way down
meas tran q_up when v(q)=$&half rise=1 from=4.5n
meas tran q_down when v(q)=$&half fall=1 from=196.5n

* the decision came from the last clock edge before q moved
let edge_up = 0.5n + floor((q_up - 0.5n) / 1n) * 1n + 20p
let edge_down = 0.5n + floor((q_down - 0.5n) / 1n) * 1n + 20p
let flip_up = -48 + 96 * (edge_up - 4n) / 192n
let flip_down = 48 - 96 * (edge_down - 196n) / 192n
let offset_signed = (flip_up + flip_down) / 2
let offset_mv = abs(offset_signed)
echo "decisions flip at $&flip_up mV going up and $&flip_down mV going down"
echo "offset_mv = $&offset_mv"
.endc

.end

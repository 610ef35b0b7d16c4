* kp_slice: two half-rate banks, slicer to 1:4 demultiplexer
.subckt kp_slice sig threshold clk0 clk180 trim_even0 trim_even1 trim_even2 trim_even3
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 code0 code1 code2
+ phase_even0 phase_even1 phase_even2 phase_even3 phase_odd0 phase_odd1 phase_odd2 phase_odd3
+ data_even0 data_even1 data_even2 data_even3 data_odd0 data_odd1 data_odd2 data_odd3 vdd vss

* clock trims
Xtrim_even clk0 clk_even trim_even0 trim_even1 trim_even2 trim_even3 code0 code1 code2 vdd vss kp_clock_trim
Xtrim_odd clk180 clk_odd trim_odd0 trim_odd1 trim_odd2 trim_odd3 code0 code1 code2 vdd vss kp_clock_trim

* slicers
* The threshold goes to inp and the signal to inn: the chain inverts, so light makes q high.
Xslicer_even threshold sig clk_even outp_even outn_even vdd vss kp_slicer
Xslicer_odd threshold sig clk_odd outp_odd outn_odd vdd vss kp_slicer

* latches
Xlatch_even outn_even outp_even q_even qn_even vdd vss kp_sr_latch
Xlatch_odd outn_odd outp_odd q_odd qn_odd vdd vss kp_sr_latch

* demultiplexers
* Both banks retime on the even bank's phase 0, so one word holds the same eight bit times.
Xdemux_even q_even phase_even0 phase_even1 phase_even2 phase_even3 phase_even0
+ data_even0 data_even1 data_even2 data_even3 vdd vss kp_demux4
Xdemux_odd q_odd phase_odd0 phase_odd1 phase_odd2 phase_odd3 phase_even0
+ data_odd0 data_odd1 data_odd2 data_odd3 vdd vss kp_demux4

* wire estimates
Cw_sig sig vss 5f
Cw_threshold threshold vss 5f
Cw_clk_even clk_even vss 4f
Cw_clk_odd clk_odd vss 4f
Cw_outp_even outp_even vss 1f
Cw_outn_even outn_even vss 1f
Cw_outp_odd outp_odd vss 1f
Cw_outn_odd outn_odd vss 1f
Cw_q_even q_even vss 3f
Cw_q_odd q_odd vss 3f
.ends kp_slice

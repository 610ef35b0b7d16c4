* kp_slice_cdr: second-release sampling side on the recovered clock (ring, four slicers, phase detector, divider)
.subckt kp_slice_cdr sig threshold coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 pd_enable reset_n
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_odd0 trim_odd1 trim_odd2 trim_odd3 code0 code1 code2
+ data_even0 data_even1 data_even2 data_even3 data_odd0 data_odd1 data_odd2 data_odd3
+ edge_even0 edge_even1 edge_even2 edge_even3 edge_odd0 edge_odd1 edge_odd2 edge_odd3 phase_even2
+ vdd vdd_dco vdd_edge vss

* The oscillator and the edge path have their own supply pins so that a bench can read their currents.
* A lane ties all three to one supply. phase_even2 is the logic's clock.

* oscillator
Xdco coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ early_even late_even early_odd late_odd clk0 clk90 clk180 clk270 vdd_dco vss kp_ring_dco

* data clocks
Xtrim_even clk0 clk_even trim_even0 trim_even1 trim_even2 trim_even3 code0 code1 code2 vdd vss kp_clock_trim
Xtrim_odd clk180 clk_odd trim_odd0 trim_odd1 trim_odd2 trim_odd3 code0 code1 code2 vdd vss kp_clock_trim

* edge clocks
* The edge buffers are the data path's own cell with its trim tied at 8 and the same bw_code, so they
* follow the data clocks over corners and codes by construction.
Xtrim_edge_even clk90 clk_edge_even vss vss vss vdd_edge code0 code1 code2 vdd_edge vss kp_clock_trim
Xtrim_edge_odd clk270 clk_edge_odd vss vss vss vdd_edge code0 code1 code2 vdd_edge vss kp_clock_trim

* slicers
* The threshold goes to inp and the signal to inn: the chain inverts, so light makes q high.
Xslicer_even threshold sig clk_even outp_even outn_even vdd vss kp_slicer
Xslicer_odd threshold sig clk_odd outp_odd outn_odd vdd vss kp_slicer
Xslicer_edge_even threshold sig clk_edge_even outp_edge_even outn_edge_even vdd_edge vss kp_slicer
Xslicer_edge_odd threshold sig clk_edge_odd outp_edge_odd outn_edge_odd vdd_edge vss kp_slicer

* latches
Xlatch_even outn_even outp_even q_even qn_even vdd vss kp_sr_latch
Xlatch_odd outn_odd outp_odd q_odd qn_odd vdd vss kp_sr_latch
Xlatch_edge_even outn_edge_even outp_edge_even q_edge_even qn_edge_even vdd_edge vss kp_sr_latch
Xlatch_edge_odd outn_edge_odd outp_edge_odd q_edge_odd qn_edge_odd vdd_edge vss kp_sr_latch

* phase detector
Xbbpd q_even q_edge_even q_odd q_edge_odd clk_even clk_odd pd_enable early_even late_even early_odd late_odd
+ vdd vss kp_bbpd

* divider
Xdivider clk_even clk_odd reset_n phase_even0 phase_even1 phase_even2 phase_even3
+ phase_odd0 phase_odd1 phase_odd2 phase_odd3 vdd vss kp_divider

* data demultiplexers
* Both banks retime on the even bank's phase 0, so one word holds the same eight bit times.
Xdemux_even q_even phase_even0 phase_even1 phase_even2 phase_even3 phase_even0
+ data_even0 data_even1 data_even2 data_even3 vdd vss kp_demux4
Xdemux_odd q_odd phase_odd0 phase_odd1 phase_odd2 phase_odd3 phase_even0
+ data_odd0 data_odd1 data_odd2 data_odd3 vdd vss kp_demux4

* edge demultiplexers
* The 90 degree latch changes about when the even phases rise, so it is sampled on the odd phases, and
* the 270 degree latch on the even phases; the logic pairs each edge bit with its data bits.
Xdemux_edge_even q_edge_even phase_odd0 phase_odd1 phase_odd2 phase_odd3 phase_even0
+ edge_even0 edge_even1 edge_even2 edge_even3 vdd_edge vss kp_demux4
Xdemux_edge_odd q_edge_odd phase_even0 phase_even1 phase_even2 phase_even3 phase_even0
+ edge_odd0 edge_odd1 edge_odd2 edge_odd3 vdd_edge vss kp_demux4

* wire estimates
Cw_sig sig vss 10f
Cw_threshold threshold vss 10f
Cw_clk0 clk0 vss 5f
Cw_clk90 clk90 vss 5f
Cw_clk180 clk180 vss 5f
Cw_clk270 clk270 vss 5f
Cw_clk_even clk_even vss 6f
Cw_clk_odd clk_odd vss 6f
Cw_clk_edge_even clk_edge_even vss 4f
Cw_clk_edge_odd clk_edge_odd vss 4f
Cw_outp_even outp_even vss 1f
Cw_outn_even outn_even vss 1f
Cw_outp_odd outp_odd vss 1f
Cw_outn_odd outn_odd vss 1f
Cw_outp_edge_even outp_edge_even vss 1f
Cw_outn_edge_even outn_edge_even vss 1f
Cw_outp_edge_odd outp_edge_odd vss 1f
Cw_outn_edge_odd outn_edge_odd vss 1f
Cw_q_even q_even vss 4f
Cw_q_odd q_odd vss 4f
Cw_q_edge_even q_edge_even vss 4f
Cw_q_edge_odd q_edge_odd vss 4f
Cw_early_even early_even vss 3f
Cw_late_even late_even vss 3f
Cw_early_odd early_odd vss 3f
Cw_late_odd late_odd vss 3f
.ends kp_slice_cdr

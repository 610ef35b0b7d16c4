KAIPRA proportional latency, from the edge sample through kp_bbpd to the ring's frequency change

* kaipra.proportional_latency runs this deck with the corner's models, the cells, and the coarse, fine,
* vring_start, data_start and data_period parameters included ahead of it.
.param bw=7

Vdd vdd 0 {vdd}

* codes
Vcoarse coarse 0 {coarse}
Vfine fine 0 {fine}
Bcoarse0 coarse0 0 v = {vdd} * (floor(v(coarse) + 0.5) - 2 * floor((v(coarse) + 0.5) / 2))
Bcoarse1 coarse1 0 v = {vdd} * (floor((v(coarse) + 0.5) / 2) - 2 * floor((v(coarse) + 0.5) / 4))
Bcoarse2 coarse2 0 v = {vdd} * (floor((v(coarse) + 0.5) / 4) - 2 * floor((v(coarse) + 0.5) / 8))
Bcoarse3 coarse3 0 v = {vdd} * (floor((v(coarse) + 0.5) / 8) - 2 * floor((v(coarse) + 0.5) / 16))
Bcoarse4 coarse4 0 v = {vdd} * (floor((v(coarse) + 0.5) / 16) - 2 * floor((v(coarse) + 0.5) / 32))
Bfine0 fine0 0 v = {vdd} * (floor(v(fine) + 0.5) - 2 * floor((v(fine) + 0.5) / 2))
Bfine1 fine1 0 v = {vdd} * (floor((v(fine) + 0.5) / 2) - 2 * floor((v(fine) + 0.5) / 4))
Bfine2 fine2 0 v = {vdd} * (floor((v(fine) + 0.5) / 4) - 2 * floor((v(fine) + 0.5) / 8))
Bfine3 fine3 0 v = {vdd} * (floor((v(fine) + 0.5) / 8) - 2 * floor((v(fine) + 0.5) / 16))
Bfine4 fine4 0 v = {vdd} * (floor((v(fine) + 0.5) / 16) - 2 * floor((v(fine) + 0.5) / 32))
Bfine5 fine5 0 v = {vdd} * (floor((v(fine) + 0.5) / 32) - 2 * floor((v(fine) + 0.5) / 64))
Bfine6 fine6 0 v = {vdd} * (floor((v(fine) + 0.5) / 64) - 2 * floor((v(fine) + 0.5) / 128))
Bfine7 fine7 0 v = {vdd} * (floor((v(fine) + 0.5) / 128) - 2 * floor((v(fine) + 0.5) / 256))
Bfine8 fine8 0 v = {vdd} * (floor((v(fine) + 0.5) / 256) - 2 * floor((v(fine) + 0.5) / 512))

* oscillator, started at full swing as in the clocking bench
Xdco coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ early_even late_even early_odd late_odd clk0 clk90 clk180 clk270 vdd 0 kp_ring_dco
.ic v(xdco.vring)={vring_start} v(xdco.ring_p0)={vring_start} v(xdco.ring_n0)=0 v(xdco.ring_p1)=0
+ v(xdco.ring_n1)={vring_start} v(xdco.ring_p2)={vring_start} v(xdco.ring_n2)=0 v(xdco.ring_p3)=0
+ v(xdco.ring_n3)={vring_start}

* clocks, slicers and latches as in kp_slice_cdr, every trim at 8
Vbw0 bw0 0 {vdd * (bw - 2 * floor(bw / 2))}
Vbw1 bw1 0 {vdd * (floor(bw / 2) - 2 * floor(bw / 4))}
Vbw2 bw2 0 {vdd * floor(bw / 4)}
Xtrim_even clk0 clk_even 0 0 0 vdd bw0 bw1 bw2 vdd 0 kp_clock_trim
Xtrim_odd clk180 clk_odd 0 0 0 vdd bw0 bw1 bw2 vdd 0 kp_clock_trim
Xtrim_edge_even clk90 clk_edge_even 0 0 0 vdd bw0 bw1 bw2 vdd 0 kp_clock_trim
Xtrim_edge_odd clk270 clk_edge_odd 0 0 0 vdd bw0 bw1 bw2 vdd 0 kp_clock_trim
Xslicer_even threshold sig clk_even outp_even outn_even vdd 0 kp_slicer
Xslicer_odd threshold sig clk_odd outp_odd outn_odd vdd 0 kp_slicer
Xslicer_edge_even threshold sig clk_edge_even outp_edge_even outn_edge_even vdd 0 kp_slicer
Xslicer_edge_odd threshold sig clk_edge_odd outp_edge_odd outn_edge_odd vdd 0 kp_slicer
Xlatch_even outn_even outp_even q_even qn_even vdd 0 kp_sr_latch
Xlatch_odd outn_odd outp_odd q_odd qn_odd vdd 0 kp_sr_latch
Xlatch_edge_even outn_edge_even outp_edge_even q_edge_even qn_edge_even vdd 0 kp_sr_latch
Xlatch_edge_odd outn_edge_odd outp_edge_odd q_edge_odd qn_edge_odd vdd 0 kp_sr_latch

* phase detector, enabled throughout
Vpd_enable pd_enable 0 {vdd}
Xbbpd q_even q_edge_even q_odd q_edge_odd clk_even clk_odd pd_enable early_even late_even early_odd late_odd
+ vdd 0 kp_bbpd

* loads of the divider and demultiplexers, and wire estimates, as in kp_slice_cdr
Cdivider_even clk_even 0 2f
Cdivider_odd clk_odd 0 2f
Cdemux_even q_even 0 2f
Cdemux_odd q_odd 0 2f
Cdemux_edge_even q_edge_even 0 2f
Cdemux_edge_odd q_edge_odd 0 2f
Cw_clk0 clk0 0 5f
Cw_clk90 clk90 0 5f
Cw_clk180 clk180 0 5f
Cw_clk270 clk270 0 5f
Cw_clk_even clk_even 0 6f
Cw_clk_odd clk_odd 0 6f
Cw_clk_edge_even clk_edge_even 0 4f
Cw_clk_edge_odd clk_edge_odd 0 4f
Cw_q_even q_even 0 4f
Cw_q_odd q_odd 0 4f
Cw_q_edge_even q_edge_even 0 4f
Cw_q_edge_odd q_edge_odd 0 4f
Cw_early_even early_even 0 3f
Cw_late_even late_even 0 3f
Cw_early_odd early_odd 0 3f
Cw_late_odd late_odd 0 3f

* data
* A square wave at half the clock rate changes only between an even data bit and the odd bit after it,
* so only the even bank votes, once every period. Before data_start the input holds still and no bank
* votes. The transition is put an eighth of a period before the edge sample (late) or after it (early),
* midway to the data samples.
Vthreshold threshold 0 0.93
Vsig sig 0 pulse(0.83 1.03 {data_start} 40p 40p {data_period - 40p} {2 * data_period})

.option noinit

.control
set num_threads=1
tran 5p 20n
set wr_singlescale
set wr_vecnames
wrdata latency.txt v(xdco.ring_p0) v(xdco.ring_n0) v(xdco.ring_p2) v(xdco.ring_n2) v(clk_edge_even)
+ v(late_even) v(early_even)
.endc

.end

* slicer_load: the four slicers on sig and threshold, data at 0 and 180 degrees, edge at 90 and 270
.subckt slicer_load sig threshold clk0 clk90 clk180 clk270 vdd vss

* The threshold goes to inp and the signal to inn, as in kp_slice.
Xdata_even threshold sig clk0 data_even_p data_even_n vdd vss kp_slicer
Xdata_odd threshold sig clk180 data_odd_p data_odd_n vdd vss kp_slicer
Xedge_even threshold sig clk90 edge_even_p edge_even_n vdd vss kp_slicer
Xedge_odd threshold sig clk270 edge_odd_p edge_odd_n vdd vss kp_slicer

* wire estimates, the branch from the data slicers to the edge slicers
Cw_sig_edge sig vss 5f
Cw_threshold_edge threshold vss 5f

.ends slicer_load

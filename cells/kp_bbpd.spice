* kp_bbpd: half-rate Alexander phase detector, retimed early and late for each bank
.subckt kp_bbpd data_even edge_even data_odd edge_odd clk_retime_even clk_retime_odd enable
+ early_even late_even early_odd late_odd vdd vss

* Each bank votes on three latched bits: its data bit a, the edge sample e after it and the next
* data bit b. Early means e equals a and b differs, late means e equals b and a differs. We decode
* a and e, which settle a quarter to half a period before b, into four one-hot terms, and b picks
* two of them in an AOI22, so b reaches the flop through one or two gates. The flops take the vote
* on the bank's rising retime edge, and enable gates the outputs.

* input buffers
* a goes through two inverters, which keeps the data latches' load light; e is the later
* of the two and drives its terms directly
XMN_data_even_first data_even_n data_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, light on the latch
XMP_data_even_first data_even_n data_even vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_data_even_second data_even_p data_even_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ two term gates
XMP_data_even_second data_even_p data_even_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_data_odd_first data_odd_n data_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, light on the latch
XMP_data_odd_first data_odd_n data_odd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_data_odd_second data_odd_p data_odd_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ two term gates
XMP_data_odd_second data_odd_p data_odd_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_edge_even_first edge_even_n edge_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ two term gates
XMP_edge_even_first edge_even_n edge_even vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_edge_odd_first edge_odd_n edge_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ two term gates
XMP_edge_odd_first edge_odd_n edge_odd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
* b's complement, on the setup path
XMN_data_odd_select data_odd_select_n data_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ two AOI22 inputs at 2x
XMP_data_odd_select data_odd_select_n data_odd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ 2x for equal rise and fall
XMN_data_even_select data_even_select_n data_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ two AOI22 inputs at 2x
XMP_data_even_select data_even_select_n data_even vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ 2x for equal rise and fall

* enable
XMN_enable_n enable_n enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum
XMP_enable_n enable_n enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_enable_buf enable_buf enable_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ four output NAND inputs
XMP_enable_buf enable_buf enable_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ 2x for equal rise and fall

* even bank, one-hot terms of a and e
XMN_even_both_high_a even_both_high data_even_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_even_both_high_b even_both_high edge_even_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_even_both_high_a even_both_high_stack data_even_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_even_both_high_b even_both_high edge_even_n even_both_high_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two
XMN_even_both_low_a even_both_low data_even_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_even_both_low_b even_both_low edge_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_even_both_low_a even_both_low_stack data_even_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_even_both_low_b even_both_low edge_even even_both_low_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two
XMN_even_edge_low_a even_edge_low data_even_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_even_edge_low_b even_edge_low edge_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_even_edge_low_a even_edge_low_stack data_even_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_even_edge_low_b even_edge_low edge_even even_edge_low_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two
XMN_even_edge_high_a even_edge_high data_even_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_even_edge_high_b even_edge_high edge_even_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_even_edge_high_a even_edge_high_stack data_even_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_even_edge_high_b even_edge_high edge_even_n even_edge_high_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two

* even bank votes, active low; b picks the term
XMN_even_early_b even_early_n data_odd even_early_stack_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_even_early_term_b even_early_stack_b even_both_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMN_even_early_b_n even_early_n data_odd_select_n even_early_stack_b_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_even_early_term_b_n even_early_stack_b_n even_both_high vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMP_even_early_b even_early_n data_odd even_early_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_even_early_term_b even_early_n even_both_low even_early_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_even_early_b_n even_early_pull data_odd_select_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_even_early_term_b_n even_early_pull even_both_high vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMN_even_late_b even_late_n data_odd even_late_stack_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_even_late_term_b even_late_stack_b even_edge_high vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMN_even_late_b_n even_late_n data_odd_select_n even_late_stack_b_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_even_late_term_b_n even_late_stack_b_n even_edge_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMP_even_late_b even_late_n data_odd even_late_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_even_late_term_b even_late_n even_edge_high even_late_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_even_late_b_n even_late_pull data_odd_select_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_even_late_term_b_n even_late_pull even_edge_low vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit

* even bank retime clock
* Four inverters ahead of the flop clocks move the sampling instant about 0.2 ns after the pin
* edge. b changes as little as 74 ps before that edge at slow with the data trims at 0 and 15,
* while a, which changes at least 0.17 ns after it, takes four gates to reach the flop. More
* delay would push the latency past 1.4 ns.
XMN_even_clock_delay1 even_clock_delay1 clk_retime_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay1 even_clock_delay1 clk_retime_even vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay2 even_clock_delay2 even_clock_delay1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay2 even_clock_delay2 even_clock_delay1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay3 even_clock_delay3 even_clock_delay2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay3 even_clock_delay3 even_clock_delay2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay4 even_clock_delay4 even_clock_delay3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay4 even_clock_delay4 even_clock_delay3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_n even_clock_n even_clock_delay4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ second stage plus four clock gates, light on the pin
XMP_even_clock_n even_clock_n even_clock_delay4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_even_clock even_clock even_clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ four clock gates of two flops
XMP_even_clock even_clock even_clock_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ 2x for equal rise and fall

* even bank early flop, takes the vote while the clock is low
XMN_even_early_master_pass even_early_master even_clock_n even_early_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, on the setup path
XMP_even_early_master_pass even_early_master even_clock even_early_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 1.5x, on the setup path
XMN_even_early_master_inv even_early_master_out even_early_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, it must turn before the keeper closes
XMP_even_early_master_inv even_early_master_out even_early_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_even_early_master_hold_data even_early_master_hold_ns even_early_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_early_master_hold_clock even_early_master even_clock even_early_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_early_master_hold_data even_early_master_hold_ps even_early_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_early_master_hold_clock even_early_master even_clock_n even_early_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_early_slave_pass even_early_slave even_clock even_early_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ on the clock-to-output path
XMP_even_early_slave_pass even_early_slave even_clock_n even_early_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-output path
* even bank early output, low while enable is low
* The slave keeper feeds back from the NAND, so while enable is low it also clears the slave
* once the clock is low. When enable rises an output therefore waits for the next retime
* edge, unless the clock is still high; then it shows that period's vote at once.
XMN_even_early_gate_b even_early_out_n even_early_slave even_early_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two, drives the output inverter
XMN_even_early_gate_a even_early_gate_stack enable_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two
XMP_even_early_gate_a even_early_out_n enable_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMP_even_early_gate_b even_early_out_n even_early_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMN_even_early_slave_hold_data even_early_slave_hold_ns even_early_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_early_slave_hold_clock even_early_slave even_clock_n even_early_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_early_slave_hold_data even_early_slave_hold_ps even_early_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_early_slave_hold_clock even_early_slave even_clock even_early_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_early_out early_even even_early_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 13 fF of leg switch gate and route
XMP_even_early_out early_even even_early_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 2x for equal rise and fall

* even bank late flop, takes the vote while the clock is low
XMN_even_late_master_pass even_late_master even_clock_n even_late_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, on the setup path
XMP_even_late_master_pass even_late_master even_clock even_late_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 1.5x, on the setup path
XMN_even_late_master_inv even_late_master_out even_late_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, it must turn before the keeper closes
XMP_even_late_master_inv even_late_master_out even_late_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_even_late_master_hold_data even_late_master_hold_ns even_late_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_late_master_hold_clock even_late_master even_clock even_late_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_late_master_hold_data even_late_master_hold_ps even_late_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_late_master_hold_clock even_late_master even_clock_n even_late_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_late_slave_pass even_late_slave even_clock even_late_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ on the clock-to-output path
XMP_even_late_slave_pass even_late_slave even_clock_n even_late_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-output path
* even bank late output, low while enable is low
XMN_even_late_gate_b even_late_out_n even_late_slave even_late_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two, drives the output inverter
XMN_even_late_gate_a even_late_gate_stack enable_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two
XMP_even_late_gate_a even_late_out_n enable_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMP_even_late_gate_b even_late_out_n even_late_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMN_even_late_slave_hold_data even_late_slave_hold_ns even_late_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_late_slave_hold_clock even_late_slave even_clock_n even_late_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_late_slave_hold_data even_late_slave_hold_ps even_late_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_even_late_slave_hold_clock even_late_slave even_clock even_late_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_even_late_out late_even even_late_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 13 fF of leg switch gate and route
XMP_even_late_out late_even even_late_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 2x for equal rise and fall

* odd bank, one-hot terms of a and e
XMN_odd_both_high_a odd_both_high data_odd_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_odd_both_high_b odd_both_high edge_odd_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_odd_both_high_a odd_both_high_stack data_odd_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_odd_both_high_b odd_both_high edge_odd_n odd_both_high_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two
XMN_odd_both_low_a odd_both_low data_odd_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_odd_both_low_b odd_both_low edge_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_odd_both_low_a odd_both_low_stack data_odd_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_odd_both_low_b odd_both_low edge_odd odd_both_low_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two
XMN_odd_edge_low_a odd_edge_low data_odd_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_odd_edge_low_b odd_edge_low edge_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_odd_edge_low_a odd_edge_low_stack data_odd_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_odd_edge_low_b odd_edge_low edge_odd odd_edge_low_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two
XMN_odd_edge_high_a odd_edge_high data_odd_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMN_odd_edge_high_b odd_edge_high edge_odd_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ parallel pull-down
XMP_odd_edge_high_a odd_edge_high_stack data_odd_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two at 2x, drives an AOI22 input pair and sits on e's setup path
XMP_odd_edge_high_b odd_edge_high edge_odd_n odd_edge_high_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ stack of two

* odd bank votes, active low; b picks the term
XMN_odd_early_b odd_early_n data_even odd_early_stack_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_odd_early_term_b odd_early_stack_b odd_both_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMN_odd_early_b_n odd_early_n data_even_select_n odd_early_stack_b_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_odd_early_term_b_n odd_early_stack_b_n odd_both_high vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMP_odd_early_b odd_early_n data_even odd_early_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_odd_early_term_b odd_early_n odd_both_low odd_early_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_odd_early_b_n odd_early_pull data_even_select_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_odd_early_term_b_n odd_early_pull odd_both_high vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMN_odd_late_b odd_late_n data_even odd_late_stack_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_odd_late_term_b odd_late_stack_b odd_edge_high vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMN_odd_late_b_n odd_late_n data_even_select_n odd_late_stack_b_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ b next to the output, it comes last
XMN_odd_late_term_b_n odd_late_stack_b_n odd_edge_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68 mult=1 $ stack of two, 3x the unit for the setup path
XMP_odd_late_b odd_late_n data_even odd_late_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_odd_late_term_b odd_late_n odd_edge_high odd_late_pull vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_odd_late_b_n odd_late_pull data_even_select_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit
XMP_odd_late_term_b_n odd_late_pull odd_edge_low vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 mult=1 $ stack of two, 3x the unit

* odd bank retime clock
XMN_odd_clock_delay1 odd_clock_delay1 clk_retime_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay1 odd_clock_delay1 clk_retime_odd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay2 odd_clock_delay2 odd_clock_delay1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay2 odd_clock_delay2 odd_clock_delay1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay3 odd_clock_delay3 odd_clock_delay2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay3 odd_clock_delay3 odd_clock_delay2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay4 odd_clock_delay4 odd_clock_delay3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay4 odd_clock_delay4 odd_clock_delay3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_n odd_clock_n odd_clock_delay4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ second stage plus four clock gates, light on the pin
XMP_odd_clock_n odd_clock_n odd_clock_delay4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_odd_clock odd_clock odd_clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ four clock gates of two flops
XMP_odd_clock odd_clock odd_clock_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ 2x for equal rise and fall

* odd bank early flop, takes the vote while the clock is low
XMN_odd_early_master_pass odd_early_master odd_clock_n odd_early_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, on the setup path
XMP_odd_early_master_pass odd_early_master odd_clock odd_early_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 1.5x, on the setup path
XMN_odd_early_master_inv odd_early_master_out odd_early_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, it must turn before the keeper closes
XMP_odd_early_master_inv odd_early_master_out odd_early_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_odd_early_master_hold_data odd_early_master_hold_ns odd_early_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_early_master_hold_clock odd_early_master odd_clock odd_early_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_early_master_hold_data odd_early_master_hold_ps odd_early_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_early_master_hold_clock odd_early_master odd_clock_n odd_early_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_early_slave_pass odd_early_slave odd_clock odd_early_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ on the clock-to-output path
XMP_odd_early_slave_pass odd_early_slave odd_clock_n odd_early_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-output path
* odd bank early output, low while enable is low
XMN_odd_early_gate_b odd_early_out_n odd_early_slave odd_early_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two, drives the output inverter
XMN_odd_early_gate_a odd_early_gate_stack enable_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two
XMP_odd_early_gate_a odd_early_out_n enable_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMP_odd_early_gate_b odd_early_out_n odd_early_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMN_odd_early_slave_hold_data odd_early_slave_hold_ns odd_early_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_early_slave_hold_clock odd_early_slave odd_clock_n odd_early_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_early_slave_hold_data odd_early_slave_hold_ps odd_early_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_early_slave_hold_clock odd_early_slave odd_clock odd_early_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_early_out early_odd odd_early_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 13 fF of leg switch gate and route
XMP_odd_early_out early_odd odd_early_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 2x for equal rise and fall

* odd bank late flop, takes the vote while the clock is low
XMN_odd_late_master_pass odd_late_master odd_clock_n odd_late_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, on the setup path
XMP_odd_late_master_pass odd_late_master odd_clock odd_late_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 1.5x, on the setup path
XMN_odd_late_master_inv odd_late_master_out odd_late_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ 1.5x, it must turn before the keeper closes
XMP_odd_late_master_inv odd_late_master_out odd_late_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_odd_late_master_hold_data odd_late_master_hold_ns odd_late_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_late_master_hold_clock odd_late_master odd_clock odd_late_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_late_master_hold_data odd_late_master_hold_ps odd_late_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_late_master_hold_clock odd_late_master odd_clock_n odd_late_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_late_slave_pass odd_late_slave odd_clock odd_late_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ on the clock-to-output path
XMP_odd_late_slave_pass odd_late_slave odd_clock_n odd_late_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-output path
* odd bank late output, low while enable is low
XMN_odd_late_gate_b odd_late_out_n odd_late_slave odd_late_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two, drives the output inverter
XMN_odd_late_gate_a odd_late_gate_stack enable_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ stack of two
XMP_odd_late_gate_a odd_late_out_n enable_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMP_odd_late_gate_b odd_late_out_n odd_late_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ parallel pull-up
XMN_odd_late_slave_hold_data odd_late_slave_hold_ns odd_late_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_late_slave_hold_clock odd_late_slave odd_clock_n odd_late_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_late_slave_hold_data odd_late_slave_hold_ps odd_late_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_odd_late_slave_hold_clock odd_late_slave odd_clock odd_late_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_odd_late_out late_odd odd_late_out_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 13 fF of leg switch gate and route
XMP_odd_late_out late_odd odd_late_out_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 2x for equal rise and fall

* wire estimates
Cw_data_even_n data_even_n vss 1f
Cw_data_even_p data_even_p vss 0.5f
Cw_data_odd_n data_odd_n vss 1f
Cw_data_odd_p data_odd_p vss 0.5f
Cw_edge_even_n edge_even_n vss 1f
Cw_edge_odd_n edge_odd_n vss 1f
Cw_data_odd_select_n data_odd_select_n vss 1f
Cw_data_even_select_n data_even_select_n vss 1f
Cw_enable_n enable_n vss 0.5f
Cw_enable_buf enable_buf vss 2f
Cw_even_both_high_stack even_both_high_stack vss 0.3f
Cw_even_both_high even_both_high vss 0.5f
Cw_even_both_low_stack even_both_low_stack vss 0.3f
Cw_even_both_low even_both_low vss 0.5f
Cw_even_edge_low_stack even_edge_low_stack vss 0.3f
Cw_even_edge_low even_edge_low vss 0.5f
Cw_even_edge_high_stack even_edge_high_stack vss 0.3f
Cw_even_edge_high even_edge_high vss 0.5f
Cw_even_early_n even_early_n vss 0.5f
Cw_even_early_stack_b even_early_stack_b vss 0.3f
Cw_even_early_stack_b_n even_early_stack_b_n vss 0.3f
Cw_even_early_pull even_early_pull vss 0.3f
Cw_even_late_n even_late_n vss 0.5f
Cw_even_late_stack_b even_late_stack_b vss 0.3f
Cw_even_late_stack_b_n even_late_stack_b_n vss 0.3f
Cw_even_late_pull even_late_pull vss 0.3f
Cw_even_clock_delay1 even_clock_delay1 vss 0.5f
Cw_even_clock_delay2 even_clock_delay2 vss 0.5f
Cw_even_clock_delay3 even_clock_delay3 vss 0.5f
Cw_even_clock_delay4 even_clock_delay4 vss 0.5f
Cw_even_clock_n even_clock_n vss 1f
Cw_even_clock even_clock vss 1f
Cw_even_early_master_hold_ns even_early_master_hold_ns vss 0.3f
Cw_even_early_master_hold_ps even_early_master_hold_ps vss 0.3f
Cw_even_early_gate_stack even_early_gate_stack vss 0.3f
Cw_even_early_slave_hold_ns even_early_slave_hold_ns vss 0.3f
Cw_even_early_slave_hold_ps even_early_slave_hold_ps vss 0.3f
Cw_even_early_master even_early_master vss 0.5f
Cw_even_early_master_out even_early_master_out vss 0.5f
Cw_even_early_slave even_early_slave vss 0.5f
Cw_even_early_out_n even_early_out_n vss 0.5f
Cw_even_late_master_hold_ns even_late_master_hold_ns vss 0.3f
Cw_even_late_master_hold_ps even_late_master_hold_ps vss 0.3f
Cw_even_late_gate_stack even_late_gate_stack vss 0.3f
Cw_even_late_slave_hold_ns even_late_slave_hold_ns vss 0.3f
Cw_even_late_slave_hold_ps even_late_slave_hold_ps vss 0.3f
Cw_even_late_master even_late_master vss 0.5f
Cw_even_late_master_out even_late_master_out vss 0.5f
Cw_even_late_slave even_late_slave vss 0.5f
Cw_even_late_out_n even_late_out_n vss 0.5f
Cw_odd_both_high_stack odd_both_high_stack vss 0.3f
Cw_odd_both_high odd_both_high vss 0.5f
Cw_odd_both_low_stack odd_both_low_stack vss 0.3f
Cw_odd_both_low odd_both_low vss 0.5f
Cw_odd_edge_low_stack odd_edge_low_stack vss 0.3f
Cw_odd_edge_low odd_edge_low vss 0.5f
Cw_odd_edge_high_stack odd_edge_high_stack vss 0.3f
Cw_odd_edge_high odd_edge_high vss 0.5f
Cw_odd_early_n odd_early_n vss 0.5f
Cw_odd_early_stack_b odd_early_stack_b vss 0.3f
Cw_odd_early_stack_b_n odd_early_stack_b_n vss 0.3f
Cw_odd_early_pull odd_early_pull vss 0.3f
Cw_odd_late_n odd_late_n vss 0.5f
Cw_odd_late_stack_b odd_late_stack_b vss 0.3f
Cw_odd_late_stack_b_n odd_late_stack_b_n vss 0.3f
Cw_odd_late_pull odd_late_pull vss 0.3f
Cw_odd_clock_delay1 odd_clock_delay1 vss 0.5f
Cw_odd_clock_delay2 odd_clock_delay2 vss 0.5f
Cw_odd_clock_delay3 odd_clock_delay3 vss 0.5f
Cw_odd_clock_delay4 odd_clock_delay4 vss 0.5f
Cw_odd_clock_n odd_clock_n vss 1f
Cw_odd_clock odd_clock vss 1f
Cw_odd_early_master_hold_ns odd_early_master_hold_ns vss 0.3f
Cw_odd_early_master_hold_ps odd_early_master_hold_ps vss 0.3f
Cw_odd_early_gate_stack odd_early_gate_stack vss 0.3f
Cw_odd_early_slave_hold_ns odd_early_slave_hold_ns vss 0.3f
Cw_odd_early_slave_hold_ps odd_early_slave_hold_ps vss 0.3f
Cw_odd_early_master odd_early_master vss 0.5f
Cw_odd_early_master_out odd_early_master_out vss 0.5f
Cw_odd_early_slave odd_early_slave vss 0.5f
Cw_odd_early_out_n odd_early_out_n vss 0.5f
Cw_odd_late_master_hold_ns odd_late_master_hold_ns vss 0.3f
Cw_odd_late_master_hold_ps odd_late_master_hold_ps vss 0.3f
Cw_odd_late_gate_stack odd_late_gate_stack vss 0.3f
Cw_odd_late_slave_hold_ns odd_late_slave_hold_ns vss 0.3f
Cw_odd_late_slave_hold_ps odd_late_slave_hold_ps vss 0.3f
Cw_odd_late_master odd_late_master vss 0.5f
Cw_odd_late_master_out odd_late_master_out vss 0.5f
Cw_odd_late_slave odd_late_slave vss 0.5f
Cw_odd_late_out_n odd_late_out_n vss 0.5f
.ends kp_bbpd

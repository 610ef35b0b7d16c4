* kp_divider: Johnson counter on the even data clock and its copy on the odd data clock
.subckt kp_divider clk_even clk_odd reset_n phase_even0 phase_even1 phase_even2 phase_even3
+ phase_odd0 phase_odd1 phase_odd2 phase_odd3 vdd vss

* Two flops on the delayed rising edge of clk_even step count0, count1 through 00, 10, 11, 01, so
* count0, count1 and their complements rise 1 ns apart as phase_even0 to 3. Two flops on the same
* delayed edge of clk_odd copy them half a period later as the odd phases. reset_n low clears all
* four flops and holds them, phases 0 and 1 low and 2 and 3 high in both banks; the first rising
* clk_even edge whose delayed copy comes after reset_n has risen raises phase_even0.

* reset
XMN_reset reset reset_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ four flop gates
XMP_reset reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_reset_n_buf reset_n_buf reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ four flop gates
XMP_reset_n_buf reset_n_buf reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall

* even clock, delayed; the flops take the rising edge of clk_even
* Six inverters put the phases about 0.55 ns after the clock edge at tt, about 0.3 ns into the
* data latch's hold window and 0.5 ns into the window of the edge latch that the other bank's
* phases sample. Taken on the falling edge, the phases came 0.3 ns after it and met the edge
* latches' next change.
XMN_even_clock_delay1 even_clock_delay1 clk_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, light on the pin
XMP_even_clock_delay1 even_clock_delay1 clk_even vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay2 even_clock_delay2 even_clock_delay1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay2 even_clock_delay2 even_clock_delay1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay3 even_clock_delay3 even_clock_delay2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay3 even_clock_delay3 even_clock_delay2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay4 even_clock_delay4 even_clock_delay3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay4 even_clock_delay4 even_clock_delay3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay5 even_clock_delay5 even_clock_delay4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay5 even_clock_delay5 even_clock_delay4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_delay6 even_clock_delay6 even_clock_delay5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_even_clock_delay6 even_clock_delay6 even_clock_delay5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_even_clock_n even_clock_n even_clock_delay6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ next stage plus four clock gates
XMP_even_clock_n even_clock_n even_clock_delay6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_even_clock even_clock even_clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ four clock gates
XMP_even_clock even_clock even_clock_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ 2x for equal rise and fall

* odd clock, delayed; the flops take the rising edge of clk_odd
XMN_odd_clock_delay1 odd_clock_delay1 clk_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, light on the pin
XMP_odd_clock_delay1 odd_clock_delay1 clk_odd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay2 odd_clock_delay2 odd_clock_delay1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay2 odd_clock_delay2 odd_clock_delay1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay3 odd_clock_delay3 odd_clock_delay2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay3 odd_clock_delay3 odd_clock_delay2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay4 odd_clock_delay4 odd_clock_delay3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay4 odd_clock_delay4 odd_clock_delay3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay5 odd_clock_delay5 odd_clock_delay4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay5 odd_clock_delay5 odd_clock_delay4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_delay6 odd_clock_delay6 odd_clock_delay5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ delay only
XMP_odd_clock_delay6 odd_clock_delay6 odd_clock_delay5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_odd_clock_n odd_clock_n odd_clock_delay6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ next stage, matches the even side
XMP_odd_clock_n odd_clock_n odd_clock_delay6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_odd_clock odd_clock odd_clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ four clock gates
XMP_odd_clock odd_clock odd_clock_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ 2x for equal rise and fall
* The copy flops close on a complement taken after the clock rather than before it, which
* samples about one stage later: the count changes only 0.4 ns before this edge at slow_cold
* with trims 15 and 0, and the earlier complement missed it.
XMN_odd_clock_late_n odd_clock_late_n odd_clock vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ four clock gates
XMP_odd_clock_late_n odd_clock_late_n odd_clock vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall

* counter
XMN_count0_master_pass count0_master even_clock_n count1_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, small master node
XMP_count0_master_pass count0_master even_clock count1_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ passes the rising edge as fast as the n side
XMN_count0_master_gate_b count0_master_out count0_master count0_master_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two, 2x the unit
XMN_count0_master_gate_a count0_master_gate_stack reset_n_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
XMP_count0_master_gate_a count0_master_out reset_n_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMP_count0_master_gate_b count0_master_out count0_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMN_count0_master_hold_data count0_master_hold_ns count0_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_count0_master_hold_clock count0_master even_clock count0_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count0_master_hold_data count0_master_hold_ps count0_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count0_master_hold_clock count0_master even_clock_n count0_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_count0_slave_pass count0_slave even_clock count0_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-phase path
XMP_count0_slave_pass count0_slave even_clock_n count0_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 3x the n side, so the slave rises about as fast as it falls
XMN_count0_slave_gate_a count0 reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMN_count0_slave_gate_b count0 count0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMP_count0_slave_gate_a count0_slave_gate_stack reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ feeds the next counter flop, a period later
XMP_count0_slave_gate_b count0 count0_slave count0_slave_gate_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
* The odd copy takes the count 0.4 ns after this flop at slow_cold with trims 15 and 0, too
* soon after the NOR's slow rise, so it gets its own inverter from the slave node.
XMN_count0_copy count0_copy count0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ odd copy's setup path
XMP_count0_copy count0_copy count0_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_count0_slave_hold_data count0_slave_hold_ns count0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_count0_slave_hold_clock count0_slave even_clock_n count0_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count0_slave_hold_data count0_slave_hold_ps count0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count0_slave_hold_clock count0_slave even_clock count0_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_count1_master_pass count1_master even_clock_n count0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, small master node
XMP_count1_master_pass count1_master even_clock count0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ passes the rising edge as fast as the n side
XMN_count1_master_gate_b count1_master_out count1_master count1_master_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two, 2x the unit
XMN_count1_master_gate_a count1_master_gate_stack reset_n_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
XMP_count1_master_gate_a count1_master_out reset_n_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMP_count1_master_gate_b count1_master_out count1_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMN_count1_master_hold_data count1_master_hold_ns count1_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_count1_master_hold_clock count1_master even_clock count1_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count1_master_hold_data count1_master_hold_ps count1_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count1_master_hold_clock count1_master even_clock_n count1_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_count1_slave_pass count1_n even_clock count1_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-phase path
XMP_count1_slave_pass count1_n even_clock_n count1_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 3x the n side, so the slave rises about as fast as it falls
XMN_count1_slave_gate_a count1 reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMN_count1_slave_gate_b count1 count1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMP_count1_slave_gate_a count1_slave_gate_stack reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ feeds the next counter flop, a period later
XMP_count1_slave_gate_b count1 count1_n count1_slave_gate_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
XMN_count1_copy count1_copy count1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ odd copy's setup path
XMP_count1_copy count1_copy count1_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_count1_slave_hold_data count1_slave_hold_ns count1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_count1_slave_hold_clock count1_n even_clock_n count1_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count1_slave_hold_data count1_slave_hold_ps count1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_count1_slave_hold_clock count1_n even_clock count1_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper

* odd copy
XMN_copy0_master_pass copy0_master odd_clock_late_n count0_copy vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, small master node
XMP_copy0_master_pass copy0_master odd_clock count0_copy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ passes the rising edge as fast as the n side
XMN_copy0_master_gate_b copy0_master_out copy0_master copy0_master_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two, 2x the unit
XMN_copy0_master_gate_a copy0_master_gate_stack reset_n_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
XMP_copy0_master_gate_a copy0_master_out reset_n_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMP_copy0_master_gate_b copy0_master_out copy0_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMN_copy0_master_hold_data copy0_master_hold_ns copy0_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_copy0_master_hold_clock copy0_master odd_clock copy0_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy0_master_hold_data copy0_master_hold_ps copy0_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy0_master_hold_clock copy0_master odd_clock_late_n copy0_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_copy0_slave_pass copy0_slave odd_clock copy0_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-phase path
XMP_copy0_slave_pass copy0_slave odd_clock_late_n copy0_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 3x the n side, so the slave rises about as fast as it falls
XMN_copy0_slave_gate_a copy0 reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMN_copy0_slave_gate_b copy0 copy0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMP_copy0_slave_gate_a copy0_slave_gate_stack reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ keeper only
XMP_copy0_slave_gate_b copy0 copy0_slave copy0_slave_gate_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
XMN_copy0_slave_hold_data copy0_slave_hold_ns copy0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_copy0_slave_hold_clock copy0_slave odd_clock_late_n copy0_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy0_slave_hold_data copy0_slave_hold_ps copy0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy0_slave_hold_clock copy0_slave odd_clock copy0_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_copy1_master_pass copy1_master odd_clock_late_n count1_copy vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, small master node
XMP_copy1_master_pass copy1_master odd_clock count1_copy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ passes the rising edge as fast as the n side
XMN_copy1_master_gate_b copy1_master_out copy1_master copy1_master_gate_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two, 2x the unit
XMN_copy1_master_gate_a copy1_master_gate_stack reset_n_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
XMP_copy1_master_gate_a copy1_master_out reset_n_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMP_copy1_master_gate_b copy1_master_out copy1_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ parallel pull-up
XMN_copy1_master_hold_data copy1_master_hold_ns copy1_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_copy1_master_hold_clock copy1_master odd_clock copy1_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy1_master_hold_data copy1_master_hold_ps copy1_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy1_master_hold_clock copy1_master odd_clock_late_n copy1_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_copy1_slave_pass copy1_slave odd_clock copy1_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ on the clock-to-phase path
XMP_copy1_slave_pass copy1_slave odd_clock_late_n copy1_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 3x the n side, so the slave rises about as fast as it falls
XMN_copy1_slave_gate_a copy1 reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMN_copy1_slave_gate_b copy1 copy1_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ parallel pull-down
XMP_copy1_slave_gate_a copy1_slave_gate_stack reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ keeper only
XMP_copy1_slave_gate_b copy1 copy1_slave copy1_slave_gate_stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ stack of two
XMN_copy1_slave_hold_data copy1_slave_hold_ns copy1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMN_copy1_slave_hold_clock copy1_slave odd_clock_late_n copy1_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy1_slave_hold_data copy1_slave_hold_ps copy1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper
XMP_copy1_slave_hold_clock copy1_slave odd_clock copy1_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ weak keeper

* phase buffers from the slave nodes
* Phases 0 and 1 take three inversions and 2 and 3 take two. The light three-stage chains get a
* long-channel middle stage so that they rise with the heavily loaded phase_even0.
XMN_phase_even0_first phase_even0_a count0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ light on the slave node
XMP_phase_even0_first phase_even0_a count0_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_phase_even0_second phase_even0_b phase_even0_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 $ effort 3.5
XMP_phase_even0_second phase_even0_b phase_even0_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 mult=1 $ 2x for equal rise and fall
XMN_phase_even0_last phase_even0 phase_even0_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 mult=1 $ six retime and capture clock buffers and their route
XMP_phase_even0_last phase_even0 phase_even0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.2 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54 mult=1 $ 2x for equal rise and fall
XMN_phase_even2_first phase_even2_a count0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ light on the slave node
XMP_phase_even2_first phase_even2_a count0_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_phase_even2_last phase_even2 phase_even2_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36 mult=1 $ two capture clock buffers, a logic load and their route
XMP_phase_even2_last phase_even2 phase_even2_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 mult=1 $ 2x for equal rise and fall
XMN_phase_even1_first phase_even1_a count1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ loads the slave node as phase 0 does
XMP_phase_even1_first phase_even1_a count1_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_phase_even1_second phase_even1_b phase_even1_a vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ long channel, delay to match phase 0
XMP_phase_even1_second phase_even1_b phase_even1_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_phase_even1_last phase_even1 phase_even1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ two capture clock buffers and their route, delay to match phase 0
XMP_phase_even1_last phase_even1 phase_even1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 2x for equal rise and fall
XMN_phase_even3_first phase_even3_a count1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ light on the slave node
XMP_phase_even3_first phase_even3_a count1_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_phase_even3_last phase_even3 phase_even3_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36 mult=1 $ two capture clock buffers, a logic load and their route
XMP_phase_even3_last phase_even3 phase_even3_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 mult=1 $ 2x for equal rise and fall
XMN_phase_odd0_first phase_odd0_a copy0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ loads the slave node as phase 0 does
XMP_phase_odd0_first phase_odd0_a copy0_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_phase_odd0_second phase_odd0_b phase_odd0_a vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ long channel, delay to match phase 0
XMP_phase_odd0_second phase_odd0_b phase_odd0_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_phase_odd0_last phase_odd0 phase_odd0_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ two capture clock buffers and their route, delay to match phase 0
XMP_phase_odd0_last phase_odd0 phase_odd0_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 2x for equal rise and fall
XMN_phase_odd2_first phase_odd2_a copy0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ light on the slave node
XMP_phase_odd2_first phase_odd2_a copy0_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_phase_odd2_last phase_odd2 phase_odd2_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36 mult=1 $ two capture clock buffers, a logic load and their route
XMP_phase_odd2_last phase_odd2 phase_odd2_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 mult=1 $ 2x for equal rise and fall
XMN_phase_odd1_first phase_odd1_a copy1_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ loads the slave node as phase 0 does
XMP_phase_odd1_first phase_odd1_a copy1_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_phase_odd1_second phase_odd1_b phase_odd1_a vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ long channel, delay to match phase 0
XMP_phase_odd1_second phase_odd1_b phase_odd1_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_phase_odd1_last phase_odd1 phase_odd1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ two capture clock buffers and their route, delay to match phase 0
XMP_phase_odd1_last phase_odd1 phase_odd1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 $ 2x for equal rise and fall
XMN_phase_odd3_first phase_odd3_a copy1_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ light on the slave node
XMP_phase_odd3_first phase_odd3_a copy1_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_phase_odd3_last phase_odd3 phase_odd3_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36 mult=1 $ two capture clock buffers, a logic load and their route
XMP_phase_odd3_last phase_odd3 phase_odd3_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 mult=1 $ 2x for equal rise and fall

* wire estimates
Cw_reset reset vss 2f
Cw_reset_n_buf reset_n_buf vss 2f
Cw_even_clock_delay1 even_clock_delay1 vss 0.5f
Cw_even_clock_delay2 even_clock_delay2 vss 0.5f
Cw_even_clock_delay3 even_clock_delay3 vss 0.5f
Cw_even_clock_delay4 even_clock_delay4 vss 0.5f
Cw_even_clock_delay5 even_clock_delay5 vss 0.5f
Cw_even_clock_delay6 even_clock_delay6 vss 0.5f
Cw_even_clock even_clock vss 1.5f
Cw_even_clock_n even_clock_n vss 1.5f
Cw_odd_clock_delay1 odd_clock_delay1 vss 0.5f
Cw_odd_clock_delay2 odd_clock_delay2 vss 0.5f
Cw_odd_clock_delay3 odd_clock_delay3 vss 0.5f
Cw_odd_clock_delay4 odd_clock_delay4 vss 0.5f
Cw_odd_clock_delay5 odd_clock_delay5 vss 0.5f
Cw_odd_clock_delay6 odd_clock_delay6 vss 0.5f
Cw_odd_clock odd_clock vss 1.5f
Cw_odd_clock_n odd_clock_n vss 1.5f
Cw_odd_clock_late_n odd_clock_late_n vss 1.5f
Cw_count0_master_gate_stack count0_master_gate_stack vss 0.3f
Cw_count0_master_hold_ns count0_master_hold_ns vss 0.3f
Cw_count0_master_hold_ps count0_master_hold_ps vss 0.3f
Cw_count0_slave_gate_stack count0_slave_gate_stack vss 0.3f
Cw_count0_copy count0_copy vss 0.5f
Cw_count0_slave_hold_ns count0_slave_hold_ns vss 0.3f
Cw_count0_slave_hold_ps count0_slave_hold_ps vss 0.3f
Cw_count0_master count0_master vss 0.5f
Cw_count0_master_out count0_master_out vss 0.5f
Cw_count0_slave count0_slave vss 0.5f
Cw_count0 count0 vss 0.5f
Cw_count1_master_gate_stack count1_master_gate_stack vss 0.3f
Cw_count1_master_hold_ns count1_master_hold_ns vss 0.3f
Cw_count1_master_hold_ps count1_master_hold_ps vss 0.3f
Cw_count1_slave_gate_stack count1_slave_gate_stack vss 0.3f
Cw_count1_copy count1_copy vss 0.5f
Cw_count1_slave_hold_ns count1_slave_hold_ns vss 0.3f
Cw_count1_slave_hold_ps count1_slave_hold_ps vss 0.3f
Cw_count1_master count1_master vss 0.5f
Cw_count1_master_out count1_master_out vss 0.5f
Cw_count1_n count1_n vss 0.5f
Cw_count1 count1 vss 0.5f
Cw_copy0_master_gate_stack copy0_master_gate_stack vss 0.3f
Cw_copy0_master_hold_ns copy0_master_hold_ns vss 0.3f
Cw_copy0_master_hold_ps copy0_master_hold_ps vss 0.3f
Cw_copy0_slave_gate_stack copy0_slave_gate_stack vss 0.3f
Cw_copy0_slave_hold_ns copy0_slave_hold_ns vss 0.3f
Cw_copy0_slave_hold_ps copy0_slave_hold_ps vss 0.3f
Cw_copy0_master copy0_master vss 0.5f
Cw_copy0_master_out copy0_master_out vss 0.5f
Cw_copy0_slave copy0_slave vss 0.5f
Cw_copy0 copy0 vss 0.5f
Cw_copy1_master_gate_stack copy1_master_gate_stack vss 0.3f
Cw_copy1_master_hold_ns copy1_master_hold_ns vss 0.3f
Cw_copy1_master_hold_ps copy1_master_hold_ps vss 0.3f
Cw_copy1_slave_gate_stack copy1_slave_gate_stack vss 0.3f
Cw_copy1_slave_hold_ns copy1_slave_hold_ns vss 0.3f
Cw_copy1_slave_hold_ps copy1_slave_hold_ps vss 0.3f
Cw_copy1_master copy1_master vss 0.5f
Cw_copy1_master_out copy1_master_out vss 0.5f
Cw_copy1_slave copy1_slave vss 0.5f
Cw_copy1 copy1 vss 0.5f
Cw_phase_even0_a phase_even0_a vss 0.5f
Cw_phase_even0_b phase_even0_b vss 0.5f
Cw_phase_even2_a phase_even2_a vss 0.5f
Cw_phase_even1_a phase_even1_a vss 0.5f
Cw_phase_even1_b phase_even1_b vss 0.5f
Cw_phase_even3_a phase_even3_a vss 0.5f
Cw_phase_odd0_a phase_odd0_a vss 0.5f
Cw_phase_odd0_b phase_odd0_b vss 0.5f
Cw_phase_odd2_a phase_odd2_a vss 0.5f
Cw_phase_odd1_a phase_odd1_a vss 0.5f
Cw_phase_odd1_b phase_odd1_b vss 0.5f
Cw_phase_odd3_a phase_odd3_a vss 0.5f
Cw_phase_even0 phase_even0 vss 15f
Cw_phase_even1 phase_even1 vss 8f
Cw_phase_even2 phase_even2 vss 8f
Cw_phase_even3 phase_even3 vss 8f
Cw_phase_odd0 phase_odd0 vss 8f
Cw_phase_odd1 phase_odd1 vss 8f
Cw_phase_odd2 phase_odd2 vss 8f
Cw_phase_odd3 phase_odd3 vss 8f
.ends kp_divider

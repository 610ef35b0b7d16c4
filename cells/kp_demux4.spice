* kp_demux4: 1:4 demultiplexer, static master-slave flip-flops
.subckt kp_demux4 d clk0 clk1 clk2 clk3 retime q0 q1 q2 q3 vdd vss

* local clocks
XMN_clk0_first clk0_inv clk0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 mult=1 $ drives second stage and four gates
XMP_clk0_first clk0_inv clk0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 mult=1 $ 2x for equal rise and fall
XMN_clk0_second clk0_buf clk0_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ four gates of one flop
XMP_clk0_second clk0_buf clk0_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
Cw_clk0_inv clk0_inv vss 1f $ wire estimate
Cw_clk0_buf clk0_buf vss 1f $ wire estimate
XMN_clk1_first clk1_inv clk1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 mult=1 $ drives second stage and four gates
XMP_clk1_first clk1_inv clk1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 mult=1 $ 2x for equal rise and fall
XMN_clk1_second clk1_buf clk1_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ four gates of one flop
XMP_clk1_second clk1_buf clk1_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
Cw_clk1_inv clk1_inv vss 1f $ wire estimate
Cw_clk1_buf clk1_buf vss 1f $ wire estimate
XMN_clk2_first clk2_inv clk2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 mult=1 $ drives second stage and four gates
XMP_clk2_first clk2_inv clk2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 mult=1 $ 2x for equal rise and fall
XMN_clk2_second clk2_buf clk2_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ four gates of one flop
XMP_clk2_second clk2_buf clk2_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
Cw_clk2_inv clk2_inv vss 1f $ wire estimate
Cw_clk2_buf clk2_buf vss 1f $ wire estimate
XMN_clk3_first clk3_inv clk3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 mult=1 $ drives second stage and four gates
XMP_clk3_first clk3_inv clk3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 mult=1 $ 2x for equal rise and fall
XMN_clk3_second clk3_buf clk3_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ four gates of one flop
XMP_clk3_second clk3_buf clk3_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
Cw_clk3_inv clk3_inv vss 1f $ wire estimate
Cw_clk3_buf clk3_buf vss 1f $ wire estimate

* The retime buffer carries four flops with the same stage effort as a capture
* buffer, so its delay matches clk0 at the shared edge and the hold margin stays.
XMN_retime_first retime_inv retime vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 mult=1 $ 4x the capture buffer
XMP_retime_first retime_inv retime vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82 mult=1 $ 2x for equal rise and fall
XMN_retime_second retime_buf retime_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.56 nf=4 ad=0.3712 as=0.5568 pd=3.72 ps=5.58 mult=1 $ 4x the capture buffer
XMP_retime_second retime_buf retime_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=4 ad=0.7308 as=1.096 pd=6.2 ps=9.3 mult=1 $ 2x for equal rise and fall
Cw_retime_inv retime_inv vss 3f $ wire estimate
Cw_retime_buf retime_buf vss 3f $ wire estimate
Cw_d d vss 3f $ wire estimate

* capture flop 0
XMN_capture0_master_pass capture0_master clk0_inv d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_capture0_master_pass capture0_master clk0_buf d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_capture0_master_inv capture0_master_out capture0_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_capture0_master_inv capture0_master_out capture0_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_capture0_master_hold_data capture0_master_hold_ns capture0_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture0_master_hold_clock capture0_master clk0_buf capture0_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture0_master_hold_data capture0_master_hold_ps capture0_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture0_master_hold_clock capture0_master clk0_inv capture0_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture0_slave_pass capture0_slave clk0_buf capture0_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_capture0_slave_pass capture0_slave clk0_inv capture0_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_capture0_slave_inv capture0_q capture0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ drives the retime flop 20 um away
XMP_capture0_slave_inv capture0_q capture0_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_capture0_slave_hold_data capture0_slave_hold_ns capture0_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture0_slave_hold_clock capture0_slave clk0_inv capture0_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture0_slave_hold_data capture0_slave_hold_ps capture0_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture0_slave_hold_clock capture0_slave clk0_buf capture0_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_capture0_master capture0_master vss 0.5f $ wire estimate
Cw_capture0_master_out capture0_master_out vss 0.5f $ wire estimate
Cw_capture0_slave capture0_slave vss 0.5f $ wire estimate
Cw_capture0_master_hold_ns capture0_master_hold_ns vss 0.5f $ wire estimate
Cw_capture0_master_hold_ps capture0_master_hold_ps vss 0.5f $ wire estimate
Cw_capture0_slave_hold_ns capture0_slave_hold_ns vss 0.5f $ wire estimate
Cw_capture0_slave_hold_ps capture0_slave_hold_ps vss 0.5f $ wire estimate
Cw_capture0_q capture0_q vss 2f $ wire estimate

* capture flop 1
XMN_capture1_master_pass capture1_master clk1_inv d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_capture1_master_pass capture1_master clk1_buf d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_capture1_master_inv capture1_master_out capture1_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_capture1_master_inv capture1_master_out capture1_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_capture1_master_hold_data capture1_master_hold_ns capture1_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture1_master_hold_clock capture1_master clk1_buf capture1_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture1_master_hold_data capture1_master_hold_ps capture1_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture1_master_hold_clock capture1_master clk1_inv capture1_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture1_slave_pass capture1_slave clk1_buf capture1_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_capture1_slave_pass capture1_slave clk1_inv capture1_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_capture1_slave_inv capture1_q capture1_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ drives the retime flop 20 um away
XMP_capture1_slave_inv capture1_q capture1_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_capture1_slave_hold_data capture1_slave_hold_ns capture1_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture1_slave_hold_clock capture1_slave clk1_inv capture1_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture1_slave_hold_data capture1_slave_hold_ps capture1_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture1_slave_hold_clock capture1_slave clk1_buf capture1_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_capture1_master capture1_master vss 0.5f $ wire estimate
Cw_capture1_master_out capture1_master_out vss 0.5f $ wire estimate
Cw_capture1_slave capture1_slave vss 0.5f $ wire estimate
Cw_capture1_master_hold_ns capture1_master_hold_ns vss 0.5f $ wire estimate
Cw_capture1_master_hold_ps capture1_master_hold_ps vss 0.5f $ wire estimate
Cw_capture1_slave_hold_ns capture1_slave_hold_ns vss 0.5f $ wire estimate
Cw_capture1_slave_hold_ps capture1_slave_hold_ps vss 0.5f $ wire estimate
Cw_capture1_q capture1_q vss 2f $ wire estimate

* capture flop 2
XMN_capture2_master_pass capture2_master clk2_inv d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_capture2_master_pass capture2_master clk2_buf d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_capture2_master_inv capture2_master_out capture2_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_capture2_master_inv capture2_master_out capture2_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_capture2_master_hold_data capture2_master_hold_ns capture2_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture2_master_hold_clock capture2_master clk2_buf capture2_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture2_master_hold_data capture2_master_hold_ps capture2_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture2_master_hold_clock capture2_master clk2_inv capture2_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture2_slave_pass capture2_slave clk2_buf capture2_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_capture2_slave_pass capture2_slave clk2_inv capture2_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_capture2_slave_inv capture2_q capture2_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ drives the retime flop 20 um away
XMP_capture2_slave_inv capture2_q capture2_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_capture2_slave_hold_data capture2_slave_hold_ns capture2_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture2_slave_hold_clock capture2_slave clk2_inv capture2_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture2_slave_hold_data capture2_slave_hold_ps capture2_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture2_slave_hold_clock capture2_slave clk2_buf capture2_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_capture2_master capture2_master vss 0.5f $ wire estimate
Cw_capture2_master_out capture2_master_out vss 0.5f $ wire estimate
Cw_capture2_slave capture2_slave vss 0.5f $ wire estimate
Cw_capture2_master_hold_ns capture2_master_hold_ns vss 0.5f $ wire estimate
Cw_capture2_master_hold_ps capture2_master_hold_ps vss 0.5f $ wire estimate
Cw_capture2_slave_hold_ns capture2_slave_hold_ns vss 0.5f $ wire estimate
Cw_capture2_slave_hold_ps capture2_slave_hold_ps vss 0.5f $ wire estimate
Cw_capture2_q capture2_q vss 2f $ wire estimate

* capture flop 3
XMN_capture3_master_pass capture3_master clk3_inv d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_capture3_master_pass capture3_master clk3_buf d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_capture3_master_inv capture3_master_out capture3_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_capture3_master_inv capture3_master_out capture3_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_capture3_master_hold_data capture3_master_hold_ns capture3_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture3_master_hold_clock capture3_master clk3_buf capture3_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture3_master_hold_data capture3_master_hold_ps capture3_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture3_master_hold_clock capture3_master clk3_inv capture3_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture3_slave_pass capture3_slave clk3_buf capture3_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_capture3_slave_pass capture3_slave clk3_inv capture3_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_capture3_slave_inv capture3_q capture3_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ drives the retime flop 20 um away
XMP_capture3_slave_inv capture3_q capture3_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 $ 2x for equal rise and fall
XMN_capture3_slave_hold_data capture3_slave_hold_ns capture3_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_capture3_slave_hold_clock capture3_slave clk3_inv capture3_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture3_slave_hold_data capture3_slave_hold_ps capture3_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_capture3_slave_hold_clock capture3_slave clk3_buf capture3_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_capture3_master capture3_master vss 0.5f $ wire estimate
Cw_capture3_master_out capture3_master_out vss 0.5f $ wire estimate
Cw_capture3_slave capture3_slave vss 0.5f $ wire estimate
Cw_capture3_master_hold_ns capture3_master_hold_ns vss 0.5f $ wire estimate
Cw_capture3_master_hold_ps capture3_master_hold_ps vss 0.5f $ wire estimate
Cw_capture3_slave_hold_ns capture3_slave_hold_ns vss 0.5f $ wire estimate
Cw_capture3_slave_hold_ps capture3_slave_hold_ps vss 0.5f $ wire estimate
Cw_capture3_q capture3_q vss 2f $ wire estimate

* retime flop 0
XMN_retime0_master_pass retime0_master retime_inv capture0_q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_retime0_master_pass retime0_master retime_buf capture0_q vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_retime0_master_inv retime0_master_out retime0_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_retime0_master_inv retime0_master_out retime0_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_retime0_master_hold_data retime0_master_hold_ns retime0_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime0_master_hold_clock retime0_master retime_buf retime0_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime0_master_hold_data retime0_master_hold_ps retime0_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime0_master_hold_clock retime0_master retime_inv retime0_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime0_slave_pass retime0_slave retime_buf retime0_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_retime0_slave_pass retime0_slave retime_inv retime0_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_retime0_slave_inv q0 retime0_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ 5 fF route plus a logic inverter
XMP_retime0_slave_inv q0 retime0_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ 2x for equal rise and fall
XMN_retime0_slave_hold_data retime0_slave_hold_ns q0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime0_slave_hold_clock retime0_slave retime_inv retime0_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime0_slave_hold_data retime0_slave_hold_ps q0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime0_slave_hold_clock retime0_slave retime_buf retime0_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_retime0_master retime0_master vss 0.5f $ wire estimate
Cw_retime0_master_out retime0_master_out vss 0.5f $ wire estimate
Cw_retime0_slave retime0_slave vss 0.5f $ wire estimate
Cw_retime0_master_hold_ns retime0_master_hold_ns vss 0.5f $ wire estimate
Cw_retime0_master_hold_ps retime0_master_hold_ps vss 0.5f $ wire estimate
Cw_retime0_slave_hold_ns retime0_slave_hold_ns vss 0.5f $ wire estimate
Cw_retime0_slave_hold_ps retime0_slave_hold_ps vss 0.5f $ wire estimate
Cw_q0 q0 vss 1f $ wire estimate

* retime flop 1
XMN_retime1_master_pass retime1_master retime_inv capture1_q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_retime1_master_pass retime1_master retime_buf capture1_q vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_retime1_master_inv retime1_master_out retime1_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_retime1_master_inv retime1_master_out retime1_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_retime1_master_hold_data retime1_master_hold_ns retime1_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime1_master_hold_clock retime1_master retime_buf retime1_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime1_master_hold_data retime1_master_hold_ps retime1_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime1_master_hold_clock retime1_master retime_inv retime1_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime1_slave_pass retime1_slave retime_buf retime1_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_retime1_slave_pass retime1_slave retime_inv retime1_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_retime1_slave_inv q1 retime1_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ 5 fF route plus a logic inverter
XMP_retime1_slave_inv q1 retime1_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ 2x for equal rise and fall
XMN_retime1_slave_hold_data retime1_slave_hold_ns q1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime1_slave_hold_clock retime1_slave retime_inv retime1_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime1_slave_hold_data retime1_slave_hold_ps q1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime1_slave_hold_clock retime1_slave retime_buf retime1_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_retime1_master retime1_master vss 0.5f $ wire estimate
Cw_retime1_master_out retime1_master_out vss 0.5f $ wire estimate
Cw_retime1_slave retime1_slave vss 0.5f $ wire estimate
Cw_retime1_master_hold_ns retime1_master_hold_ns vss 0.5f $ wire estimate
Cw_retime1_master_hold_ps retime1_master_hold_ps vss 0.5f $ wire estimate
Cw_retime1_slave_hold_ns retime1_slave_hold_ns vss 0.5f $ wire estimate
Cw_retime1_slave_hold_ps retime1_slave_hold_ps vss 0.5f $ wire estimate
Cw_q1 q1 vss 1f $ wire estimate

* retime flop 2
XMN_retime2_master_pass retime2_master retime_inv capture2_q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_retime2_master_pass retime2_master retime_buf capture2_q vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_retime2_master_inv retime2_master_out retime2_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_retime2_master_inv retime2_master_out retime2_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_retime2_master_hold_data retime2_master_hold_ns retime2_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime2_master_hold_clock retime2_master retime_buf retime2_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime2_master_hold_data retime2_master_hold_ps retime2_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime2_master_hold_clock retime2_master retime_inv retime2_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime2_slave_pass retime2_slave retime_buf retime2_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_retime2_slave_pass retime2_slave retime_inv retime2_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_retime2_slave_inv q2 retime2_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ 5 fF route plus a logic inverter
XMP_retime2_slave_inv q2 retime2_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ 2x for equal rise and fall
XMN_retime2_slave_hold_data retime2_slave_hold_ns q2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime2_slave_hold_clock retime2_slave retime_inv retime2_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime2_slave_hold_data retime2_slave_hold_ps q2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime2_slave_hold_clock retime2_slave retime_buf retime2_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_retime2_master retime2_master vss 0.5f $ wire estimate
Cw_retime2_master_out retime2_master_out vss 0.5f $ wire estimate
Cw_retime2_slave retime2_slave vss 0.5f $ wire estimate
Cw_retime2_master_hold_ns retime2_master_hold_ns vss 0.5f $ wire estimate
Cw_retime2_master_hold_ps retime2_master_hold_ps vss 0.5f $ wire estimate
Cw_retime2_slave_hold_ns retime2_slave_hold_ns vss 0.5f $ wire estimate
Cw_retime2_slave_hold_ps retime2_slave_hold_ps vss 0.5f $ wire estimate
Cw_q2 q2 vss 1f $ wire estimate

* retime flop 3
XMN_retime3_master_pass retime3_master retime_inv capture3_q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, master node is small
XMP_retime3_master_pass retime3_master retime_buf capture3_q vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, helps the high level through
XMN_retime3_master_inv retime3_master_out retime3_master vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ drives the slave pass and keeper
XMP_retime3_master_inv retime3_master_out retime3_master vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 $ 2x for equal rise and fall
XMN_retime3_master_hold_data retime3_master_hold_ns retime3_master_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime3_master_hold_clock retime3_master retime_buf retime3_master_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime3_master_hold_data retime3_master_hold_ps retime3_master_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime3_master_hold_clock retime3_master retime_inv retime3_master_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime3_slave_pass retime3_slave retime_buf retime3_master_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMP_retime3_slave_pass retime3_slave retime_inv retime3_master_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 $ wider, on the clock-to-q path
XMN_retime3_slave_inv q3 retime3_slave vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ 5 fF route plus a logic inverter
XMP_retime3_slave_inv q3 retime3_slave vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 $ 2x for equal rise and fall
XMN_retime3_slave_hold_data retime3_slave_hold_ns q3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMN_retime3_slave_hold_clock retime3_slave retime_inv retime3_slave_hold_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime3_slave_hold_data retime3_slave_hold_ps q3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
XMP_retime3_slave_hold_clock retime3_slave retime_buf retime3_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ keeper, minimum
Cw_retime3_master retime3_master vss 0.5f $ wire estimate
Cw_retime3_master_out retime3_master_out vss 0.5f $ wire estimate
Cw_retime3_slave retime3_slave vss 0.5f $ wire estimate
Cw_retime3_master_hold_ns retime3_master_hold_ns vss 0.5f $ wire estimate
Cw_retime3_master_hold_ps retime3_master_hold_ps vss 0.5f $ wire estimate
Cw_retime3_slave_hold_ns retime3_slave_hold_ns vss 0.5f $ wire estimate
Cw_retime3_slave_hold_ps retime3_slave_hold_ps vss 0.5f $ wire estimate
Cw_q3 q3 vss 1f $ wire estimate
.ends

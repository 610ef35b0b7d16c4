* kp_slicer: StrongARM latch, lvt NMOS input pair
.subckt kp_slicer inp inn clk outp outn vdd vss

* clocked tail
XMN0 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 mult=1 $ peak drop 30 mV at slow_cold, 6 um cost up to 25 ps

* input pair
* The lvt NMOS passes about as much current per um at L = 0.15 as at 0.5 here,
* so we take the shortest L and spend the gate area on width.
XMN1 pair_p inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24 mult=1 $ 1.35 um2 for 6.6 mV pair sigma, wider passes 16 fF on inn
XMN2 pair_n inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9 nf=4 ad=1.305 as=1.9575 pd=10.16 ps=15.24 mult=1 $ matches XMN1

* clocked cascode
* These switches open in reset, so the pair drains and the tail stay near
* ground and hardly move at the clock edge. With the gates on vdd instead, the
* falling tail and drains kicked inn through its 150 ohm source by 6 mV of
* offset and the decision came 45 ps later at slow_cold.
XMN3 source_p clk pair_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 mult=1 $ 12 um, at 4 um its mismatch skewed the start of each side by up to 14 mV
XMN4 source_n clk pair_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 mult=1 $ matches XMN3

* cross-coupled pair
* With the input common mode at 0.93 V the pair gains less before these
* devices take over, so we widened them and the cascodes for their mismatch.
XMN5 latch_p latch_n source_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 mult=1 $ lvt for its 0.6 V source at slow_cold, at 2 um its mismatch gave up to 18 mV, 8 um costs 20 ps
XMN6 latch_n latch_p source_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 mult=1 $ matches XMN5
XMP1 latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ lvt, svt PMOS needs 0.92 V at slow_cold; small to load the latch lightly
XMP2 latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ matches XMP1

* precharge
XMP3 latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 $ at 1 um the wider latch nodes reset late and clk to q reached 355 ps at slow_cold
XMP4 latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 $ matches XMP3
XMP5 source_p clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ at 1 um the source nodes kept up to 9 mV of hysteresis with wider latch NMOS
XMP6 source_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ matches XMP5

* kickback compensation
* The threshold on inp sits on 3.2 pF and hardly moves, but inn is driven
* through about 150 ohm, so the charge that the pair draws at the clock edge
* becomes offset on inn alone. XMN7 grows its channel as clk_b falls and
* returns an opposite charge to inn. It sits on inn only on purpose.
XMP7 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ drives only the dummy channel
XMN8 clk_b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ drives only the dummy channel
XMN7 clk_b inn clk_b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 mult=1 $ same device as the pair so it tracks, width for 1 to 2 mV left at every corner

* output buffers
* The inp side drives outn. The first inverters must trip below the dip of
* the losing latch node (1.1 V at tt for 10 mV), or both outputs pulse low.
XMP8 mid_n latch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ lvt, so mid rises soon after the latch node falls at slow_cold
XMN9 mid_n latch_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ holds mid low in reset, weak to keep the trip point low
XMP9 mid_p latch_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ matches XMP8
XMN10 mid_p latch_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ matches XMN9
XMP10 outn mid_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 $ restores the NAND input in reset
XMN11 outn mid_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ lvt, pulls one NAND input of the SR latch down early
XMP11 outp mid_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 $ matches XMP10
XMN12 outp mid_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ matches XMN11

* wire estimates
Cw_tail tail vss 1f
Cw_pair_p pair_p vss 0.5f
Cw_pair_n pair_n vss 0.5f
Cw_source_p source_p vss 0.8f
Cw_source_n source_n vss 0.8f
Cw_latch_p latch_p vss 0.8f
Cw_latch_n latch_n vss 0.8f
Cw_clk_b clk_b vss 1f
Cw_mid_p mid_p vss 0.5f
Cw_mid_n mid_n vss 0.5f
Cw_outp outp vss 1f
Cw_outn outn vss 1f

.ends kp_slicer

* kp_slicer: double-tail latch, PMOS lvt input stage
.subckt kp_slicer inp inn clk outp outn vdd vss

* clock inverter
XMP0 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ tail and two reset gates, about 22 fF
XMN0 clk_b clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ falling clk_b starts evaluation, so the stronger side

* The input pair is PMOS lvt because an lvt NMOS pair of this width carries
* under 20 uA at a 0.7 V common mode at slow cold.
* Its area is set by matching, not speed, since pfet_01v8_lvt mismatch is
* twice that of the lvt NMOS.
* input stage
XMP1 tail clk_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 mult=1 $ tail reaches vdd 20 ps after clk_b at slow cold
XMP2 integ_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 mult=1 $ 4 um2 for 7.7 mV sigma of the pair
XMP3 integ_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 mult=1 $ 4 um2 for 7.7 mV sigma of the pair
XMN1 integ_p clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 $ near minimum, 500 ps of reset is ample
XMN2 integ_n clk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 $ near minimum, 500 ps of reset is ample

* second-stage inputs
* Standard Vt on purpose: the integrators must climb further before the
* latch is released, which raises the first-stage gain and hides the
* latch mismatch.
XMN5 stack_p integ_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ trips near 0.7 V at slow cold
XMN6 stack_n integ_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ trips near 0.7 V at slow cold

* latch
XMP6 latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ restores the losing side
XMP7 latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 $ restores the losing side
XMN3 latch_p latch_n stack_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ lvt for regeneration at slow cold
XMN4 latch_n latch_p stack_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ lvt for regeneration at slow cold

* reset
XMP4 latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 $ recharges the latch node and a buffer gate in the low phase
XMP5 latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1 $ recharges the latch node and a buffer gate in the low phase
* The stack nodes are precharged too. Left to the cross-coupled NMOS they
* settle unequally after a decision and give about 4 mV of memory.
XMP13 stack_p clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, only removes memory
XMP14 stack_n clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 $ minimum, only removes memory

* output buffers
* Two inverters keep the SR latch off the latch nodes, because a NAND input
* loads its driver differently with q high and q low.
XMP9 mid_p latch_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ skewed high to catch the falling latch node early
XMN9 mid_p latch_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 $ only restores during reset
XMP10 mid_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ skewed high to catch the falling latch node early
XMN10 mid_n latch_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 $ only restores during reset
XMP11 outp mid_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ restores during reset
XMN11 outp mid_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ drives one NAND input of the SR latch
XMP12 outn mid_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 $ restores during reset
XMN12 outn mid_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1 $ drives one NAND input of the SR latch

* wire estimates
Cw_clk_b clk_b vss 1.5f
Cw_tail tail vss 1f
Cw_integ_p integ_p vss 0.8f
Cw_integ_n integ_n vss 0.8f
Cw_stack_p stack_p vss 0.5f
Cw_stack_n stack_n vss 0.5f
Cw_latch_p latch_p vss 0.8f
Cw_latch_n latch_n vss 0.8f
Cw_mid_p mid_p vss 0.5f
Cw_mid_n mid_n vss 0.5f
Cw_outp outp vss 1f
Cw_outn outn vss 1f

.ends kp_slicer

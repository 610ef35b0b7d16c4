* kp_ring_dco: four-phase ring oscillator on a current-fed virtual supply
.subckt kp_ring_dco coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ early_even late_even early_odd late_odd clk0 clk90 clk180 clk270 vdd vss

* The ring runs on vring, fed by PMOS legs that all mirror one coarse-set current. The coarse bits
* switch legs inside a chain of five mirrors, so each bit multiplies the reference by a fixed ratio and
* every coarse step is about 7 % of the current, 3.5 % of the frequency, at any code and corner. The fine
* and proportional legs carry a fixed share of the same current, so their steps in ppm are device ratios.

* reference
* near 7 uA at tt; it spreads about 1.6 times over the corners, which the coarse code spans
XRREF bias0 vss vss sky130_fd_pr__res_high_po w=0.35 l=190
* diode of the first coarse mirror, 13 units
XMREF bias0 bias0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13
* holds the reference against the coarse switches' coupling
XCB0 bias0 vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1

* coarse mirror chain
* Stage k mirrors bias_k into the diode of bias_k+1, with an extra leg that coarse_k switches in.
* (base + extra) / base sets the stage ratio, near 1.075 to the power 2^k. Units are 2 x 4 um: at
* 1 x 1 um the ratios sagged as the diodes' voltages rose with the current, and the step into code 16
* came out twice the others. Bit 4 is 22/7 rather than 19/6 for the same reason.
* coarse0, ratio 14/13 = 1.0769
XMCB0 bias1 bias0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13
XMCE0 bias1 coarse_gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMCD1 bias1 bias1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13
* coarse1, ratio 15/13 = 1.1538
XMCB1 bias2 bias1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13
XMCE1 bias2 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMCD2 bias2 bias2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
* coarse2, ratio 4/3 = 1.3333
XMCB2 bias3 bias2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
XMCE2 bias3 coarse_gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMCD3 bias3 bias3 vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
* coarse3, ratio 16/9 = 1.7778
XMCB3 bias4 bias3 vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
XMCE3 bias4 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
XMCD4 bias4 bias4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
* coarse4, ratio 22/7 = 3.1429
XMCB4 coarse_set bias4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
XMCE4 coarse_set coarse_gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
* coarse-set diode, 10 units
XMCSET coarse_set coarse_set vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10

* coarse leg gates, bias when the bit is set and off when clear
* static, minimum size
XMNI0 coarse0_n coarse0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI0 coarse0_n coarse0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
* lvt, so it still passes the bias at slow cold
XMPS0 coarse_gate0 coarse0_n bias0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPU0 coarse_gate0 coarse0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI1 coarse1_n coarse1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI1 coarse1_n coarse1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMNS1 coarse_gate1 coarse1 bias1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMND1 coarse_gate1 coarse1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI2 coarse2_n coarse2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI2 coarse2_n coarse2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMPS2 coarse_gate2 coarse2_n bias2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPU2 coarse_gate2 coarse2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI3 coarse3_n coarse3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI3 coarse3_n coarse3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMNS3 coarse_gate3 coarse3 bias3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMND3 coarse_gate3 coarse3_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNI4 coarse4_n coarse4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPI4 coarse4_n coarse4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMPS4 coarse_gate4 coarse4_n bias4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPU4 coarse_gate4 coarse4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1

* ring and fine biases, both from the coarse-set current
* 1:1 into the ring bias
XMSETR ring_bias coarse_set vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
* a tenth into the fine bias, which needs little current because no leg switches its gate
XMSETF fine_bias coarse_set vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* ring bias diode, 4 units of the base leg, so the base leg is 15 times the coarse-set current
XMRD ring_bias ring_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* fine bias diode, 15 fine units; with the tenth above it sets the fine share
XMFD fine_bias fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
* holds the fine bias against its legs' drain steps
XCFB fine_bias vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mult=1

* legs into vring
* base, 2 x 0.5 um units, short to keep the gate small; its headroom is only 0.35 V at slow
XMBASE vring ring_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=60

* Fine and proportional legs always conduct and their drains are steered, to vring or away from it.
* Their bias comes from a diode of under 1 uA with 2 pF of gates on it. Switching gates onto it,
* as the coarse chain does, would throw it by up to about 0.2 V at the 255 to 256 carry and ratchet
* it under the proportional votes; steered drains leave it alone.
* Fine legs in units of 0.42 x 1 um. All 511 units carry 0.227 of the base current, so a unit is
* about 444 ppm of the current and 200 to 250 ppm of the frequency at every corner.
* The two top bits are single devices, each on its own leg net.
XMFINE0 fine_leg0 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMFINE1 fine_leg1 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMFINE2 fine_leg2 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMFINE3 fine_leg3 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMFINE4 fine_leg4 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMFINE5 fine_leg5 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XMFINE6 fine_leg6 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
XMFINE7 fine_leg7 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
XMFINE8 fine_leg8 fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256

* proportional legs, 5 fine units each, equal in both banks
XMEARLY_EVEN early_even_leg fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
XMLATE_EVEN late_even_leg fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
XMEARLY_ODD early_odd_leg fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
XMLATE_ODD late_odd_leg fine_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5

* fine steering, to vring when the bit is set
* lvt for their 0.6 V of drive at slow_cold; one switch per 16 units keeps the drop alike on every bit
XMNF0 fine0_n fine0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF0 fine0_n fine0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER0 vring fine0_n fine_leg0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP0 vss fine0 fine_leg0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNF1 fine1_n fine1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF1 fine1_n fine1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER1 vring fine1_n fine_leg1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP1 vss fine1 fine_leg1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNF2 fine2_n fine2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF2 fine2_n fine2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER2 vring fine2_n fine_leg2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP2 vss fine2 fine_leg2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNF3 fine3_n fine3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF3 fine3_n fine3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER3 vring fine3_n fine_leg3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP3 vss fine3 fine_leg3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNF4 fine4_n fine4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF4 fine4_n fine4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER4 vring fine4_n fine_leg4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP4 vss fine4 fine_leg4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNF5 fine5_n fine5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF5 fine5_n fine5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER5 vring fine5_n fine_leg5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMDUMP5 vss fine5 fine_leg5 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMNF6 fine6_n fine6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF6 fine6_n fine6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER6 vring fine6_n fine_leg6 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMDUMP6 vss fine6 fine_leg6 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMNF7 fine7_n fine7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF7 fine7_n fine7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER7 vring fine7_n fine_leg7 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMDUMP7 vss fine7 fine_leg7 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMNF8 fine8_n fine8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPF8 fine8_n fine8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER8 vring fine8_n fine_leg8 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMDUMP8 vss fine8 fine_leg8 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16

* proportional steering
* The early legs feed vring unless early is high and the late legs only while late is high, so
* with no vote the ring runs at its code's own frequency.
* An idle leg dumps into vdump, which a follower holds at vring, so its drain hardly moves when it
* is steered. Dumped to vss, a drain fell to one threshold and took about 2 fC from vring on every
* vote, which made the ring step the wrong way first and biased it by the vote rate.
* A steering switch takes its channel charge from vring as it turns on and returns it as it turns
* off, which still moved the ring the wrong way by about 0.3 ps after every vote. A dummy on vring,
* gated like the dump switch, gives that charge back. It is a standard-threshold device at the
* shortest length, about half the lvt switch's charge; an lvt dummy overshot three times the other way.
XMN_EARLY_EVEN early_even_n early_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP_EARLY_EVEN early_even_n early_even vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER_EARLY_EVEN vring early_even early_even_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP_EARLY_EVEN vdump early_even_n early_even_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMMY_EARLY_EVEN vring early_even_n vring vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN_LATE_EVEN late_even_n late_even vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP_LATE_EVEN late_even_n late_even vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER_LATE_EVEN vring late_even_n late_even_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP_LATE_EVEN vdump late_even late_even_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMMY_LATE_EVEN vring late_even vring vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN_EARLY_ODD early_odd_n early_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP_EARLY_ODD early_odd_n early_odd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER_EARLY_ODD vring early_odd early_odd_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP_EARLY_ODD vdump early_odd_n early_odd_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMMY_EARLY_ODD vring early_odd_n vring vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMN_LATE_ODD late_odd_n late_odd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMP_LATE_ODD late_odd_n late_odd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMSTEER_LATE_ODD vring late_odd_n late_odd_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMP_LATE_ODD vdump late_odd late_odd_leg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMDUMMY_LATE_ODD vring late_odd vring vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1

* vdump follower
* tail 0.8 of the coarse-set current, about 12 uA at tt's 1 GHz code. At a fifth of it, two dumped
* legs held vdump 40 mV above vring; now it sits about 13 mV above.
XMDT dump_tail coarse_set vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* input on vring at the mirror's diode, output on vdump, which is its own feedback input
XMDI dump_mirror vring dump_tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMDO vdump vdump dump_tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* lvt load for headroom: vring reaches 1.56 V at slow's top code, 0.15 V under vdd
XMDLI dump_mirror dump_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMDLO vdump dump_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* takes the legs' drain kicks, and sets the follower's dominant pole
XCD vdump vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1

* ring, four pseudo-differential stages, rails crossed at stage 0
* lvt, so the ring reaches 1 GHz near 1.2 V and the legs keep their headroom at slow. The main
* inverters are 1.5 and 3 um for about 0.3 mA at 1 GHz, and the cross-coupled pairs are half of them:
* at a third, the ring started from one node settled in its common-mode latch, both rails of a stage equal.
XMNA0 ring_p0 ring_n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPA0 ring_p0 ring_n3 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNB0 ring_n0 ring_p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPB0 ring_n0 ring_p3 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNXA0 ring_n0 ring_p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXA0 ring_n0 ring_p0 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNXB0 ring_p0 ring_n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXB0 ring_p0 ring_n0 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNA1 ring_p1 ring_p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPA1 ring_p1 ring_p0 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNB1 ring_n1 ring_n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPB1 ring_n1 ring_n0 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNXA1 ring_n1 ring_p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXA1 ring_n1 ring_p1 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNXB1 ring_p1 ring_n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXB1 ring_p1 ring_n1 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNA2 ring_p2 ring_p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPA2 ring_p2 ring_p1 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNB2 ring_n2 ring_n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPB2 ring_n2 ring_n1 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNXA2 ring_n2 ring_p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXA2 ring_n2 ring_p2 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNXB2 ring_p2 ring_n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXB2 ring_p2 ring_n2 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNA3 ring_p3 ring_p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPA3 ring_p3 ring_p2 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNB3 ring_n3 ring_n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPB3 ring_n3 ring_n2 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMNXA3 ring_n3 ring_p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXA3 ring_n3 ring_p3 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNXB3 ring_p3 ring_n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXB3 ring_p3 ring_n3 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1

* vring decoupling
* A quarter of the first 12 x 12 um, which delayed half of a proportional step by 0.2 ns more at
* slow. With none at all it came 0.1 ns sooner still, but vring rippled 6 mV and the clocking bench
* ran 6 to 12 % longer.
XCR vring vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1

* level-restoring buffers, stage 0 for clk0 and clk180, stage 2 for clk90 and clk270
* Stages 1 and 3 carry no buffer: stages 0 and 2 match each other, so the quarter spacing holds.
* Each is a cross-coupled level shifter, lvt inputs at twice the weak PMOS so that it flips from the
* ring's 1.1 V swing at slow_cold, then two inverters sized for a clock trim's 40 fF input.
* The shifter pulls a side down about 70 ps after its ring edge but pulls it up only once the other
* side has fallen, some 85 ps later at slow, so each side alone is high for about 42 % of the period.
* A cross-coupled inverter pair ties the two drive nodes, so they switch together between the early
* and the late edge and the clocks come out at 50.3 to 51.8 % over the corners and 0.9 to 1.1 GHz.
* The duty must stay above about 48 %: below it a clock trim at bw_code 0 passes no edge at slow.
* stage 0
XMNL0P level0_p ring_n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMNL0N level0_n ring_p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMPL0P level0_p level0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMPL0N level0_n level0_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
* light, so that the drive-node pair at the end of the stage outweighs them
XMND0P drive0_p level0_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1
XMPD0P drive0_p level0_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
* P/N 2.4, which puts the duty just above half at every corner
XMNO0P clk0 drive0_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPO0P clk0 drive0_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=1
XMND0N drive0_n level0_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1
XMPD0N drive0_n level0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMNO0N clk180 drive0_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPO0N clk180 drive0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=1
* drive-node pair, 1.5 times the drive inverters; at 2 times the current rose another 0.14 mA at slow
XMNXD0P drive0_p drive0_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXD0P drive0_p drive0_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNXD0N drive0_n drive0_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXD0N drive0_n drive0_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
* stage 2
XMNL2P level2_p ring_n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMNL2N level2_n ring_p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMPL2P level2_p level2_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMPL2N level2_n level2_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMND2P drive2_p level2_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1
XMPD2P drive2_p level2_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMNO2P clk90 drive2_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPO2P clk90 drive2_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=1
XMND2N drive2_n level2_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1
XMPD2N drive2_n level2_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMNO2N clk270 drive2_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMPO2N clk270 drive2_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=1
XMNXD2P drive2_p drive2_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXD2P drive2_p drive2_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XMNXD2N drive2_n drive2_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 mult=1
XMPXD2N drive2_n drive2_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1

* wire estimates
Cw_vring vring vss 10f
Cw_bias0 bias0 vss 2f
Cw_bias1 bias1 vss 2f
Cw_bias2 bias2 vss 2f
Cw_bias3 bias3 vss 2f
Cw_bias4 bias4 vss 2f
Cw_coarse_set coarse_set vss 2f
Cw_ring_bias ring_bias vss 3f
Cw_fine_bias fine_bias vss 5f
Cw_ring_p0 ring_p0 vss 3f
Cw_ring_n0 ring_n0 vss 3f
Cw_ring_p1 ring_p1 vss 3f
Cw_ring_n1 ring_n1 vss 3f
Cw_ring_p2 ring_p2 vss 3f
Cw_ring_n2 ring_n2 vss 3f
Cw_ring_p3 ring_p3 vss 3f
Cw_ring_n3 ring_n3 vss 3f
Cw_level0_p level0_p vss 1f
Cw_level0_n level0_n vss 1f
Cw_level2_p level2_p vss 1f
Cw_level2_n level2_n vss 1f
Cw_drive0_p drive0_p vss 1f
Cw_drive0_n drive0_n vss 1f
Cw_drive2_p drive2_p vss 1f
Cw_drive2_n drive2_n vss 1f
Cw_clk0 clk0 vss 3f
Cw_clk90 clk90 vss 3f
Cw_clk180 clk180 vss 3f
Cw_clk270 clk270 vss 3f
Cw_fine_leg0 fine_leg0 vss 1f
Cw_fine_leg1 fine_leg1 vss 1f
Cw_fine_leg2 fine_leg2 vss 1f
Cw_fine_leg3 fine_leg3 vss 2f
Cw_fine_leg4 fine_leg4 vss 2f
Cw_fine_leg5 fine_leg5 vss 2f
Cw_fine_leg6 fine_leg6 vss 3f
Cw_fine_leg7 fine_leg7 vss 3f
Cw_fine_leg8 fine_leg8 vss 3f
Cw_early_even_leg early_even_leg vss 1f
Cw_late_even_leg late_even_leg vss 1f
Cw_early_odd_leg early_odd_leg vss 1f
Cw_late_odd_leg late_odd_leg vss 1f
Cw_vdump vdump vss 3f
Cw_dump_mirror dump_mirror vss 1f
Cw_dump_tail dump_tail vss 1f

.ends kp_ring_dco

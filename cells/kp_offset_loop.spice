* kp_offset_loop: integrating offset loop sensed across the TIA's feedback bank
.subckt kp_offset_loop sense tia_in sig threshold vdd vss

* slicer threshold
* A passive low-pass of sig outside the loop. sig's average moves by 11 mV to 32 mV a code step at tt, and
* training waits SETTLE (2048 cycles, 8.2 us) after each step, so the RC is about 1.0 us at tt and 1.4 us
* at slow_cold (295 kOhm and 339 kOhm). That leaves under 0.1 mV of a step, and 32 equal bits move the
* threshold by about 0.8% of the swing. The old 1.2 MOhm (4.2 us) would leave 4.5 mV of the largest step.
XRF sig threshold vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
* The capacitor is 100 equal 4 x 4 um MIM units, counted with m= because the kit's mult= scales only mismatch in ngspice.
* It stays large to hold the threshold against the four slicers' kickback.
XCF threshold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=100

* input filters
* The only DC path from tia_in to sense is the TIA's bank, so their filtered difference is the net current
* into the TIA times the bank, whatever the post-amplifiers do. Equal filters keep the pair linear under
* the 0.4 V pp that sense swings at overload and keep the pair's gates off the pad and the TIA output.
* About 200 kOhm each. At 1.7 MOhm with three units the filter pole sat near the loop's crossover.
XRS sense sense_filtered vss sky130_fd_pr__res_xhigh_po w=0.35 l=30
XCS sense_filtered vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XRP tia_in pad_filtered vss sky130_fd_pr__res_xhigh_po w=0.35 l=30
XCP pad_filtered vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2

* tail bias
* about 9 uA
XRB pbias vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=17
XMB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* about 0.15 uA, so the pair's weak-inversion gm (1.5 uS) needs only a small integrating capacitor
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* integrator
* XMA's side is on sense, so more light raises drive and the sink.
* L=4 on the pair and L=8 on the mirror give a DC gain near 80. At L=1 and L=2 the gain was 27, and
* drive's 0.2 V above the mirror diode left 7 mV across the bank (3.7 uA at 67 uA).
XMA drive sense_filtered tail vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMBB mirror pad_filtered tail vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMC mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMD drive mirror vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* with the pair's gm, the sink's gm and the bank, a closed-loop time constant of 134 ns to 319 ns
XCG drive vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=20

* sink
* Twelve 1 um fingers, about 1 mS at 67 uA. Pairs of fingers share a drain, which keeps the junction at
* the pad small.
XMS tia_in drive vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 m=1

* wire estimate
Cw_threshold threshold vss 10f
* wire estimate
Cw_tia_in tia_in vss 2f
* wire estimate
Cw_sense sense vss 2f
* wire estimate
Cw_sense_filtered sense_filtered vss 1f
* wire estimate
Cw_pad_filtered pad_filtered vss 1f
* wire estimate
Cw_pbias pbias vss 1f
* wire estimate
Cw_tail tail vss 1f
* wire estimate
Cw_drive drive vss 2f
* wire estimate
Cw_mirror mirror vss 1f

.ends kp_offset_loop

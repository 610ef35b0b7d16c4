* kp_clock_trim: clock buffer with switched-MIM phase trim
.subckt kp_clock_trim clk_in clk_out trim0 trim1 trim2 trim3 code0 code1 code2 vdd vss

* input and RC driver
* light load on the 50 ohm source, P/N 3 keeps the trip near mid-supply at slow_cold
XMN1 pre clk_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 mult=1
XMP1 pre clk_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 mult=1
* strong, so XRA and not the driver sets the trim step
XMN2 drive pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 mult=1
XMP2 drive pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 mult=1

* trimmed RC node
* about 0.22k with both heads, so a 4 x 4 unit moves the edge 5 to 7 ps at tt
XRA drive trim_node vss sky130_fd_pr__res_high_po w=2.85 l=0.65
* We give the node a fixed load of about eight units so that even at code 0 its edge is slow
* next to XMN3/XMP3. Without it their delay grows fastest over the first codes, and the first
* steps at slow_cold come out about twice as large as the last ones.
XCF trim_node vss sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6

* An off switch leaves its plate floating. The plate pumps down within a few cycles and then
* swings between about 0 V and vdd, so measure delays only after the first few edges.
* Units are 4 x 4 to keep the MIM corner spread near 1.4.
* trim0, 1 unit
XCT0 trim_node trim_plate0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* about 0.2k on, so the unit is not hidden behind it, and a small drain when off
XMT0 trim_plate0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
* trim1, 2 units
XCT1 trim_node trim_plate1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT2 trim_node trim_plate1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* scaled with its units
XMT1 trim_plate1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 mult=1
* trim2, 4 units
XCT3 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT4 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT5 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT6 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* scaled with its units
XMT2 trim_plate2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 mult=1
* trim3, 8 units
XCT7 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT8 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT9 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT10 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT11 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT12 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT13 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT14 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* scaled with its units
XMT3 trim_plate3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 mult=1

* restore and drive the tracking node
* fan-out under 1, to keep the delay added by the slow RC edge small
XMN3 trim_out trim_node vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 mult=1
XMP3 trim_out trim_node vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 mult=1
* its current sets the delay per tracking unit, P/N 3.2 balances the edges at slow_cold and slow
XMN4 track_node trim_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1
XMP4 track_node trim_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.5 nf=5 ad=1.653 as=1.653 pd=13.14 ps=13.14 mult=1

* bw_code complement
* static, minimum size
XMNC0 code_n0 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPC0 code_n0 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMNC1 code_n1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPC1 code_n1 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1
XMNC2 code_n2 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPC2 code_n2 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1

* bandwidth tracking loads
* Each 4 x 4 unit adds about 25 ps at tt while few are switched in, and all nine add 200 ps,
* because the node no longer settles within half a period. Resize a load by adding or removing
* unit lines on its code bit, keeping 2 um of switch width per unit.
* code0 low, 1 unit
XCK0 track_node track_plate0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 2 um a unit is enough, because XMN4/XMP4 and not the switch limit this node
XMK0 track_plate0 code_n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* code1 low, 2 units
XCK1 track_node track_plate1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK2 track_node track_plate1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* scaled with its units
XMK1 track_plate1 code_n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
* code2 low, 6 units
XCK3 track_node track_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK4 track_node track_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK5 track_node track_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK6 track_node track_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK7 track_node track_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCK8 track_node track_plate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* scaled with its units
XMK2 track_plate2 code_n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 mult=1

* restore and drive the slicer
* small, to load the tracking node lightly
XMN5 track_out track_node vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMP5 track_out track_node vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 mult=1
* drives about 15 fF of slicer clock devices
XMN6 clk_out track_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
XMP6 clk_out track_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 mult=1

* wire estimates, 0.1 fF per um of route
Cw_pre pre vss 1.5f
Cw_drive drive vss 1.5f
Cw_trim_node trim_node vss 6f
Cw_trim_out trim_out vss 1.5f
Cw_track_node track_node vss 4f
Cw_track_out track_out vss 1f
Cw_clk_out clk_out vss 3f
Cw_trim_plate0 trim_plate0 vss 0.5f
Cw_trim_plate1 trim_plate1 vss 1f
Cw_trim_plate2 trim_plate2 vss 1.5f
Cw_trim_plate3 trim_plate3 vss 2f
Cw_track_plate0 track_plate0 vss 0.5f
Cw_track_plate1 track_plate1 vss 0.5f
Cw_track_plate2 track_plate2 vss 1.5f
Cw_code_n0 code_n0 vss 1f
Cw_code_n1 code_n1 vss 1f
Cw_code_n2 code_n2 vss 1f
.ends

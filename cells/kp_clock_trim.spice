* kp_clock_trim: clock buffer with switched-MIM phase trim and bandwidth tracking
.subckt kp_clock_trim clk_in clk_out trim0 trim1 trim2 trim3 code0 code1 code2 vdd vss trim_unit=4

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
* Units are 4 x 4 (trim_unit) to keep the MIM corner spread near 1.4.
* trim0, 1 unit
XCT0 trim_node trim_plate0 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
* about 0.2k on, so the unit is not hidden behind it, and a small drain when off
XMT0 trim_plate0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
* trim1, 2 units
XCT1 trim_node trim_plate1 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT2 trim_node trim_plate1 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
* scaled with its units
XMT1 trim_plate1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 mult=1
* trim2, 4 units
XCT3 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT4 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT5 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT6 trim_node trim_plate2 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
* scaled with its units
XMT2 trim_plate2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 mult=1
* trim3, 8 units
XCT7 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT8 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT9 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT10 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT11 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT12 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT13 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
XCT14 trim_node trim_plate3 sky130_fd_pr__cap_mim_m3_1 w={trim_unit} l={trim_unit}
* scaled with its units
XMT3 trim_plate3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 mult=1


* tracking chain
* lvt, so the chain slows over corners about as much as the lvt front end does
* restores the RC edge and drives tracking node a, P/N 3 at the 0.35 um pfet length
XMN3 track_a trim_node vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 mult=1
XMP3 track_a trim_node vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 mult=1
XMN4 track_b track_a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
XMP4 track_b track_a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 mult=1
XMN5 track_c track_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 mult=1
XMP5 track_c track_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9 nf=5 ad=1.566 as=1.566 pd=12.54 ps=12.54 mult=1

* thermometer decode of bw_code
* static, minimum size; enable_k is high at codes below k
* enable1, nor3
XMNE1A enable1 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE1B enable1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE1C enable1 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE1A nor3_mid1 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE1B nor3_mid2 code1 nor3_mid1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE1C enable1 code0 nor3_mid2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* enable2, nor2
XMNE2A enable2 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE2B enable2 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE2A nor2_mid code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE2B enable2 code1 nor2_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* enable3, and-or-invert of code2 or code1 and code0
XMNE3A enable3 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE3B enable3 code1 aoi_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE3C aoi_mid code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE3A aoi_top code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE3B enable3 code1 aoi_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE3C enable3 code0 aoi_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* enable4, inverter
XMNE4 enable4 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE4 enable4 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* enable5, or-and-invert of code2 and code1 or code0
XMNE5A enable5 code2 oai_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE5B oai_mid code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE5C oai_mid code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE5A enable5 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE5B oai_top code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE5C enable5 code0 oai_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* enable6, nand2
XMNE6A nand2_mid code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE6B enable6 code1 nand2_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE6A enable6 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE6B enable6 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
* enable7, nand3
XMNE7A nand3_mid1 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE7B nand3_mid2 code1 nand3_mid1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMNE7C enable7 code0 nand3_mid2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE7A enable7 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE7B enable7 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
XMPE7C enable7 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1

* bandwidth tracking loads
* Load k is switched in at codes below k and is sized from the eye-centre shift between codes k - 1
* and k. Each tracking node adds at most about 150 ps at slow, so that it still settles within half
* a period, which is why load 1 is split over nodes a and b. The MIMs are about 0.7 ps/fF on node c
* and b and 0.5 ps/fF on node a at tt.
* The switches on node a are narrow on purpose, about 30 ps of R_on C at tt. Their resistance
* rises at 105 C and falls at fast, so the load adds relatively less at slow and more at fast,
* as the front end's shift on codes 0 and 1 does.
* load 1, node a part; both parts together add 154 ps at tt
XCK1A track_a track_plate1a sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XMK1A track_plate1a enable1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.4 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96 mult=1
* load 2, about 80 ps; the MIM and its switch grew 1.19 times with the faster front end of the second
* release, whose eye at codes 0 and 1 moved 30 ps more than the clock at fast
XCK2 track_a track_plate2 sky130_fd_pr__cap_mim_m3_1 w=8.56 l=8.56
XMK2 track_plate2 enable2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.05 nf=2 ad=0.587 as=1.175 pd=4.63 ps=9.26 mult=1
* load 1, node b part, with 2 um of switch a 34 fF, so the switch hides little of it
XCK1B track_b track_plate1b sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
XMK1B track_plate1b enable1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.5 nf=5 ad=1.479 as=1.479 pd=11.94 ps=11.94 mult=1
* loads 3 to 7, 38, 22, 23, 16 and 11 ps
XCK3 track_c track_plate3 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XMK3 track_plate3 enable3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 mult=1
XCK4 track_c track_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XMK4 track_plate4 enable4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XCK5 track_c track_plate5 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XMK5 track_plate5 enable5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XCK6 track_c track_plate6 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XMK6 track_plate6 enable6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=1
XCK7 track_c track_plate7 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
XMK7 track_plate7 enable7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1

* drive the slicer
* drives about 15 fF of slicer clock devices
XMN6 clk_out track_c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
XMP6 clk_out track_c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 mult=1

* wire estimates, 0.1 fF per um of route
Cw_pre pre vss 1.5f
Cw_drive drive vss 1.5f
Cw_trim_node trim_node vss 6f
Cw_track_a track_a vss 5f
Cw_track_b track_b vss 5f
Cw_track_c track_c vss 5f
Cw_clk_out clk_out vss 3f
Cw_trim_plate0 trim_plate0 vss 0.5f
Cw_trim_plate1 trim_plate1 vss 1f
Cw_trim_plate2 trim_plate2 vss 1.5f
Cw_trim_plate3 trim_plate3 vss 2f
Cw_track_plate1a track_plate1a vss 1.3f
Cw_track_plate2 track_plate2 vss 1.6f
Cw_track_plate1b track_plate1b vss 1.7f
Cw_track_plate3 track_plate3 vss 1.1f
Cw_track_plate4 track_plate4 vss 0.8f
Cw_track_plate5 track_plate5 vss 0.8f
Cw_track_plate6 track_plate6 vss 0.6f
Cw_track_plate7 track_plate7 vss 0.5f
Cw_enable1 enable1 vss 1f
Cw_enable2 enable2 vss 1f
Cw_enable3 enable3 vss 1f
Cw_enable4 enable4 vss 1f
Cw_enable5 enable5 vss 1f
Cw_enable6 enable6 vss 1f
Cw_enable7 enable7 vss 1f
.ends

* ramp_delay_trim: clock trim as a ramp and comparator, delay per trim code set by parameter
.param trim_delay0=100p trim_delay1=110p trim_delay2=120p trim_delay3=130p trim_delay4=140p trim_delay5=150p trim_delay6=160p trim_delay7=170p
.param trim_delay8=180p trim_delay9=190p trim_delay10=200p trim_delay11=210p trim_delay12=220p trim_delay13=230p trim_delay14=240p trim_delay15=250p

.subckt kp_clock_trim clk_in clk_out trim0 trim1 trim2 trim3 code0 code1 code2 vdd vss

* trim code as a number
Bcode code vss v = (v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss)) / v(vdd,vss)

* ramp of 1 V/ns while the input is high
* It charges in proportion to the input level, so it crosses a level L at L/(1 V/ns) after the input's
* midpoint, plus about 2 ps that every code shares. It drains with a 50 ps time constant once the input
* falls, which keeps the falling edge after the input's.
Blevel level vss v = min(max(v(clk_in,vss) / v(vdd,vss), 0), 1)
Bramp vss ramp i = 1m*v(level) - 20m*v(ramp,vss)*(1 - v(level))
Cramp ramp vss 1p

* delay of the selected code, 1 V per ns
Bthreshold threshold vss v = 1e9 * (max(0, 1 - abs(v(code) - 0))*{trim_delay0}
+ + max(0, 1 - abs(v(code) - 1))*{trim_delay1}
+ + max(0, 1 - abs(v(code) - 2))*{trim_delay2}
+ + max(0, 1 - abs(v(code) - 3))*{trim_delay3}
+ + max(0, 1 - abs(v(code) - 4))*{trim_delay4}
+ + max(0, 1 - abs(v(code) - 5))*{trim_delay5}
+ + max(0, 1 - abs(v(code) - 6))*{trim_delay6}
+ + max(0, 1 - abs(v(code) - 7))*{trim_delay7}
+ + max(0, 1 - abs(v(code) - 8))*{trim_delay8}
+ + max(0, 1 - abs(v(code) - 9))*{trim_delay9}
+ + max(0, 1 - abs(v(code) - 10))*{trim_delay10}
+ + max(0, 1 - abs(v(code) - 11))*{trim_delay11}
+ + max(0, 1 - abs(v(code) - 12))*{trim_delay12}
+ + max(0, 1 - abs(v(code) - 13))*{trim_delay13}
+ + max(0, 1 - abs(v(code) - 14))*{trim_delay14}
+ + max(0, 1 - abs(v(code) - 15))*{trim_delay15}
+ )

* comparator and buffer
Bcompare compare vss v = v(vdd,vss) * (0.5 + 0.5*tanh((v(ramp,vss) - v(threshold,vss)) / 1m))
Rsmooth compare smooth 1k
Csmooth smooth vss 1f
Eout clk_out vss smooth vss 1

* supply draw
Rsupply vdd vss 18k
.ends

* bench loads
.subckt kp_slicer inp inn clk outp outn vdd vss
Cclock clk vss 20f
Routp outp vdd 1k
Routn outn vdd 1k
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
Cgate g s 1f
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
Cgate g s 1f
.ends

* ideal_bank: top resistor in series with a base leg and three switched legs, from plain resistors
.param bank_top=1k bank_base=4k bank_leg0=40k bank_leg1=20k bank_leg2=10k bank_switch=1k

.subckt kp_feedback_bank a b code0 code1 code2 vdd vss
+ ltop=0 wtop=0 lbase=0 wbase=0 l0=0 l1=0 l2=0 wsw0=0 wsw1=0 wsw2=0
Rtop a node {bank_top}
Rbase node b {bank_base}
R0 node leg0 {bank_leg0}
R1 node leg1 {bank_leg1}
R2 node leg2 {bank_leg2}

* a switch is bank_switch when its bit is high and open when low
Bswitch0 leg0 b i = v(leg0,b) / (v(code0,vss) > 0.5*v(vdd,vss) ? {bank_switch} : 1e12)
Bswitch1 leg1 b i = v(leg1,b) / (v(code1,vss) > 0.5*v(vdd,vss) ? {bank_switch} : 1e12)
Bswitch2 leg2 b i = v(leg2,b) / (v(code2,vss) > 0.5*v(vdd,vss) ? {bank_switch} : 1e12)
.ends

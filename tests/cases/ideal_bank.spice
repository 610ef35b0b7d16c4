* ideal_bank: top resistor in series with a base leg and seven thermometer legs, from plain resistors
.param bank_top=1k bank_base=4k bank_switch=1k
.param bank_leg1=70k bank_leg2=60k bank_leg3=50k bank_leg4=40k bank_leg5=30k bank_leg6=20k bank_leg7=10k

.subckt kp_feedback_bank a b code0 code1 code2 vdd vss
+ ltop=0 wtop=0 lbase=0 wbase=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0 l7=0
+ wsw1=0 wsw2=0 wsw3=0 wsw4=0 wsw5=0 wsw6=0 wsw7=0
Rtop a node {bank_top}
Rbase node b {bank_base}
R1 node leg1 {bank_leg1}
R2 node leg2 {bank_leg2}
R3 node leg3 {bank_leg3}
R4 node leg4 {bank_leg4}
R5 node leg5 {bank_leg5}
R6 node leg6 {bank_leg6}
R7 node leg7 {bank_leg7}

* code from the three bits
Bcode code vss v = (v(code0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(code1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(code2,vss) > 0.5*v(vdd,vss) ? 4 : 0)

* switch k is bank_switch at code k and above, and open below
Bswitch1 leg1 b i = v(leg1,b) / (v(code,vss) > 0.5 ? {bank_switch} : 1e12)
Bswitch2 leg2 b i = v(leg2,b) / (v(code,vss) > 1.5 ? {bank_switch} : 1e12)
Bswitch3 leg3 b i = v(leg3,b) / (v(code,vss) > 2.5 ? {bank_switch} : 1e12)
Bswitch4 leg4 b i = v(leg4,b) / (v(code,vss) > 3.5 ? {bank_switch} : 1e12)
Bswitch5 leg5 b i = v(leg5,b) / (v(code,vss) > 4.5 ? {bank_switch} : 1e12)
Bswitch6 leg6 b i = v(leg6,b) / (v(code,vss) > 5.5 ? {bank_switch} : 1e12)
Bswitch7 leg7 b i = v(leg7,b) / (v(code,vss) > 6.5 ? {bank_switch} : 1e12)
.ends

* kp_frontend: TIA, two post-amplifiers and offset loop
.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

Xesd pad vdd vss kp_input_esd

* TIA
Xtia pad tia_out vdd_stage_tia vss kp_tia
Xbank_tia pad tia_out code0 code1 code2 vdd vss kp_feedback_bank
+ ltop=0.5 wtop=0.69 lbase=1.86 wbase=0.69 l1=65.66 l2=62.96 l3=60.28 l4=57.69 l5=55.17 l6=52.67 l7=50.24
+ wsw1=1.05 wsw2=1.08 wsw3=1.11 wsw4=1.15 wsw5=1.19 wsw6=1.23 wsw7=1.28
* seven units
Xarray_tia vdd vdd_stage_tia code0 code1 code2 vss kp_current_array units=7

* first post-amplifier
Xpost1 tia_out mid1 post1_out vdd_stage_post1 vss kp_postamp
Xbank_post1 mid1 post1_out code0 code1 code2 vdd vss kp_feedback_bank
+ ltop=1 wtop=2.85 lbase=8.26 wbase=0.69 l1=10.97 l2=15.68 l3=21.06 l4=27.63 l5=35.19 l6=44.96 l7=57.85
+ wsw1=6 wsw2=4.72 wsw3=3.69 wsw4=2.9 wsw5=2.37 wsw6=1.92 wsw7=1.54
* six units, one in the transconductor and five in the output inverter
Xarray_post1 vdd vdd_stage_post1 code0 code1 code2 vss kp_current_array units=6

* second post-amplifier
Xpost2 post1_out mid2 sig vdd_stage_post2 vss kp_postamp
Xbank_post2 mid2 sig code0 code1 code2 vdd vss kp_feedback_bank
+ ltop=1 wtop=2.85 lbase=8.26 wbase=0.69 l1=10.97 l2=15.68 l3=21.06 l4=27.63 l5=35.19 l6=44.96 l7=57.85
+ wsw1=6 wsw2=4.72 wsw3=3.69 wsw4=2.9 wsw5=2.37 wsw6=1.92 wsw7=1.54
* six units and the offset loop's replica
Xarray_post2 vdd vdd_stage_post2 code0 code1 code2 vss kp_current_array units=7

* offset loop
Xoffset sig pad threshold vdd_stage_post2 vdd vss kp_offset_loop

* wire estimate
Cw_tia_out tia_out vss 5f
* wire estimate
Cw_post1_out post1_out vss 5f
* wire estimate
Cw_sig sig vss 10f

.ends kp_frontend

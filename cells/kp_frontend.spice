* kp_frontend: gain core (TIA and first post-amplifier), second post-amplifier and offset loop
.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

Xesd pad vdd vss kp_input_esd

* TIA and first post-amplifier with their arrays and banks, the drawn block
Xcore pad post1_out code0 code1 code2 vdd vss kp_gain_core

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
Cw_post1_out post1_out vss 5f
* wire estimate
Cw_sig sig vss 10f

.ends kp_frontend

* kp_frontend: TIA, two post-amplifiers and offset loop
.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

Xesd pad vdd vss kp_input_esd

* TIA
Xtia pad tia_out vdd_stage_tia vss kp_tia
Xbank_tia pad tia_out code0 code1 code2 vdd vss kp_feedback_bank
+ ltop=0.58 wtop=0.69 lbase=1.78 wbase=0.69 l0=52 l1=21.85 l2=13.9 wsw0=0.7 wsw1=1.7 wsw2=2.5
* seven units
Xarray_tia vdd vdd_stage_tia code0 code1 code2 vss kp_current_array units=7

* first post-amplifier
Xpost1 tia_out mid1 post1_out vdd_stage_post1 vss kp_postamp
Xbank_post1 mid1 post1_out code0 code1 code2 vdd vss kp_feedback_bank
+ ltop=0.97 wtop=1.41 lbase=7.66 wbase=0.69 l0=19.1 l1=8.15 l2=4.12 wsw0=1.9 wsw1=4.2 wsw2=7.5
* six units, one in the transconductor and five in the output inverter
Xarray_post1 vdd vdd_stage_post1 code0 code1 code2 vss kp_current_array units=6

* second post-amplifier
Xpost2 post1_out mid2 sig vdd_stage_post2 vss kp_postamp
Xbank_post2 mid2 sig code0 code1 code2 vdd vss kp_feedback_bank
+ ltop=0.97 wtop=1.41 lbase=7.66 wbase=0.69 l0=19.1 l1=8.15 l2=4.12 wsw0=1.9 wsw1=4.2 wsw2=7.5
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

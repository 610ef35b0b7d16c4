* kp_frontend: TIA, two post-amplifiers and offset loop
.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

Xesd pad vdd vss kp_input_esd

* TIA
Xtia pad tia_out vdd_stage_tia vss kp_tia
Xbank_tia pad tia_out code0 code1 code2 vdd vss kp_feedback_bank
Xarray_tia vdd vdd_stage_tia code0 code1 code2 vss kp_current_array

* first post-amplifier
Xpost1 tia_out mid1 post1_out vdd_stage_post1 vss kp_postamp
Xbank_post1 mid1 post1_out code0 code1 code2 vdd vss kp_feedback_bank
Xarray_post1 vdd vdd_stage_post1 code0 code1 code2 vss kp_current_array

* second post-amplifier
Xpost2 post1_out mid2 sig vdd_stage_post2 vss kp_postamp
Xbank_post2 mid2 sig code0 code1 code2 vdd vss kp_feedback_bank
Xarray_post2 vdd vdd_stage_post2 code0 code1 code2 vss kp_current_array

* offset loop
Xoffset sig pad threshold vdd_stage_post2 vdd vss kp_offset_loop

* wire estimate
Cw_tia_out tia_out vss 5f
* wire estimate
Cw_post1_out post1_out vss 5f
* wire estimate
Cw_sig sig vss 10f

.ends kp_frontend

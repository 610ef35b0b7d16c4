* kp_frontend: gain core (TIA and first post-amplifier), second post-amplifier and offset loop
.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

Xesd pad vdd vss kp_input_esd

* TIA and first post-amplifier with their arrays and banks, the drawn block
Xcore pad post1_out code0 code1 code2 vdd vss tia_out kp_gain_core

* second post-amplifier
Xpost2 post1_out mid2 sig vdd_stage_post2 vss kp_postamp
Xbank_post2 mid2 sig code0 code1 code2 vdd vss kp_feedback_bank
+ ltop=1 wtop=2.85 lbase=4.13 wbase=0.69 l1=5.49 l2=7.84 l3=10.53 l4=13.82 l5=17.6 l6=22.48 l7=28.93
+ wsw1=10.34 wsw2=8.14 wsw3=6.36 wsw4=5 wsw5=4.09 wsw6=3.31 wsw7=2.66
* nine units, one for each inverter
Xarray_post2 vdd vdd_stage_post2 code0 code1 code2 vss kp_current_array units=9

* offset loop, sensing across the TIA's bank
Xoffset tia_out pad sig threshold vdd vss kp_offset_loop

* wire estimate
Cw_post1_out post1_out vss 5f
* wire estimate
Cw_sig sig vss 10f
* The route from the gain core's tia_out pin, down the gap between its two halves and on to the loop's
* input filter, is about 60 um. Every fF on it costs the slow corner about 2 MHz.
* wire estimate
Cw_tia_out tia_out vss 5f

.ends kp_frontend

* kp_gain_core: the drawn part of the front end, the TIA and the first post-amplifier with their
* current arrays and feedback banks. Its leaves are the device-only copies in kp_gain_core_leaves.spice
* (cells/make_device_only.py), because the layout's extraction stands for their wire estimates.
.include kp_gain_core_leaves.spice

.subckt kp_gain_core in out code0 code1 code2 vdd vss

* TIA
Xtia in tia_out vdd_tia vss kp_tia_dev
* Rises only as much as the TIA's A/(1+A) falls, about 10% from code 7 to code 0, not as 1/gm, so the
* transimpedance holds over the codes (design review F4); legs of 50 um to 66 um of 0.35 um high-po.
* The top segment is 0.52 um long, not 0.5, because Magic reads a high-po body 0.16 um shorter than drawn
* and refuses one under 0.35 um (P+poly.1a).
Xbank_tia in tia_out code0 code1 code2 vdd vss kp_feedback_bank_dev
+ ltop=0.52 wtop=0.69 lbase=1.86 wbase=0.69 l1=65.66 l2=62.96 l3=60.28 l4=57.69 l5=55.17 l6=52.67 l7=50.24
+ wsw1=1.05 wsw2=1.08 wsw3=1.11 wsw4=1.15 wsw5=1.19 wsw6=1.23 wsw7=1.28
* seven units, one for each TIA inverter
Xarray_tia vdd vdd_tia code0 code1 code2 vss kp_current_array_dev units=7

* first post-amplifier
Xpost1 tia_out mid1 out vdd_post1 vss kp_postamp_dev
* Follows 1/gm of the transconductor, about 4.6 kOhm at code 0 to 2.2 kOhm at code 7, so the gain holds.
Xbank_post1 mid1 out code0 code1 code2 vdd vss kp_feedback_bank_dev
+ ltop=1 wtop=2.85 lbase=8.26 wbase=0.69 l1=10.97 l2=15.68 l3=21.06 l4=27.63 l5=35.19 l6=44.96 l7=57.85
+ wsw1=6 wsw2=4.72 wsw3=3.69 wsw4=2.9 wsw5=2.37 wsw6=1.92 wsw7=1.54
* six units, one in the transconductor and five in the output inverter (design review F5)
Xarray_post1 vdd vdd_post1 code0 code1 code2 vss kp_current_array_dev units=6

.ends kp_gain_core

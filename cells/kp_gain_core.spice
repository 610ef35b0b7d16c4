* kp_gain_core: the drawn part of the front end, the TIA and the first post-amplifier with their
* current arrays and feedback banks. Its leaves are the device-only copies in kp_gain_core_leaves.spice
* (cells/make_device_only.py), because the layout's extraction stands for their wire estimates.
.include kp_gain_core_leaves.spice

.subckt kp_gain_core in out code0 code1 code2 vdd vss tia_out

* TIA
Xtia in tia_out vdd_tia vss kp_tia_dev
* Rises only as much as the TIA's A/(1+A) falls, about 10% from code 7 to code 0, not as 1/gm, so the
* transimpedance holds over the codes (design review F4); legs of 40 um to 53 um of 0.35 um high-po.
* It is only 20% shorter than with seven TIA units. A bank of about half this value let the front end
* settle in the offset loop's latched state at code 0 at slow_cold.
* The top segment is 0.52 um long, not 0.5, because Magic reads a high-po body 0.16 um shorter than drawn
* and refuses one under 0.35 um (P+poly.1a).
Xbank_tia in tia_out code0 code1 code2 vdd vss kp_feedback_bank_dev
+ ltop=0.52 wtop=0.69 lbase=1.49 wbase=0.69 l1=52.53 l2=50.37 l3=48.22 l4=46.15 l5=44.14 l6=42.14 l7=40.19
+ wsw1=1.31 wsw2=1.35 wsw3=1.39 wsw4=1.44 wsw5=1.49 wsw6=1.54 wsw7=1.6
* nine units, one for each TIA inverter
Xarray_tia vdd vdd_tia code0 code1 code2 vss kp_current_array_dev units=9

* first post-amplifier
Xpost1 tia_out mid1 out vdd_post1 vss kp_postamp_dev
* Follows 1/gm of the transconductor, about 2.7 kOhm at code 0 to 1.3 kOhm at code 7, so the gain holds.
* The legs are half as long as with a one-unit transconductor, so the switches are 1.72 times as wide
* to stay within 10% of their legs.
Xbank_post1 mid1 out code0 code1 code2 vdd vss kp_feedback_bank_dev
+ ltop=1 wtop=2.85 lbase=4.13 wbase=0.69 l1=5.49 l2=7.84 l3=10.53 l4=13.82 l5=17.6 l6=22.48 l7=28.93
+ wsw1=10.34 wsw2=8.14 wsw3=6.36 wsw4=5 wsw5=4.09 wsw6=3.31 wsw7=2.66
* nine units, two in the transconductor and seven in the output inverter (design review F5)
Xarray_post1 vdd vdd_post1 code0 code1 code2 vss kp_current_array_dev units=9

.ends kp_gain_core

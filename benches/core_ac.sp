KAIPRA gain core, bandwidth from the photodiode model to the first post-amplifier output at the top code

.include ../cells/kp_input_esd.spice
.include ../cells/kp_gain_core.spice
.include ../cells/kp_postamp.spice
.include ../cells/kp_feedback_bank.spice
.include ../cells/kp_current_array.spice
.include ../cells/kp_slicer.spice
.include ../benches/slicer_load.spice

.param vdd=1.8

* supplies, code 7
Vdd vdd 0 {vdd}
Vcode code 0 {vdd}

* Photodiode model and pad clamp. No average photocurrent: in the front end the offset loop sinks it at
* the pad, so the TIA sits at this same bias.
Cpd in 0 100f
Ipd 0 in dc 0 ac 1
Xesd in vdd 0 kp_input_esd

Xdut in out code code code vdd 0 tia_out kp_gain_core

* Load on tia_out: the route to the offset loop and the loop's input filter, as kp_frontend and
* kp_offset_loop have them
Cw_tia_out tia_out 0 5f
Cw_sense tia_out 0 2f
XRS tia_out sense_filtered 0 sky130_fd_pr__res_xhigh_po w=0.35 l=30
XCS sense_filtered 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2

* Load: the second post-amplifier with its bank and array as kp_frontend has them, the wire estimates that
* kp_frontend carries, and the slicers on sig.
Cw_out out 0 5f
Xpost2 out mid2 sig vdd_post2 0 kp_postamp
Xbank_post2 mid2 sig code code code vdd 0 kp_feedback_bank
+ ltop=1 wtop=2.85 lbase=4.13 wbase=0.69 l1=5.49 l2=7.84 l3=10.53 l4=13.82 l5=17.6 l6=22.48 l7=28.93
+ wsw1=10.34 wsw2=8.14 wsw3=6.36 wsw4=5 wsw5=4.09 wsw6=3.31 wsw7=2.66
Xarray_post2 vdd vdd_post2 code code code 0 kp_current_array units=9

* The four slicers on sig as in the front-end benches, held in reset. Their threshold side sits on a filtered
* copy of sig, as the offset loop's threshold filter puts it.
Cw_sig sig 0 10f
Rthreshold sig threshold 1meg
Cthreshold threshold 0 10p
Vslicer vdd_slicer 0 {vdd}
Vclk clk 0 0
Xslicers sig threshold clk clk clk clk vdd_slicer 0 slicer_load

.control
set num_threads=1
op
echo "in_dc = $&v(in)"
echo "out_dc = $&v(out)"
let core_ma = -i(Vdd) * 1e3
echo "supply_ma = $&core_ma"

ac dec 50 1e6 2e10
let zt = db(v(out))
meas ac zt_db find zt at=1e8
let zt_3db = zt_db - 3
meas ac bw when zt=zt_3db fall=1 from=1e8
meas ac zt_peak max zt from=1e8 to=2e10
let peaking_db = zt_peak - zt_db
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
.endc

.end

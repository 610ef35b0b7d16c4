KAIPRA front end, small-signal transimpedance at the top code

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kp_input_esd.spice
.include ../cells/kp_gain_core.spice
.include ../cells/kp_postamp.spice
.include ../cells/kp_feedback_bank.spice
.include ../cells/kp_current_array.spice
.include ../cells/kp_offset_loop.spice
.include ../cells/kp_slicer.spice
.include ../cells/kp_frontend.spice
.include ../benches/slicer_load.spice

.param vdd=1.8

* supplies, code 7
Vdd vdd 0 {vdd}
Vcode code 0 {vdd}

* photodiode and pad
Cpd pad 0 100f
Ipd 0 pad dc 67u ac 1

Xfe pad sig threshold code code code vdd 0 kp_frontend

* The four slicers, on their own supply, all held in reset. In reset the load on sig is 4 MHz lighter at
* slow than with two of them deciding, and a deciding latch with equal inputs has no defined operating point.
Vslicer vdd_slicer 0 {vdd}
Vclk clk 0 0
Xslicers sig threshold clk clk clk clk vdd_slicer 0 slicer_load

.control
set num_threads=1
op
echo "vdd_stage_tia = $&v(xfe.xcore.vdd_tia)"
echo "vdd_stage_post1 = $&v(xfe.xcore.vdd_post1)"
echo "vdd_stage_post2 = $&v(xfe.vdd_stage_post2)"
echo "sig_dc = $&v(sig)"
echo "threshold_dc = $&v(threshold)"
let power = -i(Vdd) * v(vdd)
let power_mw = power * 1e3
echo "power_mw = $&power_mw"

ac dec 50 1e6 2e10
let zt = db(v(sig))
meas ac zt_db find zt at=1e8
let zt_3db = zt_db - 3
meas ac bw when zt=zt_3db fall=1 from=1e8
meas ac zt_peak max zt from=1e8 to=2e10
let peaking_db = zt_peak - zt_db
let bw_ghz = bw / 1e9
let group_delay = -deriv(cph(v(sig))) / (2 * pi)
meas ac gd_500 find group_delay at=5e8
let gd500_ps = gd_500 * 1e12
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "gd500_ps = $&gd500_ps"
.endc

.end

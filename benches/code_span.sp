KAIPRA front end, power and transimpedance from code 7 to code 0

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kp_input_esd.spice
.include ../cells/kp_tia.spice
.include ../cells/kp_postamp.spice
.include ../cells/kp_feedback_bank.spice
.include ../cells/kp_current_array.spice
.include ../cells/kp_offset_loop.spice
.include ../cells/kp_slicer.spice
.include ../cells/kp_frontend.spice

.param vdd=1.8

* slicers held in reset, on their own supply
Vslicer vdd_slicer 0 {vdd}
Vclk clk 0 0

* top code
Vdd7 vdd7 0 {vdd}
Vcode7 code7 0 {vdd}
Cpd7 pad7 0 100f
Ipd7 0 pad7 dc 67u ac 1
Xfe7 pad7 sig7 threshold7 code7 code7 code7 vdd7 0 kp_frontend
Xslicer_even7 threshold7 sig7 clk even7_p even7_n vdd_slicer 0 kp_slicer
Xslicer_odd7 threshold7 sig7 clk odd7_p odd7_n vdd_slicer 0 kp_slicer

* lowest code
Vdd0 vdd0 0 {vdd}
Vcode0 code0 0 0
Cpd0 pad0 0 100f
Ipd0 0 pad0 dc 67u ac 1
Xfe0 pad0 sig0 threshold0 code0 code0 code0 vdd0 0 kp_frontend
Xslicer_even0 threshold0 sig0 clk even0_p even0_n vdd_slicer 0 kp_slicer
Xslicer_odd0 threshold0 sig0 clk odd0_p odd0_n vdd_slicer 0 kp_slicer

.control
set num_threads=1
op
let power7 = -i(Vdd7) * v(vdd7)
let power0 = -i(Vdd0) * v(vdd0)
let power_ratio = power0 / power7
let power7_mw = power7 * 1e3
let power0_mw = power0 * 1e3
echo "power7_mw = $&power7_mw"
echo "power0_mw = $&power0_mw"
echo "power_ratio = $&power_ratio"
echo "sig7_dc = $&v(sig7)"
echo "sig0_dc = $&v(sig0)"
echo "vdd_stage0_post2 = $&v(xfe0.vdd_stage_post2)"

ac dec 50 1e6 2e10
let zt7 = db(v(sig7))
let zt0 = db(v(sig0))
meas ac zt7_db find zt7 at=1e8
meas ac zt0_db find zt0 at=1e8
let zt_change_db = abs(zt0_db - zt7_db)
let zt0_3db = zt0_db - 3
meas ac bw0 when zt0=zt0_3db fall=1 from=1e8
let bw0_ghz = bw0 / 1e9
echo "zt_change_db = $&zt_change_db"
echo "bw0_ghz = $&bw0_ghz"
.endc

.end

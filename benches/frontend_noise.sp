KAIPRA front end, input-referred noise at the top code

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

* A chain without gain would refer its output noise to an absurd input figure, so it voids the run.
ac lin 1 1e8 1e8
let zt_100m = mag(v(sig))
if zt_100m lt 100
  echo "Error: transimpedance at 100 MHz is $&zt_100m ohm, too low to refer noise to the input"
  quit 1
end

* The band starts at 100 kHz, below the offset loop's corner, so the loop's own noise is counted.
noise v(sig) Ipd dec 50 1e5 1.5e9
setplot noise2
let noise_ua = inoise_total * 1e6
echo "noise_ua = $&noise_ua"
.endc

.end

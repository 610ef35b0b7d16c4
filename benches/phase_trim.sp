KAIPRA clock trim delay against trim code at bw_code 7

.param vdd=1.8

* bench clock, 1 GHz with 40 ps edges
Vclk clk_source 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)

* One buffer per trim code, each with its own 50 ohm, its own supply for the power figure
* and a slicer as load. The slicers hold their inputs at the front end's output level and
* run from their own supply.
Vslicer vdd_slicer 0 {vdd}
Vcommon common 0 0.93
Vsupply0 supply0 0 {vdd}
Rsource0 clk_source clk_in0 50
Xtrim0 clk_in0 clk0 0 0 0 0 supply0 supply0 supply0 supply0 0 kp_clock_trim
Xslicer0 common common clk0 slicer_p0 slicer_n0 vdd_slicer 0 kp_slicer

Vsupply1 supply1 0 {vdd}
Rsource1 clk_source clk_in1 50
Xtrim1 clk_in1 clk1 supply1 0 0 0 supply1 supply1 supply1 supply1 0 kp_clock_trim
Xslicer1 common common clk1 slicer_p1 slicer_n1 vdd_slicer 0 kp_slicer

Vsupply2 supply2 0 {vdd}
Rsource2 clk_source clk_in2 50
Xtrim2 clk_in2 clk2 0 supply2 0 0 supply2 supply2 supply2 supply2 0 kp_clock_trim
Xslicer2 common common clk2 slicer_p2 slicer_n2 vdd_slicer 0 kp_slicer

Vsupply3 supply3 0 {vdd}
Rsource3 clk_source clk_in3 50
Xtrim3 clk_in3 clk3 supply3 supply3 0 0 supply3 supply3 supply3 supply3 0 kp_clock_trim
Xslicer3 common common clk3 slicer_p3 slicer_n3 vdd_slicer 0 kp_slicer

Vsupply4 supply4 0 {vdd}
Rsource4 clk_source clk_in4 50
Xtrim4 clk_in4 clk4 0 0 supply4 0 supply4 supply4 supply4 supply4 0 kp_clock_trim
Xslicer4 common common clk4 slicer_p4 slicer_n4 vdd_slicer 0 kp_slicer

Vsupply5 supply5 0 {vdd}
Rsource5 clk_source clk_in5 50
Xtrim5 clk_in5 clk5 supply5 0 supply5 0 supply5 supply5 supply5 supply5 0 kp_clock_trim
Xslicer5 common common clk5 slicer_p5 slicer_n5 vdd_slicer 0 kp_slicer

Vsupply6 supply6 0 {vdd}
Rsource6 clk_source clk_in6 50
Xtrim6 clk_in6 clk6 0 supply6 supply6 0 supply6 supply6 supply6 supply6 0 kp_clock_trim
Xslicer6 common common clk6 slicer_p6 slicer_n6 vdd_slicer 0 kp_slicer

Vsupply7 supply7 0 {vdd}
Rsource7 clk_source clk_in7 50
Xtrim7 clk_in7 clk7 supply7 supply7 supply7 0 supply7 supply7 supply7 supply7 0 kp_clock_trim
Xslicer7 common common clk7 slicer_p7 slicer_n7 vdd_slicer 0 kp_slicer

Vsupply8 supply8 0 {vdd}
Rsource8 clk_source clk_in8 50
Xtrim8 clk_in8 clk8 0 0 0 supply8 supply8 supply8 supply8 supply8 0 kp_clock_trim
Xslicer8 common common clk8 slicer_p8 slicer_n8 vdd_slicer 0 kp_slicer

Vsupply9 supply9 0 {vdd}
Rsource9 clk_source clk_in9 50
Xtrim9 clk_in9 clk9 supply9 0 0 supply9 supply9 supply9 supply9 supply9 0 kp_clock_trim
Xslicer9 common common clk9 slicer_p9 slicer_n9 vdd_slicer 0 kp_slicer

Vsupply10 supply10 0 {vdd}
Rsource10 clk_source clk_in10 50
Xtrim10 clk_in10 clk10 0 supply10 0 supply10 supply10 supply10 supply10 supply10 0 kp_clock_trim
Xslicer10 common common clk10 slicer_p10 slicer_n10 vdd_slicer 0 kp_slicer

Vsupply11 supply11 0 {vdd}
Rsource11 clk_source clk_in11 50
Xtrim11 clk_in11 clk11 supply11 supply11 0 supply11 supply11 supply11 supply11 supply11 0 kp_clock_trim
Xslicer11 common common clk11 slicer_p11 slicer_n11 vdd_slicer 0 kp_slicer

Vsupply12 supply12 0 {vdd}
Rsource12 clk_source clk_in12 50
Xtrim12 clk_in12 clk12 0 0 supply12 supply12 supply12 supply12 supply12 supply12 0 kp_clock_trim
Xslicer12 common common clk12 slicer_p12 slicer_n12 vdd_slicer 0 kp_slicer

Vsupply13 supply13 0 {vdd}
Rsource13 clk_source clk_in13 50
Xtrim13 clk_in13 clk13 supply13 0 supply13 supply13 supply13 supply13 supply13 supply13 0 kp_clock_trim
Xslicer13 common common clk13 slicer_p13 slicer_n13 vdd_slicer 0 kp_slicer

Vsupply14 supply14 0 {vdd}
Rsource14 clk_source clk_in14 50
Xtrim14 clk_in14 clk14 0 supply14 supply14 supply14 supply14 supply14 supply14 supply14 0 kp_clock_trim
Xslicer14 common common clk14 slicer_p14 slicer_n14 vdd_slicer 0 kp_slicer

Vsupply15 supply15 0 {vdd}
Rsource15 clk_source clk_in15 50
Xtrim15 clk_in15 clk15 supply15 supply15 supply15 supply15 supply15 supply15 supply15 supply15 0 kp_clock_trim
Xslicer15 common common clk15 slicer_p15 slicer_n15 vdd_slicer 0 kp_slicer

.control
set num_threads=1
tran 1p 7n

let half = mean(v(supply0)) / 2
let failed = 0
let step_max_ps = -1e9
let step_min_ps = 1e9
let step_max_fall_ps = -1e9
let step_min_fall_ps = 1e9
let duty_min_pct = 100
let duty_max_pct = 0

* We measure the sixth rising edge, because the floating plates of the off trim units need a
* few cycles to settle. A failed measure keeps its old value, so each is preset and checked.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_rise = -1
  let t_fall = -1
  let i_supply = 1
  meas tran t_rise trig v(clk_source) val=$&half rise=1 td=5n targ v(clk$k) val=$&half rise=1 td=5.1n
  meas tran t_fall trig v(clk_source) val=$&half fall=1 td=5n targ v(clk$k) val=$&half fall=1 td=5.6n
  meas tran i_supply avg i(vsupply$k) from=5n to=6n
  if t_rise lt 0 or t_fall lt 0 or i_supply gt 0
    let failed = failed + 1
  end
  let rise_ps = t_rise * 1e12
  let fall_ps = t_fall * 1e12
  let power_uw = -i_supply * 2 * half * 1e6
  if $k gt 0
    let step_rise = rise_ps - previous_rise
    let step_fall = fall_ps - previous_fall
    let step_max_ps = max(step_max_ps, step_rise)
    let step_min_ps = min(step_min_ps, step_rise)
    let step_max_fall_ps = max(step_max_fall_ps, step_fall)
    let step_min_fall_ps = min(step_min_fall_ps, step_fall)
  else
    let delay_code0_ps = rise_ps
    let delay_code0_fall_ps = fall_ps
    let power_code0_uw = power_uw
  end
  let previous_rise = rise_ps
  let previous_fall = fall_ps

  * source duty is exactly 50 percent at 1 GHz
  let duty = 50 + (fall_ps - rise_ps) / 10
  let duty_min_pct = min(duty_min_pct, duty)
  let duty_max_pct = max(duty_max_pct, duty)
  echo "code $k rise $&rise_ps fall $&fall_ps duty $&duty power $&power_uw"
end

let range_ps = previous_rise - delay_code0_ps
let range_fall_ps = previous_fall - delay_code0_fall_ps
let monotonic = step_min_ps gt 0
let monotonic_fall = step_min_fall_ps gt 0
let power_code15_uw = power_uw

echo "delay_code0_ps = $&delay_code0_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "range_ps = $&range_ps"
echo "monotonic = $&monotonic"
echo "step_max_fall_ps = $&step_max_fall_ps"
echo "step_min_fall_ps = $&step_min_fall_ps"
echo "range_fall_ps = $&range_fall_ps"
echo "monotonic_fall = $&monotonic_fall"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "power_code0_uw = $&power_code0_uw"
echo "power_code15_uw = $&power_code15_uw"
if failed gt 0
  echo "phase_trim: $&failed measurements failed"
  quit 1
end
.endc

.end

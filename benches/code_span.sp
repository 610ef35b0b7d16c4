KAIPRA front end, power, transimpedance and bandwidth at every bandwidth code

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
.param bit0=1 bit1=1 bit2=1 iavg=67u

* supply and code bits, set for each code in the control block
Vdd vdd 0 {vdd}
Vbit0 code0 0 {bit0*vdd}
Vbit1 code1 0 {bit1*vdd}
Vbit2 code2 0 {bit2*vdd}

* photodiode and pad
Cpd pad 0 100f
Ipd 0 pad dc {iavg} ac 1

Xfe pad sig threshold code0 code1 code2 vdd 0 kp_frontend

* The four slicers, on their own supply, all held in reset. In reset the load on sig is 4 MHz lighter at
* slow than with two of them deciding, and a deciding latch with equal inputs has no defined operating point.
Vslicer vdd_slicer 0 {vdd}
Vclk clk 0 0
Xslicers sig threshold clk clk clk clk vdd_slicer 0 slicer_load

* guesses near the working point, which keep the operating points quick
.nodeset v(threshold)=0.8 v(sig)=0.8 v(pad)=0.75 v(xfe.tia_out)=0.75 v(xfe.xcore.vdd_tia)=1.3
+ v(xfe.xoffset.drive)=0.7

.control
set num_threads=1
set powers = ( )
set zts = ( )

* one operating point and one AC run for each code
foreach k 0 1 2 3 4 5 6 7
  let bit2 = floor($k / 4)
  let bit1 = floor(($k - 4 * bit2) / 2)
  let bit0 = $k - 4 * bit2 - 2 * bit1
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  reset
  op
  let power = -1e3 * i(Vdd) * v(vdd)
  let vcm = v(sig)
  let vdd_stage_tia = v(xfe.xcore.vdd_tia)
  let vdd_stage_post1 = v(xfe.xcore.vdd_post1)
  let vdd_stage_post2 = v(xfe.vdd_stage_post2)
  let trip_tia = v(pad)
  let trip_post1 = v(xfe.xcore.mid1)
  let trip_post2 = v(xfe.mid2)
  echo "power_mw_code$k = $&power"
  echo "vcm_code$k = $&vcm"
  echo "vdd_stage_tia_code$k = $&vdd_stage_tia"
  echo "vdd_stage_post1_code$k = $&vdd_stage_post1"
  echo "vdd_stage_post2_code$k = $&vdd_stage_post2"
  echo "trip_tia_code$k = $&trip_tia"
  echo "trip_post1_code$k = $&trip_post1"
  echo "trip_post2_code$k = $&trip_post2"
  set powers = ( $powers "$&power" )

  ac dec 50 1e6 2e10
  let zt = db(v(sig))
  let zt_tia = db(v(xfe.tia_out))
  let gain_post1 = mag(v(xfe.post1_out)) / mag(v(xfe.tia_out))
  let gain_post2 = mag(v(sig)) / mag(v(xfe.post1_out))
  meas ac zt_db find zt at=1e8
  meas ac zt_tia_db find zt_tia at=1e8
  meas ac gain_post1_100m find gain_post1 at=1e8
  meas ac gain_post2_100m find gain_post2 at=1e8
  let level = zt_db - 3
  meas ac bw when zt=level fall=1 from=1e8
  meas ac zt_peak max zt from=1e8 to=2e10
  let bw_ghz = bw / 1e9
  let peaking_db = zt_peak - zt_db
  echo "zt_db_code$k = $&zt_db"
  echo "bw_ghz_code$k = $&bw_ghz"
  echo "peaking_db_code$k = $&peaking_db"
  echo "zt_tia_db_code$k = $&zt_tia_db"
  echo "gain_post1_code$k = $&gain_post1_100m"
  echo "gain_post2_code$k = $&gain_post2_100m"
  set zts = ( $zts "$&zt_db" )
end

* A front end that draws nothing has no power profile, and would divide by zero below.
let power_top = $powers[8]
if power_top le 0
  echo "Error: the top code draws $&power_top mW"
  quit 1
end

* power rows
let power_low = $powers[1]
let power_ratio = power_low / power_top
let power_step_max = -1
let power_monotonic = 1
let power_before = power_low
foreach power $powers[2-8]
  let power_step = ($power - power_before) / power_top
  if power_step gt power_step_max
    let power_step_max = power_step
  end
  if power_step le 0
    let power_monotonic = 0
  end
  let power_before = $power
end
echo "power_ratio = $&power_ratio"
echo "power_step_max = $&power_step_max"
echo "power_monotonic = $&power_monotonic"

* transimpedance rows
let zt_low_code = $zts[1]
let zt_top_code = $zts[8]
let zt_change_db = abs(zt_low_code - zt_top_code)
let zt_high = zt_low_code
let zt_low = zt_low_code
foreach zt $zts
  if $zt gt zt_high
    let zt_high = $zt
  end
  if $zt lt zt_low
    let zt_low = $zt
  end
end
let zt_spread_db = zt_high - zt_low
echo "zt_change_db = $&zt_change_db"
echo "zt_spread_db = $&zt_spread_db"

* Offset loop at the lowest and top codes against average photocurrent. The gap is the drop across the
* TIA's bank, pad less tia_out, which the loop nulls, and the sink must carry the photocurrent at both codes.
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam iavg = 40u
reset
op
let sink_ua = 1e6 * @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let gap_mv = 1e3 * (v(pad) - v(xfe.tia_out))
echo "sink_ua_code0_i40 = $&sink_ua"
echo "gap_mv_code0_i40 = $&gap_mv"
alterparam iavg = 67u
reset
op
let sink_ua = 1e6 * @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let gap_mv = 1e3 * (v(pad) - v(xfe.tia_out))
echo "sink_ua_code0_i67 = $&sink_ua"
echo "gap_mv_code0_i67 = $&gap_mv"
alterparam iavg = 120u
reset
op
let sink_ua = 1e6 * @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let gap_mv = 1e3 * (v(pad) - v(xfe.tia_out))
echo "sink_ua_code0_i120 = $&sink_ua"
echo "gap_mv_code0_i120 = $&gap_mv"
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam iavg = 40u
reset
op
let sink_ua = 1e6 * @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let gap_mv = 1e3 * (v(pad) - v(xfe.tia_out))
echo "sink_ua_code7_i40 = $&sink_ua"
echo "gap_mv_code7_i40 = $&gap_mv"
alterparam iavg = 67u
reset
op
let sink_ua = 1e6 * @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let gap_mv = 1e3 * (v(pad) - v(xfe.tia_out))
echo "sink_ua_code7_i67 = $&sink_ua"
echo "gap_mv_code7_i67 = $&gap_mv"
alterparam iavg = 120u
reset
op
let sink_ua = 1e6 * @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let gap_mv = 1e3 * (v(pad) - v(xfe.tia_out))
echo "sink_ua_code7_i120 = $&sink_ua"
echo "gap_mv_code7_i120 = $&gap_mv"
.endc

.end

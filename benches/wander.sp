KAIPRA front end, baseline wander at the top code and offset removal at the top and lowest codes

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
.param iavg=67u ipp=80u
.param polarity=1 wander_run=1 vstart=0.8 code_level=1
.param pattern_start=1n
.param ione={iavg+polarity*ipp/2} izero={iavg-polarity*ipp/2}

* supplies, code 7 unless the settling run asks for code 0
Vdd vdd 0 {vdd}
Vcode code 0 {code_level*vdd}

* photodiode and pad
Cpd pad 0 100f

* Wander pattern: average until 2 ns, four blocks of 4 ones and 4 zeros, then 32 ones from 18 ns to 34 ns.
* With polarity=-1 the same pattern ends in 32 zeros instead.
Ipd_wander 0 pad PWL(0 {wander_run*iavg} 1.975n {wander_run*iavg} 2.025n {wander_run*ione}
+ 3.975n {wander_run*ione} 4.025n {wander_run*izero} 5.975n {wander_run*izero} 6.025n {wander_run*ione}
+ 7.975n {wander_run*ione} 8.025n {wander_run*izero} 9.975n {wander_run*izero} 10.025n {wander_run*ione}
+ 11.975n {wander_run*ione} 12.025n {wander_run*izero} 13.975n {wander_run*izero} 14.025n {wander_run*ione}
+ 15.975n {wander_run*ione} 16.025n {wander_run*izero} 17.975n {wander_run*izero} 18.025n {wander_run*ione}
+ 33.975n {wander_run*ione} 34.025n {wander_run*izero})

* Settling runs: the average alone, then a balanced 1100 pattern from pattern_start
Ipd_settle_base 0 pad PWL(0 {(1-wander_run)*iavg} {pattern_start} {(1-wander_run)*iavg}
+ {pattern_start+50p} {(1-wander_run)*(iavg-ipp/2)})
Ipd_settle_swing 0 pad PULSE(0 {(1-wander_run)*ipp} {pattern_start} 50p 50p 0.95n 2n)

Xfe pad sig threshold code code code vdd 0 kp_frontend

* the four slicers, held in reset on their own supply
Vslicer vdd_slicer 0 {vdd}
Vclk clk 0 0
Xslicers sig threshold clk clk clk clk vdd_slicer 0 slicer_load

* The integrator's start is set from the operating point in the control block. Holding the node at its own
* operating-point value changes nothing, so the wander runs start there and only the settling run is offset.
.ic v(xfe.xoffset.drive)={vstart}

.save v(sig) v(threshold) v(pad) v(xfe.xoffset.drive) @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]

* KLU, because the settling runs on the extracted gain core were slow on the default solver
.options klu

.control
set num_threads=1

* integrator operating point
op
let drive_op = v(xfe.xoffset.drive)
set drive_op = "$&drive_op"
alterparam vstart = $drive_op
reset

* The wander is read at the slicer input, sig less threshold, because the threshold is a low-pass of sig
* that follows a long run. sig alone is printed beside it.

* 32 ones
tran 5p 36n 0 20p
let slicer_input = v(sig) - v(threshold)
meas tran ones_ref avg slicer_input from=15.45n to=15.95n
meas tran ones_other avg slicer_input from=17.45n to=17.95n
meas tran ones_end avg slicer_input from=33.45n to=33.95n
meas tran ones_sig_ref avg v(sig) from=15.45n to=15.95n
meas tran ones_sig_end avg v(sig) from=33.45n to=33.95n
let ones_swing = abs(ones_other - ones_ref)
let ones_pct = 100 * abs(ones_end - ones_ref) / ones_swing
let ones_sig_pct = 100 * abs(ones_sig_end - ones_sig_ref) / ones_swing
let swing_mv = 1e3 * ones_swing
set ones_pct = "$&ones_pct"
set ones_sig_pct = "$&ones_sig_pct"
set swing_mv = "$&swing_mv"

* 32 zeros
alterparam polarity = -1
reset
tran 5p 36n 0 20p
let slicer_input = v(sig) - v(threshold)
meas tran zeros_ref avg slicer_input from=15.45n to=15.95n
meas tran zeros_other avg slicer_input from=17.45n to=17.95n
meas tran zeros_end avg slicer_input from=33.45n to=33.95n
meas tran zeros_sig_ref avg v(sig) from=15.45n to=15.95n
meas tran zeros_sig_end avg v(sig) from=33.45n to=33.95n
let zeros_swing = abs(zeros_other - zeros_ref)
let zeros_pct = 100 * abs(zeros_end - zeros_ref) / zeros_swing
let zeros_sig_pct = 100 * abs(zeros_sig_end - zeros_sig_ref) / zeros_swing
let ones_pct = $ones_pct
let wander_pct = ones_pct
if zeros_pct > ones_pct
  let wander_pct = zeros_pct
end
echo "swing_mv = $swing_mv"
echo "wander_ones_pct = $&ones_pct"
echo "wander_zeros_pct = $&zeros_pct"
echo "wander_sig_ones_pct = $ones_sig_pct"
echo "wander_sig_zeros_pct = $&zeros_sig_pct"
echo "wander_pct = $&wander_pct"

* Offset removal at codes 7 and 0, in two runs a code. The integrator first settles for 3 us from 0.1 V above
* its operating point on the average photocurrent alone, at steps up to 10 ns. The pattern run then starts from
* where that left the integrator and takes 0.6 us at steps up to 500 ps, which read the residual within 0.01%
* of 100 ps steps at tt and slow_cold. With 1 ns steps through the pattern, the old loop's code-0 sink at tt
* settled 1 uA (1.5% of 67 uA) low.
*
* Each run ends with the integrator's remaining error, from its averages over the last four blocks (200 ns in
* the settling run, 100 ns in the pattern run). These change by d1 (newest), d2 and d3. If none of these is over
* 10 uV the run has settled, because to be 200 uV out while moving less than that a block the loop would need a
* time constant of over 20 blocks (2 us), and its own is 134 ns to 319 ns. Otherwise the decay a block is the
* larger of d1/d2 and d2/d3, and the estimate is the geometric tail from the larger of d1 and decay times d2,
* so that a run caught at the turn of a dip is judged by the dip.
set loop_working = 1
set residual_worst = 0
foreach code 7 0
  if $code = 7
    alterparam code_level = 1
  else
    alterparam code_level = 0
  end
  alterparam wander_run = 0
  alterparam pattern_start = 10u
  reset
  op
  let drive_op = v(xfe.xoffset.drive)
  set drive_op = "$&drive_op"
  let drive_start = $drive_op + 0.1
  set drive_start = "$&drive_start"

  foreach stage 1 2
    if $stage = 1
      set run = settling
      alterparam pattern_start = 10u
      alterparam vstart = $drive_start
      reset
      * A 0.1 V kick on drive is about 90 uA more sink, which the loop takes back well within the run.
      tran 1n 3u 0 10n
      let block = 200e-9
    else
      set run = pattern
      alterparam pattern_start = 1n
      alterparam vstart = $drive_settled
      reset
      tran 20p 0.6u 0 500p
      let block = 100e-9
    end

    * remaining error
    * Block averages come from integrals, because meas avg drops the part-step before a window's end that
    * falls between time points.
    let run_end = time[length(time) - 1]
    let last_block = run_end - block
    let drive_last = v(xfe.xoffset.drive)[length(time) - 1]
    let drive_shift = v(xfe.xoffset.drive) - drive_last
    foreach back 0 1 2 3
      let block_end = run_end - $back * block
      let block_start = block_end - block
      meas tran shift_area$back integ drive_shift from=$&block_start to=$&block_end
    end
    let drive_end = drive_last + shift_area0 / block
    let change_new = abs(shift_area0 - shift_area1) / block
    let change_mid = abs(shift_area1 - shift_area2) / block
    let change_old = abs(shift_area2 - shift_area3) / block
    let remaining_uv = 10
    if change_new gt 10e-6 or change_mid gt 10e-6 or change_old gt 10e-6
      let decay = max(change_new / max(change_mid, 1e-12), change_mid / max(change_old, 1e-12))
      if decay ge 1
        let changes_uv = 1e6 * change_new
        echo "Error: the integrator's changes from block to block do not shrink in the code-$code $run run (last $&changes_uv uV)"
        quit 1
      end
      let remaining_uv = 1e6 * max(change_new, decay * change_mid) * decay / (1 - decay)
    end
    echo "{$run}_remaining_code{$code}_uv = $&remaining_uv"
    if remaining_uv gt 200
      echo "Error: the integrator ends the code-$code $run run about $&remaining_uv uV from its settled level (bound 200 uV)"
      quit 1
    end

    * A missing sink device must void the run, and meas alone would read it as 0 A.
    let sink_current = @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
    meas tran sink_area integ sink_current from=$&last_block to=$&run_end
    let residual = 100 * abs(67e-6 - sink_area / block) / 67e-6
    if $stage = 1
      set drive_settled = "$&drive_last"
      echo "residual_average_only_code{$code}_pct = $&residual"
      * A loop that leaves more than half the average photocurrent here will not be mended by the pattern,
      * so that figure stands and the runs that are left are skipped.
      if residual gt 50
        set loop_working = 0
        echo "residual_code{$code}_pct = $&residual"
        echo "residual_pct = $&residual"
        break
      end
    else
      echo "residual_code{$code}_pct = $&residual"
      if $code = 7
        * the integrator's shift under the pattern, under the old loop's name
        let threshold_shift_mv = 1e3 * (drive_end - $drive_op)
        echo "threshold_shift_mv = $&threshold_shift_mv"
      end
      if residual gt $residual_worst
        set residual_worst = "$&residual"
      end
    end
  end
  if $loop_working eq 0
    break
  end
end

if $loop_working eq 1
  echo "residual_pct = $residual_worst"
end
.endc

.end

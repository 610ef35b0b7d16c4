KAIPRA front end on PRBS7 at the two ends of the optical input range, top code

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
.include ../benches/optical_path.spice

.param vdd=1.8
.param iavg=120u ipp=80u
.param threshold_hold=0.8 drive_hold=0.7 hold_drive=0
* The free run carries 12 PRBS7 periods from 2 ns and the held run two, and the last one is measured.
.param prbs_start_ns=2 period_ns=63.5
.param free_periods=12
.csparam period={period_ns*1n}
.csparam free_length={(prbs_start_ns+free_periods*period_ns)*1n}
.csparam free_window={(prbs_start_ns+(free_periods-1)*period_ns)*1n}
.csparam run_length={(prbs_start_ns+2*period_ns)*1n}
.csparam window_start={(prbs_start_ns+period_ns)*1n}

* supply and code 7
Vdd vdd 0 {vdd}
Vcode code 0 {vdd}

* Laser drive, 0 dark and 1 light. The pattern source repeats one PRBS7 period from prbs_start (bit n starts at
* prbs_start + n * 500 ps, edges 40 ps) and holds the period's last bit before that. The hold source in series
* takes it to the average level (0.5) until prbs_start, so every run starts from the average light.
Vpattern data_source data_hold PWL(
+ 0p 1 40p 0 3000p 0 3040p 1 3500p 1 3540p 0 6000p 0 6040p 1 7000p 1 7040p 0 9000p 0 9040p 1 9500p 1
+ 9540p 0 10000p 0 10040p 1 10500p 1 10540p 0 12000p 0 12040p 1 14000p 1 14040p 0 15000p 0 15040p 1
+ 15500p 1 15540p 0 17000p 0 17040p 1 17500p 1 17540p 0 18000p 0 18040p 1 19000p 1 19040p 0 20000p 0
+ 20040p 1 21500p 1 21540p 0 22000p 0 22040p 1 22500p 1 22540p 0 23000p 0 23040p 1 23500p 1 23540p 0
+ 24500p 0 24540p 1 27000p 1 27040p 0 27500p 0 27540p 1 28000p 1 28040p 0 30000p 0 30040p 1 31500p 1
+ 31540p 0 33000p 0 33040p 1 33500p 1 33540p 0 34500p 0 34540p 1 35000p 1 35040p 0 36000p 0 36040p 1
+ 37000p 1 37040p 0 37500p 0 37540p 1 38500p 1 38540p 0 39000p 0 39040p 1 39500p 1 39540p 0 40000p 0
+ 40040p 1 41000p 1 41040p 0 41500p 0 41540p 1 43500p 1 43540p 0 44000p 0 44040p 1 45000p 1 45040p 0
+ 46500p 0 46540p 1 47500p 1 47540p 0 48000p 0 48040p 1 48500p 1 48540p 0 49500p 0 49540p 1 50000p 1
+ 50040p 0 50500p 0 50540p 1 52000p 1 52040p 0 52500p 0 52540p 1 54000p 1 54040p 0 55000p 0 55040p 1
+ 56000p 1 56040p 0 57000p 0 57040p 1 57500p 1 57540p 0 58000p 0 58040p 1 58500p 1 58540p 0 59000p 0
+ 59040p 1 59500p 1 59540p 0 60000p 0 60040p 1 63500p 1
+ 
+ ) r=0 td={prbs_start_ns*1n}
Vhold data_hold 0 PWL(0 -0.5 {prbs_start_ns*1n} -0.5 {prbs_start_ns*1n+40p} 0)
Rdata data_source data 50
Xpath data pad 0 optical_path i_avg={iavg} i_pp={ipp}

Xfe pad sig threshold code code code vdd 0 kp_frontend

* the four slicers, held in reset on their own supply
Vslicer vdd_slicer 0 {vdd}
Vclk clk 0 0
Xslicers sig threshold clk clk clk clk vdd_slicer 0 slicer_load

* Bench holds, 1 mOhm to their sources. The slicer threshold is a low-pass of sig outside the loop, so it is
* held throughout, at its operating point in the free run and at that run's average of sig in the held run.
* The integrator is held only in the held run, at the free run's last-period average.
Vthreshold_hold threshold_hold 0 {threshold_hold}
Bthreshold_hold threshold threshold_hold i = 1e3 * v(threshold, threshold_hold)
Vdrive_hold drive_hold 0 {drive_hold}
Bdrive_hold xfe.xoffset.drive drive_hold i = {hold_drive} * 1e3 * v(xfe.xoffset.drive, drive_hold)

.save v(sig) v(threshold) v(pad) v(xfe.tia_out) v(xfe.xoffset.drive)
+ @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id] @b.xpath.bpd[i]

* KLU, as in the wander bench
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The TIA is linear and the loop senses across its bank, so the operating point at the average light is
* within about 1 uA of the pattern's working point. Each point runs the loop free from there for 12 periods
* and then holds the integrator at that run's last-period average for two periods at the 20 ps step that the
* eye needs. The free run takes a truncation-error tolerance of 20 rather than 7, which saves about 30% of
* its steps and moves its average of sig by about 0.2 mV (gap_*_mv) and the distortion by under 0.001 UI.
foreach index 1 2
  if $index = 1
    set point = low_er
    * -10 dBm OMA at a 3 dB extinction ratio
    alterparam iavg = 120u
    alterparam ipp = 80u
    let peak_to_peak = 80e-6
  else
    set point = overload
    * -6 dBm OMA at a 6 dB extinction ratio
    alterparam iavg = 168u
    alterparam ipp = 201u
    let peak_to_peak = 201e-6
  end

  * operating point at the average light
  alterparam hold_drive = 0
  reset
  op
  let threshold_op = v(threshold)
  set threshold_op = "$&threshold_op"
  let sink_op = 1e6 * @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "sink_op_{$point}_ua = $&sink_op"

  * free run
  alterparam threshold_hold = $threshold_op
  reset
  option trtol=20
  tran 5p $&free_length 0 1n
  option trtol=7
  let sink_current = @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
  let photocurrent = @b.xpath.bpd[i]
  * The averages come from integrals. meas avg drops the part-step before a window's end that falls between
  * time points, and so read the light 0.12% low in a 12-period free run at slow.
  meas tran sink_area integ sink_current from=$&free_window to=$&free_length
  meas tran light_area integ photocurrent from=$&free_window to=$&free_length
  meas tran sig_area integ v(sig) from=$&free_window to=$&free_length
  meas tran pad_area integ v(pad) from=$&free_window to=$&free_length
  meas tran sense_area integ v(xfe.tia_out) from=$&free_window to=$&free_length
  let residual_free = 100 * abs(light_area - sink_area) / period / peak_to_peak
  let bank_drop_mv = 1e3 * (pad_area - sense_area) / period
  let sig_free = sig_area / period
  echo "residual_free_{$point}_pct = $&residual_free"
  echo "bank_drop_{$point}_mv = $&bank_drop_mv"

  * integrator's remaining error
  * The last four period averages change by d1 (newest), d2 and d3. If none of these is over 10 uV the run has
  * settled, because to be 200 uV out while moving less than that a period the loop would need a time constant
  * of over 20 periods (1.3 us), and its own is 134 ns to 319 ns. Otherwise the decay a period is the larger of
  * d1/d2 and d2/d3, and the estimate is the geometric tail from the larger of d1 and decay times d2, so that a
  * run caught at the turn of a dip is judged by the dip.
  let drive_last = v(xfe.xoffset.drive)[length(time) - 1]
  let drive_shift = v(xfe.xoffset.drive) - drive_last
  foreach back 0 1 2 3
    let block_end = free_length - $back * period
    let block_start = block_end - period
    meas tran shift_area$back integ drive_shift from=$&block_start to=$&block_end
  end
  let drive_end = drive_last + shift_area0 / period
  let change_new = abs(shift_area0 - shift_area1) / period
  let change_mid = abs(shift_area1 - shift_area2) / period
  let change_old = abs(shift_area2 - shift_area3) / period
  let remaining_uv = 10
  if change_new gt 10e-6 or change_mid gt 10e-6 or change_old gt 10e-6
    let decay = max(change_new / max(change_mid, 1e-12), change_mid / max(change_old, 1e-12))
    if decay ge 1
      let changes_uv = 1e6 * change_new
      echo "Error: the integrator's changes from period to period do not shrink in the $point free run (last $&changes_uv uV)"
      quit 1
    end
    let remaining_uv = 1e6 * max(change_new, decay * change_mid) * decay / (1 - decay)
  end
  echo "drive_remaining_{$point}_uv = $&remaining_uv"
  if remaining_uv gt 200
    echo "Error: the integrator ends the $point free run about $&remaining_uv uV from its settled level (bound 200 uV)"
    quit 1
  end

  * held run
  set drive_end = "$&drive_end"
  set sig_free = "$&sig_free"
  alterparam hold_drive = 1
  alterparam drive_hold = $drive_end
  alterparam threshold_hold = $sig_free
  reset
  tran 5p $&run_length 0 20p
  let sink_current = @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
  let photocurrent = @b.xpath.bpd[i]
  meas tran sig_held integ v(sig) from=$&window_start to=$&run_length
  let gap_mv = 1e3 * (sig_held / period - $sig_free)
  echo "gap_{$point}_mv = $&gap_mv"
  wrdata input_range_{$point}.txt v(sig) v(threshold) sink_current photocurrent
end
.endc

.end

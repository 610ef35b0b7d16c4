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
.param vstart=0.8 hold_until=0
* Every run carries three PRBS7 periods from 2 ns, and the last one is measured.
.param prbs_start_ns=2 period_ns=63.5
.csparam run_length={(prbs_start_ns+3*period_ns)*1n}
.csparam window_start={(prbs_start_ns+2*period_ns)*1n}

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

* Bench hold on the filter node: 1 mOhm to vstart until hold_until, open after it and at hold_until=0
Vfilter_hold filter_hold 0 {vstart}
Bfilter_hold threshold filter_hold i = (time < {hold_until} ? 1e3 : 0) * v(threshold, filter_hold)
.ic v(threshold)={vstart}

.save v(sig) v(threshold) @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id] @b.xpath.bpd[i]

* KLU, as in the wander bench
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Under the pattern the filter takes microseconds to settle from its DC operating point, because the chain's
* compression moves sig's average. Each point therefore finds the filter voltage at which the pattern's average
* at sig equals it, from runs with the filter held, and holds it there for the measured run. There no current
* flows in the filter on average, as in the free loop once it has settled, and gap_*_mv shows how close it came.

* -10 dBm OMA at a 3 dB extinction ratio
alterparam iavg = 120u
alterparam ipp = 80u
alterparam hold_until = 0
reset
op
let threshold_free = v(threshold)
set threshold_free = "$&threshold_free"

* DC loop gain, from an operating point with the filter held 2 mV under the free one
let threshold_low = $threshold_free - 2e-3
set threshold_low = "$&threshold_low"
alterparam hold_until = 1
alterparam vstart = $threshold_low
reset
op
let loop_gain_dc = (v(sig) - $threshold_low) / 2e-3 - 1
set loop_gain_dc = "$&loop_gain_dc"

* Pattern with the filter held at its DC operating point, and then where the DC loop gain puts the pattern's
* operating point (at least 0.5 mV away, for the slope)
alterparam vstart = $threshold_free
reset
tran 5p $&run_length 0 1n
meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
let gap_first = sig_held - $threshold_free
set gap_first = "$&gap_first"
let threshold_next = $threshold_free + gap_first / (1 + $loop_gain_dc)
if abs(threshold_next - $threshold_free) lt 0.5e-3
  let threshold_next = $threshold_free - 0.5e-3
end
set threshold_next = "$&threshold_next"
alterparam vstart = $threshold_next
reset
tran 5p $&run_length 0 1n
meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
let gap_next = sig_held - $threshold_next

* The loop pulls back when a lower filter voltage lifts sig's average by more than it lowers the filter.
let loop_gain = -(gap_next - $gap_first) / ($threshold_next - $threshold_free) - 1
set loop_gain = "$&loop_gain"
echo "loop_gain_low_er = $loop_gain"
if loop_gain le 0
  echo "Error: the offset loop does not pull back at the low_er point (loop gain $loop_gain under the pattern)"
  quit 1
end

* Secant steps on held runs, each at most 20 mV, until the pattern's average at sig is within 0.5 mV of the
* filter. Under heavy compression sig's average is far from linear in the filter voltage.
set threshold_last = "$threshold_free"
set gap_last = "$gap_first"
set threshold_try = "$threshold_next"
let gap_value = gap_next
set gap_try = "$&gap_value"
set steps = 0
while $steps lt 4
  if abs($gap_try) lt 0.5e-3
    break
  end
  let step = -($gap_try) * (($threshold_try) - ($threshold_last)) / (($gap_try) - ($gap_last))
  if abs(step) gt 20e-3
    let step = 20e-3 * step / abs(step)
  end
  let threshold_value = $threshold_try + step
  set threshold_last = "$threshold_try"
  set gap_last = "$gap_try"
  set threshold_try = "$&threshold_value"
  alterparam vstart = $threshold_try
  reset
  tran 5p $&run_length 0 1n
  meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
  let gap_value = sig_held - $threshold_try
  set gap_try = "$&gap_value"
  let steps_value = $steps + 1
  set steps = "$&steps_value"
end
set threshold_start = "$threshold_try"
let shift_mv = 1e3 * ($threshold_start - $threshold_free)
echo "threshold_shift_low_er_mv = $&shift_mv"
echo "held_runs_low_er = $steps"

* Held there for the eye and the residual. The eye needs the 20 ps step: at the held runs' 1 ns limit the
* overload eye read 35 mV low at tt.
alterparam vstart = $threshold_start
reset
tran 5p $&run_length 0 20p
let sink_current = @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let photocurrent = @b.xpath.bpd[i]
meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
let gap_mv = 1e3 * (sig_held - $threshold_start)
echo "gap_low_er_mv = $&gap_mv"
wrdata input_range_low_er.txt v(sig) v(threshold) sink_current photocurrent

* -6 dBm OMA at a 6 dB extinction ratio
alterparam iavg = 168u
alterparam ipp = 201u
alterparam hold_until = 0
reset
op
let threshold_free = v(threshold)
set threshold_free = "$&threshold_free"

* DC loop gain, from an operating point with the filter held 2 mV under the free one
let threshold_low = $threshold_free - 2e-3
set threshold_low = "$&threshold_low"
alterparam hold_until = 1
alterparam vstart = $threshold_low
reset
op
let loop_gain_dc = (v(sig) - $threshold_low) / 2e-3 - 1
set loop_gain_dc = "$&loop_gain_dc"

* Pattern with the filter held at its DC operating point, and then where the DC loop gain puts the pattern's
* operating point (at least 0.5 mV away, for the slope)
alterparam vstart = $threshold_free
reset
tran 5p $&run_length 0 1n
meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
let gap_first = sig_held - $threshold_free
set gap_first = "$&gap_first"
let threshold_next = $threshold_free + gap_first / (1 + $loop_gain_dc)
if abs(threshold_next - $threshold_free) lt 0.5e-3
  let threshold_next = $threshold_free - 0.5e-3
end
set threshold_next = "$&threshold_next"
alterparam vstart = $threshold_next
reset
tran 5p $&run_length 0 1n
meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
let gap_next = sig_held - $threshold_next

* The loop pulls back when a lower filter voltage lifts sig's average by more than it lowers the filter.
let loop_gain = -(gap_next - $gap_first) / ($threshold_next - $threshold_free) - 1
set loop_gain = "$&loop_gain"
echo "loop_gain_overload = $loop_gain"
if loop_gain le 0
  echo "Error: the offset loop does not pull back at the overload point (loop gain $loop_gain under the pattern)"
  quit 1
end

* Secant steps on held runs, each at most 20 mV, until the pattern's average at sig is within 0.5 mV of the
* filter. Under heavy compression sig's average is far from linear in the filter voltage.
set threshold_last = "$threshold_free"
set gap_last = "$gap_first"
set threshold_try = "$threshold_next"
let gap_value = gap_next
set gap_try = "$&gap_value"
set steps = 0
while $steps lt 4
  if abs($gap_try) lt 0.5e-3
    break
  end
  let step = -($gap_try) * (($threshold_try) - ($threshold_last)) / (($gap_try) - ($gap_last))
  if abs(step) gt 20e-3
    let step = 20e-3 * step / abs(step)
  end
  let threshold_value = $threshold_try + step
  set threshold_last = "$threshold_try"
  set gap_last = "$gap_try"
  set threshold_try = "$&threshold_value"
  alterparam vstart = $threshold_try
  reset
  tran 5p $&run_length 0 1n
  meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
  let gap_value = sig_held - $threshold_try
  set gap_try = "$&gap_value"
  let steps_value = $steps + 1
  set steps = "$&steps_value"
end
set threshold_start = "$threshold_try"
let shift_mv = 1e3 * ($threshold_start - $threshold_free)
echo "threshold_shift_overload_mv = $&shift_mv"
echo "held_runs_overload = $steps"

* Held there for the eye and the residual. The eye needs the 20 ps step: at the held runs' 1 ns limit the
* overload eye read 35 mV low at tt.
alterparam vstart = $threshold_start
reset
tran 5p $&run_length 0 20p
let sink_current = @m.xfe.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let photocurrent = @b.xpath.bpd[i]
meas tran sig_held avg v(sig) from=$&window_start to=$&run_length
let gap_mv = 1e3 * (sig_held - $threshold_start)
echo "gap_overload_mv = $&gap_mv"
wrdata input_range_overload.txt v(sig) v(threshold) sink_current photocurrent
.endc

.end

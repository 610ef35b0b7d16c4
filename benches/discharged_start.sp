KAIPRA front end from a discharged or charged offset-loop filter, average light then PRBS7 at 2 Gb/s, and the clock-trim delay at code 7 and trim 8 (laser drive from python3 -m sweeps.discharged_start pwl)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kp_input_esd.spice
.include ../cells/kp_gain_core.spice
.include ../cells/kp_postamp.spice
.include ../cells/kp_feedback_bank.spice
.include ../cells/kp_current_array.spice
.include ../cells/kp_offset_loop.spice
.include ../cells/kp_frontend.spice
.include ../cells/kp_clock_trim.spice
.include ../cells/kp_slicer.spice
.include ../benches/optical_path.spice

* The sweep sets filter_start (0 for a discharged integrator, 1 for one charged to vdd), prbs_start_ns and run_ns.
.param vdd=1.8
.param filter_start=0
.param prbs_start_ns=4600
.param run_ns=7800
.csparam run_length={run_ns*1n}

* supply and code 7
Vfrontend vdd_frontend 0 {vdd}
Vbw_code0 bw_code0 0 {vdd}
Vbw_code1 bw_code1 0 {vdd}
Vbw_code2 bw_code2 0 {vdd}

* Laser drive. The pattern source repeats one PRBS7 period from prbs_start (bit n starts at prbs_start + n * 500 ps,
* edges 40 ps) and holds the period's last bit before that. The hold source in series takes it to the average level
* (0.5) until prbs_start, so the loop charges on 67 uA of light with coarse steps while the front end is pinned.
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
+ ) r=0 td={prbs_start_ns*1n}
Vhold data_hold 0 PWL(0 -0.5 {prbs_start_ns*1n} -0.5 {prbs_start_ns*1n+40p} 0)
Rdata data_source data 50
Xpath data pad 0 optical_path

Xfrontend pad sig threshold bw_code0 bw_code1 bw_code2 vdd_frontend 0 kp_frontend

* slicer input gates of both banks, signal and threshold sides
XLS1 0 sig 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
XLS2 0 sig 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
XLT1 0 threshold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
XLT2 0 threshold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
Cw_sig sig 0 5f
Cw_threshold threshold 0 5f

* Clock trim at code 7 and trim 8 on a slicer load, as the model bench measures it. The bench clock gives six
* edges from 0.5 ns and then stops, so it costs the long run nothing.
Vslice vdd_slice 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 500p 40p 40p 460p 1000p 6)
Rclock clock_source clock_in 50
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}
Vcommon common 0 0.9
Xtrim clock_in clk_trim trim0 trim1 trim2 trim3 bw_code0 bw_code1 bw_code2 vdd_slice 0 kp_clock_trim
Xtrim_load common common clk_trim trim_outp trim_outn vdd_slice 0 kp_slicer
Cw_clk_trim clk_trim 0 4f

* The offset loop's integrator starts at filter_start * vdd. Every other node starts at the operating point
* that this sets.
.ic v(xfrontend.xoffset.drive)={filter_start*vdd}

* KLU, as in the lane and the wander bench
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim delay, with the model bench's 10 ps step
save v(clk_trim) v(threshold) v(sig) @m.xfrontend.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 6.5n 0 10p
wrdata trim.txt v(clk_trim)

* The 1 ns step limit also holds through the pattern. There the breakpoints at the drive's edges and the
* truncation error set the step (median 35 ps, 95% under 100 ps, up to 300 ps in long runs of equal bits), so the
* post-processor samples between time points on a parabola. On 114 bits this read within 3.6 mV of a run with
* breakpoints every 100 ps, which costs twice the points.
tran 1n $&run_length 0 1n
let sink_current = @m.xfrontend.xoffset.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let points = length(time)
echo "points = $&points"
wrdata start.txt v(threshold) v(sig) sink_current
rusage time
.endc

.end

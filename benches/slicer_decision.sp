slicer_decision: kp_slicer decision time for 10 mV of each sign at the lowest code's common mode

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kp_input_esd.spice
.include ../cells/kp_gain_core.spice
.include ../cells/kp_postamp.spice
.include ../cells/kp_feedback_bank.spice
.include ../cells/kp_current_array.spice
.include ../cells/kp_offset_loop.spice
.include ../cells/kp_slicer.spice
.include ../cells/kp_sr_latch.spice
.include ../cells/kp_frontend.spice

.param vdd=1.8
.param vcm=0.9
.param frontend_on=1

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* front end at code 0, for its output common mode only
Vfrontend vdd_frontend 0 {vdd * frontend_on}
Cpd pad 0 100f
Ipd 0 pad dc {67u * frontend_on}
Xfe pad sig threshold 0 0 0 vdd_frontend 0 kp_frontend

* guesses near the working point, as in the code_span bench
.nodeset v(threshold)=0.8 v(sig)=0.8 v(pad)=0.75 v(xfe.tia_out)=0.75 v(xfe.xcore.vdd_tia)=1.3
+ v(xfe.xoffset.drive)=0.7

* 1 GHz clock, rising edges at 0.5 ns + k ns
Vclock clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
Rclock clock_source clk 50

* threshold on the offset loop's filter capacitor, signal from the second post-amplifier
Vthreshold threshold_source 0 {vcm}
Rthreshold threshold_source inp 100k
Cthreshold inp 0 3.2p

* inp - inn is +10 mV at the edges at 0.5 ns and 1.5 ns, then -10 mV, +10 mV and -10 mV at the next
* three, so each measured decision follows one of the other sign
Vsignal signal_source 0 pwl(0 {vcm-0.01} 2.1n {vcm-0.01} 2.15n {vcm+0.01} 3.1n {vcm+0.01} 3.15n {vcm-0.01}
+ 4.1n {vcm-0.01} 4.15n {vcm+0.01})
Rsignal signal_source inn 150

* device under test
Xslicer inp inn clk outp outn vdd vss kp_slicer
Xlatch outn outp q q_n vdd vss kp_sr_latch
Cload q 0 5f

.ic v(inp)={vcm}

.control
set num_threads=1

* Common mode. It is kept in a variable, because the reset starts a new plot.
op
set vcm_code0 = "$&v(sig)"

alterparam frontend_on=0
alterparam vcm=$vcm_code0
reset
tran 1p 5.2n 0 5p
let half = v(vdd)[0] / 2
let failed = 0

* Up is inp above inn, which pulls outn low and sets q. Each decision must land while clk is
* high, with the losing output above half the supply and q holding the new bit.
let decision_up = -1
let decision_down = -1
meas tran decision_up trig v(clk) val=$&half rise=1 td=3.3n targ v(outn) val=$&half fall=1 td=3.3n
meas tran decision_down trig v(clk) val=$&half rise=1 td=4.3n targ v(outp) val=$&half fall=1 td=4.3n
meas tran loser_up min v(outp) from=3.45n to=4.05n
meas tran loser_down min v(outn) from=4.45n to=5.05n
meas tran q_up find v(q) at=4.3n
meas tran q_down find v(q) at=5.2n

if decision_up le 0 or decision_up gt 460p or loser_up lt half or q_up lt half
  echo "slicer_decision: no up decision"
  let failed = 1
end
if decision_down le 0 or decision_down gt 460p or loser_down lt half or q_down gt half
  echo "slicer_decision: no down decision"
  let failed = 1
end
if failed gt 0
  quit 1
end

let decision_up_ps = decision_up * 1e12
let decision_down_ps = decision_down * 1e12
let decision_ps = max(decision_up_ps, decision_down_ps)
echo "vcm = $vcm_code0"
echo "decision_up_ps = $&decision_up_ps"
echo "decision_down_ps = $&decision_down_ps"
echo "decision_ps = $&decision_ps"
.endc

.end

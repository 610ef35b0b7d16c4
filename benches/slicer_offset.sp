slicer_offset: input offset of one kp_slicer at the top and lowest codes' common modes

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
.param code_level=1
.param frontend_on=1

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Front end, for its output common mode only. It drives nothing here and is switched off for the
* decisions.
Vfrontend vdd_frontend 0 {vdd * frontend_on}
Vcode code 0 {vdd * code_level * frontend_on}
Cpd pad 0 100f
Ipd 0 pad dc {67u * frontend_on}
Xfe pad sig threshold code code code vdd_frontend 0 kp_frontend

* guesses near the working point, as in the code_span bench
.nodeset v(threshold)=0.8 v(sig)=0.8 v(pad)=0.75 v(xfe.tia_out)=0.75 v(xfe.xcore.vdd_tia)=1.3
+ v(xfe.xoffset.drive)=0.7

* 1 GHz clock, rising edges at 0.5 ns + k ns
Vclock clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
Rclock clock_source clk 50

* Source impedances of the front end: the threshold is the offset loop's filter node (3.2 pF behind
* a large resistor) and the signal comes from the second post-amplifier (about 150 ohm).
Vthreshold threshold_source 0 {vcm}
Rthreshold threshold_source inp 100k
Cthreshold inp 0 3.2p

* inp - inn held at one difference a run, set by alter
Vsignal signal_source 0 {vcm}
Rsignal signal_source inn 150

* device under test
Xslicer inp inn clk outp outn vdd vss kp_slicer
Xlatch outn outp q q_n vdd vss kp_sr_latch
Cload q 0 5f

.ic v(inp)={vcm}

.control
set num_threads=1

* Common modes. Values are kept in variables, because every analysis and reset starts a new plot.
op
set vcm_code7 = "$&v(sig)"
alterparam code_level=0
reset
op
set vcm_code0 = "$&v(sig)"
echo "vcm_code7 = $vcm_code7"
echo "vcm_code0 = $vcm_code0"

* Each run holds inp - inn fixed for two clock edges and reads q after the second, so no decision
* carries over from an earlier input. Eight halvings from +-48 mV leave 0.375 mV. The extracted
* front end stays in the netlist, and its devices cost as much switched off as on, so we bisect
* in short runs instead of ramping through 200 clock cycles, and step the signal source with alter
* to save a reload of the netlist per run.
alterparam frontend_on=0
set failed = 0
save v(q) v(vdd)
foreach code 7 0
  if $code eq 7
    set vcm = $vcm_code7
  else
    set vcm = $vcm_code0
  end
  alterparam vcm=$vcm
  reset
  set low = -0.048
  set high = 0.048
  foreach step 1 2 3 4 5 6 7 8
    let middle = ($low + $high) / 2
    set difference = "$&middle"
    let signal = $vcm - middle
    alter vsignal dc = $&signal
    tran 5p 2.4n 0 20p
    let level = v(q)[length(v(q)) - 1] / v(vdd)[0]
    if level gt 0.2 and level lt 0.8
      echo "slicer_offset: q settles at $&level of vdd for $difference V at code $code"
      set failed = 1
    end
    if level gt 0.5
      set high = $difference
    else
      set low = $difference
    end
  end

  * an interval still at either end leaves the flip possibly beyond 48 mV
  if $low eq -0.048 or $high eq 0.048
    echo "slicer_offset: no flip within 48 mV at code $code"
    set failed = 1
  end
  let offset_code = 1e3 * abs($low + $high) / 2
  echo "code $code: decisions flip between $low V and $high V"
  if $code eq 7
    set offset_code7 = "$&offset_code"
  else
    set offset_code0 = "$&offset_code"
  end
end

if $failed eq 1
  quit 1
end
echo "offset_code7_mv = $offset_code7"
echo "offset_code0_mv = $offset_code0"
echo "offset_mv = $offset_code7"
echo "offset_mv = $offset_code0"
.endc

.end

KAIPRA ring oscillator's proportional path, current and clock spacing, with the phase loads of the slice

.param vote_early=0 vote_late=0

* kaipra.clocking runs this deck with the corner's models, the cells, and the coarse, fine and vring_start
* parameters of the code nearest 1 GHz that the code deck found, all included ahead of it.

* oscillator on its own supply, for the current figure
Vdco vdd_dco 0 {vdd}
Xdco coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ early late early late clk0 clk90 clk180 clk270 vdd_dco 0 kp_ring_dco
.ic v(xdco.vring)={vring_start} v(xdco.ring_p0)={vring_start} v(xdco.ring_n0)=0 v(xdco.ring_p1)=0
+ v(xdco.ring_n1)={vring_start} v(xdco.ring_p2)={vring_start} v(xdco.ring_n2)=0 v(xdco.ring_p3)=0
+ v(xdco.ring_n3)={vring_start}

* codes
Bcoarse0 coarse0 0 v = {vdd * (coarse - 2 * floor(coarse / 2))}
Bcoarse1 coarse1 0 v = {vdd * (floor(coarse / 2) - 2 * floor(coarse / 4))}
Bcoarse2 coarse2 0 v = {vdd * (floor(coarse / 4) - 2 * floor(coarse / 8))}
Bcoarse3 coarse3 0 v = {vdd * (floor(coarse / 8) - 2 * floor(coarse / 16))}
Bcoarse4 coarse4 0 v = {vdd * (floor(coarse / 16) - 2 * floor(coarse / 32))}
Bfine0 fine0 0 v = {vdd * (floor(fine / 1) - 2 * floor(fine / 2))}
Bfine1 fine1 0 v = {vdd * (floor(fine / 2) - 2 * floor(fine / 4))}
Bfine2 fine2 0 v = {vdd * (floor(fine / 4) - 2 * floor(fine / 8))}
Bfine3 fine3 0 v = {vdd * (floor(fine / 8) - 2 * floor(fine / 16))}
Bfine4 fine4 0 v = {vdd * (floor(fine / 16) - 2 * floor(fine / 32))}
Bfine5 fine5 0 v = {vdd * (floor(fine / 32) - 2 * floor(fine / 64))}
Bfine6 fine6 0 v = {vdd * (floor(fine / 64) - 2 * floor(fine / 128))}
Bfine7 fine7 0 v = {vdd * (floor(fine / 128) - 2 * floor(fine / 256))}
Bfine8 fine8 0 v = {vdd * (floor(fine / 256) - 2 * floor(fine / 512))}

* proportional votes, both banks together
Vearly early 0 {vdd * vote_early}
Vlate late 0 {vdd * vote_late}

* phase loads, as in kp_slice_cdr
* Every phase drives one clock trim at trim 8, the data trims from clk0 and clk180 and the edge buffers
* from clk90 and clk270, all at the bw_code set by bw, and each trim clocks a slicer whose inputs sit at
* the front end's output level.
* The phase detector and the divider each take a data clock through one minimum inverter, 1.26 um of
* gate. We put their 2 fF on the data clocks as capacitors, because simulating their 340 devices at
* every code run would double the bench's time, and they do not load the ring.
.param bw=7
Vload vdd_load 0 {vdd}
Vcommon common 0 0.93
Vbw0 bw0 0 {vdd * (bw - 2 * floor(bw / 2))}
Vbw1 bw1 0 {vdd * (floor(bw / 2) - 2 * floor(bw / 4))}
Vbw2 bw2 0 {vdd * floor(bw / 4)}
Xtrim0 clk0 clk_even 0 0 0 vdd_load bw0 bw1 bw2 vdd_load 0 kp_clock_trim
Xtrim90 clk90 clk_edge_even 0 0 0 vdd_load bw0 bw1 bw2 vdd_load 0 kp_clock_trim
Xtrim180 clk180 clk_odd 0 0 0 vdd_load bw0 bw1 bw2 vdd_load 0 kp_clock_trim
Xtrim270 clk270 clk_edge_odd 0 0 0 vdd_load bw0 bw1 bw2 vdd_load 0 kp_clock_trim
Xslicer0 common common clk_even outp0 outn0 vdd_load 0 kp_slicer
Xslicer90 common common clk_edge_even outp90 outn90 vdd_load 0 kp_slicer
Xslicer180 common common clk_odd outp180 outn180 vdd_load 0 kp_slicer
Xslicer270 common common clk_edge_odd outp270 outn270 vdd_load 0 kp_slicer
Cretime_even clk_even 0 2f
Cretime_odd clk_odd 0 2f
Cdivider_even clk_even 0 2f
Cdivider_odd clk_odd 0 2f
* wire estimates, as in kp_slice_cdr
Cw_clk0 clk0 0 5f
Cw_clk90 clk90 0 5f
Cw_clk180 clk180 0 5f
Cw_clk270 clk270 0 5f
Cw_clk_even clk_even 0 6f
Cw_clk_odd clk_odd 0 6f
Cw_clk_edge_even clk_edge_even 0 4f
Cw_clk_edge_odd clk_edge_odd 0 4f

.option noinit

.control
set num_threads=1

let failed = 0
let spacing_error_ps = 0
let spacing_runs = 0
let half = 0.9
let t_even = -1
let t_edge_even = -1
let t_odd = -1
let t_edge_odd = -1
let t_next = -1
let worst = -1
let f_vote = vector(3)
let period = -1
let t_end = -1
let t_begin = 0
let i_dco = 1
let vring_avg = -1
let swing_max = -1
let swing_min = -1
let vring_1g = 1
let current_ma = 0
let swing_v = 0
let proportional_ppm = 0

* code nearest 1 GHz: no vote, late, early
* The three runs share their window, so the start-up tail cancels in the proportional step.
let t_stop = 5.5n
let k = 0
while k lt 3
  alterparam vote_late = 0
  alterparam vote_early = 0
  if k eq 1
    alterparam vote_late = 1
  end
  if k eq 2
    alterparam vote_early = 1
  end
  reset
  tran 5p $&t_stop
  let period = -1
  let t_end = -1
  meas tran period trig v(xdco.ring_p0) val=0.5 rise=1 td=2n targ v(xdco.ring_p0) val=0.5 rise=3 td=2n
  meas tran t_end when v(xdco.ring_p0)=0.5 rise=3 td=2n
  if period le 0 or t_end le 0
    let failed = failed + 1
    let period = 2
    let t_end = t_stop
  end
  let f_vote[k] = 2 / period
  if k eq 0
    let t_begin = t_end - period
    let i_dco = 1
    let vring_avg = -1
    let swing_max = -1
    let swing_min = -1
    meas tran i_dco avg i(vdco) from=$&t_begin to=$&t_end
    meas tran vring_avg avg v(xdco.vring) from=$&t_begin to=$&t_end
    meas tran swing_max max v(xdco.ring_p0) from=$&t_begin to=$&t_end
    meas tran swing_min min v(xdco.ring_p0) from=$&t_begin to=$&t_end
    if i_dco ge 0 or vring_avg le 0 or swing_max le 0
      let failed = failed + 1
    end
    let vring_1g = vring_avg
    let current_ma = -i_dco * 1e3
    let swing_v = swing_max - swing_min
  end
  let k = k + 1
end
alterparam vote_late = 0
alterparam vote_early = 0
let proportional_ppm = (f_vote[1] - f_vote[2]) / 2 / f_vote[0] * 1e6

* clock spacing at the slicers, code nearest 1 GHz, trim 8, top and lowest bw_code
* The trims' off MIM plates float and take a few cycles to pump down, so the edges are taken after 6 ns.
let t_stop = 9.5n
foreach bw_code 7 0
  alterparam bw = $bw_code
  reset
  tran 5p $&t_stop
  let half = mean(v(vdd_load)) / 2
  let t_even = -1
  let t_edge_even = -1
  let t_odd = -1
  let t_edge_odd = -1
  let t_next = -1
  let worst = -1
  meas tran t_even when v(clk_even)=$&half rise=1 td=6n
  meas tran t_edge_even when v(clk_edge_even)=$&half rise=1 td=$&t_even
  meas tran t_odd when v(clk_odd)=$&half rise=1 td=$&t_edge_even
  meas tran t_edge_odd when v(clk_edge_odd)=$&half rise=1 td=$&t_odd
  meas tran t_next when v(clk_even)=$&half rise=1 td=$&t_edge_odd
  if t_even le 0 or t_edge_even le t_even or t_odd le t_edge_even or t_edge_odd le t_odd or t_next le t_edge_odd
    echo "clocking: the four clocks at the slicers give no full cycle of edges at bw_code $bw_code"
  else
    let spacing = vector(4)
    let spacing[0] = t_edge_even - t_even
    let spacing[1] = t_odd - t_edge_even
    let spacing[2] = t_edge_odd - t_odd
    let spacing[3] = t_next - t_edge_odd
    let worst = vecmax(abs(spacing - 250e-12)) * 1e12
    let spacing_ps = spacing * 1e12
    echo "bw_code $bw_code spacings $&spacing_ps ps"
    if worst ge 0
      let spacing_error_ps = max(spacing_error_ps, worst)
      let spacing_runs = spacing_runs + 1
    end
  end
end
alterparam bw = 7

let f_none_ghz = f_vote[0] / 1e9
let f_late_ghz = f_vote[1] / 1e9
let f_early_ghz = f_vote[2] / 1e9
echo "loaded ring: $&f_none_ghz GHz, late $&f_late_ghz, early $&f_early_ghz"
echo "loaded_frequency_ghz = $&f_none_ghz"
echo "proportional_ppm = $&proportional_ppm"
* A spacing not measured at both codes leaves the figure out, so clock_spacing fails.
if spacing_runs eq 2
  echo "spacing_error_ps = $&spacing_error_ps"
else
  echo "clocking: the clock spacing was measured at $&spacing_runs of the two bw_codes, so it is not printed"
end
echo "current_ma = $&current_ma"
echo "swing_v = $&swing_v"
echo "loaded_vring_v = $&vring_1g"
if failed gt 0
  echo "clocking: $&failed measurements failed"
  quit 1
end
.endc

.end

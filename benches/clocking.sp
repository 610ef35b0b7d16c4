KAIPRA ring oscillator codes and steps, on the ring with its clock outputs on capacitors

.param coarse=0 fine=0 vote_early=0 vote_late=0 hold=0 vhold=1.2 vring_start=1

* kaipra.clocking runs this deck with the corner's models and the cells included ahead of it.

Vdco vdd_dco 0 {vdd}
Xdco coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ early late early late clk0 clk90 clk180 clk270 vdd_dco 0 kp_ring_dco
* Every stage is started at full swing, rails apart, so the operating point has no cross-coupled pair
* to balance; a single node left the fast corner's operating point without convergence at some codes.
.ic v(xdco.vring)={vring_start} v(xdco.ring_p0)={vring_start} v(xdco.ring_n0)=0 v(xdco.ring_p1)=0
+ v(xdco.ring_n1)={vring_start} v(xdco.ring_p2)={vring_start} v(xdco.ring_n2)=0 v(xdco.ring_p3)=0
+ v(xdco.ring_n3)={vring_start}

* codes
* The fine code is a voltage, so that one .dc sweep of Vpick can step the codes that the current
* check reads: code 0, each bit alone, then the carry codes.
Vcoarse coarse 0 {coarse}
Vfine fine_set 0 {fine}
Vpick pick 0 0
Bfine fine 0 v = v(fine_set) + pwl(v(pick), 0, 0, 1, 1, 2, 2, 3, 4, 4, 8, 5, 16, 6, 32, 7, 64, 8, 128, 9, 256,
+ 10, 0, 11, 1, 12, 63, 13, 64, 14, 127, 15, 128, 16, 255, 17, 256, 18, 511)
Bcoarse0 coarse0 0 v = {vdd} * (floor(v(coarse) + 0.5) - 2 * floor((v(coarse) + 0.5) / 2))
Bcoarse1 coarse1 0 v = {vdd} * (floor((v(coarse) + 0.5) / 2) - 2 * floor((v(coarse) + 0.5) / 4))
Bcoarse2 coarse2 0 v = {vdd} * (floor((v(coarse) + 0.5) / 4) - 2 * floor((v(coarse) + 0.5) / 8))
Bcoarse3 coarse3 0 v = {vdd} * (floor((v(coarse) + 0.5) / 8) - 2 * floor((v(coarse) + 0.5) / 16))
Bcoarse4 coarse4 0 v = {vdd} * (floor((v(coarse) + 0.5) / 16) - 2 * floor((v(coarse) + 0.5) / 32))
Bfine0 fine0 0 v = {vdd} * (floor(v(fine) + 0.5) - 2 * floor((v(fine) + 0.5) / 2))
Bfine1 fine1 0 v = {vdd} * (floor((v(fine) + 0.5) / 2) - 2 * floor((v(fine) + 0.5) / 4))
Bfine2 fine2 0 v = {vdd} * (floor((v(fine) + 0.5) / 4) - 2 * floor((v(fine) + 0.5) / 8))
Bfine3 fine3 0 v = {vdd} * (floor((v(fine) + 0.5) / 8) - 2 * floor((v(fine) + 0.5) / 16))
Bfine4 fine4 0 v = {vdd} * (floor((v(fine) + 0.5) / 16) - 2 * floor((v(fine) + 0.5) / 32))
Bfine5 fine5 0 v = {vdd} * (floor((v(fine) + 0.5) / 32) - 2 * floor((v(fine) + 0.5) / 64))
Bfine6 fine6 0 v = {vdd} * (floor((v(fine) + 0.5) / 64) - 2 * floor((v(fine) + 0.5) / 128))
Bfine7 fine7 0 v = {vdd} * (floor((v(fine) + 0.5) / 128) - 2 * floor((v(fine) + 0.5) / 256))
Bfine8 fine8 0 v = {vdd} * (floor((v(fine) + 0.5) / 256) - 2 * floor((v(fine) + 0.5) / 512))

* proportional votes, both banks together
Vearly early 0 {vdd * vote_early}
Vlate late 0 {vdd * vote_late}

* For the current sweep we hold vring at its running average through Rhold; otherwise Rhold is open.
Vhold hold 0 {vhold}
Rhold xdco.vring hold {1e-3 + (1 - hold) * 1e15}

* clock loads
* Each phase drives a copy of a clock trim's input inverter into 150 fF, the gate of the trim's driver. The
* level shifters keep the rest of the slice's loads off the ring, and the loaded deck checks at the code nearest
* 1 GHz that they move it by less than a fine step. With the four trims and slicers in it, every run of the code
* sweep took four times as long. At a 20 ps step a bare 50 fF on each phase read 264 ppm from the loaded ring
* at fast and this copy 78 ppm.
Vload vdd_load 0 {vdd}
XMNL0 pre0 clk0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 mult=1
XMPL0 pre0 clk0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 mult=1
Cpre0 pre0 0 150f
XMNL90 pre90 clk90 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 mult=1
XMPL90 pre90 clk90 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 mult=1
Cpre90 pre90 0 150f
XMNL180 pre180 clk180 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 mult=1
XMPL180 pre180 clk180 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 mult=1
Cpre180 pre180 0 150f
XMNL270 pre270 clk270 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 mult=1
XMPL270 pre270 clk270 vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 mult=1
Cpre270 pre270 0 150f
Cw_clk0 clk0 0 5f
Cw_clk90 clk90 0 5f
Cw_clk180 clk180 0 5f
Cw_clk270 clk270 0 5f

.option noinit

.control
set num_threads=1

* Vectors that outlive an analysis are made here, in the constant plot, before the first run.
let failed = 0
let f_low = vector(32)
let f_high = vector(32)
let vring_low = vector(32)
let vring_high = vector(32)
let period_guess = 3n
let c = 0
let k = 0
let code = 0
let coarse_1g = 0
let fine_1g = 0
let carry_codes = vector(9)
let f_carry = vector(9)
let vring_avg = -1
let vring_1g = 1
let f_code = 0
let period = -1
let vring_mean = -1
let f_min_ghz = 0
let f_max_ghz = 0
let coarse_monotonic = 1
let coarse_step_ratio = 0
let start = 1
let fine_code = 0
let t_stop = 1n
let t_begin = 0
let t_end = 0
let period_1g = 1n
let fine_step_ppm = 0
let fine_current_monotonic = 1
let fine_transient_monotonic = 1
let monotonic = 0
let i_bit = vector(10)
let i_step = vector(9)
let i_carry = vector(9)
let sum_error = 0
let step = 0
let slope = 0
let top = 0
let inside = 0
let a = 0
let b = 0
let t = 0
let j = 0
let n = 0
let i_sum = 0
let i_direct = 0
let i_unit = 1

* Every run starts the ring from .ic at full swing and vring from an estimate, and waits settle
* before it measures. The frequency is then within about 0.1 % of its settled value, and codes that
* are compared in ppm run over identical windows, so what is left cancels. Periods are timed on a
* ring node rather than a buffered clock, whose edges are too fast to place.
* Every transient takes at most 5 ps a step. At 20 ps the ring read about 0.2 % slow against 2 ps,
* nine fine codes, and at 5 ps about 120 ppm.
* The loop's fine code is fine_code, not fine. Named like the node fine, it gave "alterparam: too
* many args" after the first transient at slow, and the coarse runs kept their first codes.

* coarse sweep
* One run for each coarse code at fine 0 and one at fine 511; vring starts where the previous codes
* say it will settle.
let settle = 1n
while c lt 32
  let fine_code = 0
  while fine_code le 511
    if c eq 0
      let start = 1 + 0.04 * fine_code / 511
    end
    if c eq 1 and fine_code eq 0
      let start = vring_low[0] + 0.02
    end
    if c gt 1 and fine_code eq 0
      let start = 2 * vring_low[c - 1] - vring_low[c - 2]
    end
    if c gt 0 and fine_code gt 0
      let start = vring_low[c] + vring_high[c - 1] - vring_low[c - 1]
    end
    let t_stop = settle + 2.1 * period_guess
    alterparam coarse = $&c
    alterparam fine = $&fine_code
    alterparam vring_start = $&start
    reset
    tran 5p $&t_stop
    let period = -1
    let vring_mean = -1
    meas tran period trig v(xdco.ring_p0) val=0.5 rise=1 td=$&settle targ v(xdco.ring_p0) val=0.5 rise=2 td=$&settle
    meas tran vring_mean avg v(xdco.vring) from=$&settle to=$&t_stop
    if period le 0 or vring_mean le 0
      let failed = failed + 1
      let period = 1
    end
    if fine_code eq 0
      let f_low[c] = 1 / period
      let vring_low[c] = vring_mean
      let period_guess = period
    else
      let f_high[c] = 1 / period
      let vring_high[c] = vring_mean
    end
    let fine_code = fine_code + 511
  end
  let c = c + 1
end

* rows from the coarse sweep
let f_min_ghz = f_low[0] / 1e9
let f_max_ghz = f_high[31] / 1e9
let coarse_monotonic = 1
let coarse_step_ratio = 0
let c = 0
while c lt 31
  let range_low = f_high[c] - f_low[c]
  let range_high = f_high[c + 1] - f_low[c + 1]
  let range = min(range_low, range_high)
  let step = max(f_low[c + 1] - f_low[c], f_high[c + 1] - f_high[c])
  if f_low[c + 1] le f_low[c] or f_high[c + 1] le f_high[c] or range le 0
    let coarse_monotonic = 0
  else
    let coarse_step_ratio = max(coarse_step_ratio, step / range)
  end
  let c = c + 1
end
if coarse_step_ratio gt 0.5
  let coarse_monotonic = 0
end

* the coarse code that holds 1 GHz, as the search picks it with the fine code at 128
let coarse_1g = 0
let c = 0
while c lt 32
  if f_low[c] + (f_high[c] - f_low[c]) * 128 / 511 le 1e9
    let coarse_1g = c
  end
  let c = c + 1
end

* fine carries at that coarse code, transient
let period_1g = 2 / (f_low[coarse_1g] + f_high[coarse_1g])
let carry_codes[1] = 1
let carry_codes[2] = 63
let carry_codes[3] = 64
let carry_codes[4] = 127
let carry_codes[5] = 128
let carry_codes[6] = 255
let carry_codes[7] = 256
let carry_codes[8] = 511
let k = 0
while k lt 9
  let code = carry_codes[k]
  let start = vring_low[coarse_1g] + (vring_high[coarse_1g] - vring_low[coarse_1g]) * code / 511
  let t_stop = 2n + 3.3 * period_1g
  alterparam coarse = $&coarse_1g
  alterparam fine = $&code
  alterparam vring_start = $&start
  reset
  tran 5p $&t_stop
  let period = -1
  meas tran period trig v(xdco.ring_p0) val=0.5 rise=1 td=2n targ v(xdco.ring_p0) val=0.5 rise=3 td=2n
  if period le 0
    let failed = failed + 1
    let period = 2
  end
  let f_carry[k] = 2 / period
  let k = k + 1
end

* the code nearest 1 GHz, between the carry codes
let fine_1g = 0
let k = 0
while k lt 8
  if f_carry[k] le 1e9 and f_carry[k + 1] gt 1e9
    let fine_1g = carry_codes[k] + (1e9 - f_carry[k]) / (f_carry[k + 1] - f_carry[k]) * (carry_codes[k + 1] - carry_codes[k])
  end
  let k = k + 1
end
if f_carry[8] le 1e9
  let fine_1g = 511
end
let fine_1g = floor(fine_1g + 0.5)

* code nearest 1 GHz, no vote: the frequency that the loaded deck compares, and vring for the current sweep
* The second run starts from the first one's vring, as the loaded deck does, so that the two decks differ only
* in their loads and not in how far their start-up has settled.
let start = vring_low[coarse_1g] + (vring_high[coarse_1g] - vring_low[coarse_1g]) * fine_1g / 511
let k = 0
while k lt 2
  let t_stop = 2n + 3.3 * period_1g
  alterparam coarse = $&coarse_1g
  alterparam fine = $&fine_1g
  alterparam vring_start = $&start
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
  let f_code = 2 / period
  let t_begin = t_end - period
  let vring_avg = -1
  meas tran vring_avg avg v(xdco.vring) from=$&t_begin to=$&t_end
  if vring_avg le 0
    let failed = failed + 1
  end
  let start = vring_avg
  let k = k + 1
end
let vring_1g = vring_avg

* fine leg currents
* vring held at its running average at the 1 GHz code. The fine legs share only vring and their
* bias, so with vring held the current at any code is the code-0 current plus the currents of its
* set bits, and the step into a code with t trailing zeros is bit t's current less the sum of the
* bits below it. The nine possible steps therefore cover all 511. We check the sum against
* direct operating points at the carry codes, with tolerances tight enough to resolve 0.01 of a
* fine unit on top of the base current.
alterparam coarse = $&coarse_1g
alterparam fine = 0
alterparam hold = 1
alterparam vhold = $&vring_1g
reset
option reltol=1e-7 abstol=1e-16
dc vpick 0 18 1
let i_pick = i(vhold)
let k = 0
while k lt 10
  let i_bit[k] = i_pick[k]
  let k = k + 1
end
let fine_current_monotonic = 1
let t = 0
while t lt 9
  let step = i_bit[t + 1] - i_bit[0]
  let j = 0
  while j lt t
    let step = step - (i_bit[j + 1] - i_bit[0])
    let j = j + 1
  end
  let i_step[t] = step
  if step le 0
    let fine_current_monotonic = 0
  end
  let t = t + 1
end
let i_unit = (i_bit[9] - i_bit[0]) / 256
let k = 0
while k lt 9
  let code = carry_codes[k]
  let i_direct = i_pick[k + 10]
  let i_sum = i_bit[0]
  let j = 0
  while j lt 9
    let i_sum = i_sum + (floor(code / 2 ^ j) - 2 * floor(code / 2 ^ (j + 1))) * (i_bit[j + 1] - i_bit[0])
    let j = j + 1
  end
  let i_carry[k] = i_direct
  let sum_error = max(sum_error, abs(i_direct - i_sum) / i_unit)
  let k = k + 1
end
if sum_error gt 0.05
  let fine_current_monotonic = 0
  echo "fine currents do not add at the carry codes, $&sum_error of a unit"
end

* largest step in ppm
* The largest current step inside each stretch between carry codes, times df/dI from the transient
* frequencies over 0 to 63, 63 to 127, 127 to 255 or 255 to 511 around it, over the lower frequency.
* The one-code carry runs span too little for a slope.
let fine_step_ppm = 0
let k = 0
while k lt 8
  let a = k - (k eq 1) - (k eq 3) - (k eq 5) - (k eq 7)
  let b = a + 1 + (a eq 0) + (a eq 2) + (a eq 4) + (a eq 6)
  let slope = (f_carry[b] - f_carry[a]) / (i_carry[b] - i_carry[a])
  let top = 0
  let t = 0
  while t lt 9
    let inside = 0
    let n = 2 ^ t - 1
    while n lt 511
      if n ge carry_codes[k] and n lt carry_codes[k + 1]
        let inside = 1
      end
      let n = n + 2 ^ (t + 1)
    end
    if inside gt 0
      let top = max(top, abs(i_step[t]))
    end
    let t = t + 1
  end
  let fine_step_ppm = max(fine_step_ppm, top * slope / f_carry[a] * 1e6)
  let k = k + 1
end

* monotonic
* Coarse: transients at every coarse code, fine 0 and 511. Fine: the current sweep at every step,
* and transients across each carry (0 to 1, 63 to 64, 127 to 128, 255 to 256) and up to 511.
let k = 0
while k lt 8
  if f_carry[k + 1] le f_carry[k]
    let fine_transient_monotonic = 0
  end
  let k = k + 1
end
let monotonic = coarse_monotonic * fine_current_monotonic * fine_transient_monotonic

let k = 0
while k lt 32
  let fl = f_low[k] / 1e9
  let fh = f_high[k] / 1e9
  echo "coarse $&k fine 0 $&fl GHz fine 511 $&fh GHz"
  let k = k + 1
end
let k = 0
while k lt 9
  let fc = f_carry[k] / 1e9
  let code = carry_codes[k]
  echo "coarse $&coarse_1g fine $&code $&fc GHz"
  let k = k + 1
end
let f_code_ghz = f_code / 1e9
echo "code nearest 1 GHz: coarse $&coarse_1g fine $&fine_1g, $&f_code_ghz GHz"
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "fine_step_ppm = $&fine_step_ppm"
echo "monotonic = $&monotonic"
echo "coarse_step_ratio = $&coarse_step_ratio"
echo "coarse_code = $&coarse_1g"
echo "fine_code = $&fine_1g"
echo "code_frequency_ghz = $&f_code_ghz"
echo "vring_v = $&vring_1g"
echo "coarse monotonic $&coarse_monotonic, fine current monotonic $&fine_current_monotonic, fine transient monotonic $&fine_transient_monotonic"
if failed gt 0
  echo "clocking: $&failed measurements failed"
  quit 1
end
.endc

.end
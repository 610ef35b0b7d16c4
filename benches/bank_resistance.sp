KAIPRA feedback banks, resistance and switch share at every code around the stage bias

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kp_feedback_bank.spice

.param vdd=1.8
* The stages sit between 0.70 V and 0.83 V over codes and corners, and sig swings about 0.15 V
* either way. Segment values are those of kp_frontend.
.param bias=0.78 shift=0 bit0=1 bit1=1 bit2=1

* supply and code bits
Vdd vdd 0 {vdd}
Vbit0 code0 0 {bit0*vdd}
Vbit1 code1 0 {bit1*vdd}
Vbit2 code2 0 {bit2*vdd}

* 10 mV across each bank, both ends moved together by the shift
Vtia_b tia_b 0 {bias+shift}
Vtia_a tia_a 0 {bias+shift+0.01}
Xtia tia_a tia_b code0 code1 code2 vdd 0 kp_feedback_bank
+ ltop=0.58 wtop=0.69 lbase=1.78 wbase=0.69 l0=52 l1=21.85 l2=13.9 wsw0=0.7 wsw1=1.7 wsw2=2.5
Vpost_b post_b 0 {bias+shift}
Vpost_a post_a 0 {bias+shift+0.01}
Xpost post_a post_b code0 code1 code2 vdd 0 kp_feedback_bank
+ ltop=0.97 wtop=1.41 lbase=7.66 wbase=0.69 l0=19.1 l1=8.15 l2=4.12 wsw0=1.9 wsw1=4.2 wsw2=7.5

.control
set num_threads=1
op
foreach k 0 1 2 3 4 5 6 7
  let bit2 = floor($k / 4)
  let bit1 = floor(($k - 4 * bit2) / 2)
  let bit0 = $k - 4 * bit2 - 2 * bit1
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam shift = -0.15
  reset
  op
  if abs(i(Vtia_a)) lt 1e-12
    echo "Error: the TIA bank carries no current"
    quit 1
  end
  if abs(i(Vpost_a)) lt 1e-12
    echo "Error: the post-amplifier bank carries no current"
    quit 1
  end
  let r_tia = -0.01 / i(Vtia_a)
  let r_post = -0.01 / i(Vpost_a)
  echo "r_tia_low_code$k = $&r_tia"
  echo "r_post_low_code$k = $&r_post"

  alterparam shift = 0
  reset
  op
  if abs(i(Vtia_a)) lt 1e-12
    echo "Error: the TIA bank carries no current"
    quit 1
  end
  if abs(i(Vpost_a)) lt 1e-12
    echo "Error: the post-amplifier bank carries no current"
    quit 1
  end
  let r_tia = -0.01 / i(Vtia_a)
  let r_post = -0.01 / i(Vpost_a)
  echo "r_tia_mid_code$k = $&r_tia"
  echo "r_post_mid_code$k = $&r_post"

  alterparam shift = 0.15
  reset
  op
  if abs(i(Vtia_a)) lt 1e-12
    echo "Error: the TIA bank carries no current"
    quit 1
  end
  if abs(i(Vpost_a)) lt 1e-12
    echo "Error: the post-amplifier bank carries no current"
    quit 1
  end
  let r_tia = -0.01 / i(Vtia_a)
  let r_post = -0.01 / i(Vpost_a)
  echo "r_tia_high_code$k = $&r_tia"
  echo "r_post_high_code$k = $&r_post"
end

* Share of each leg's drop taken by its switch, with every leg on. Each must stay under 10%.
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam shift = -0.15
reset
op
let share = 100 * (v(xtia.leg0) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg0_low = $&share"
let share = 100 * (v(xtia.leg1) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg1_low = $&share"
let share = 100 * (v(xtia.leg2) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg2_low = $&share"
let share = 100 * (v(xpost.leg0) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg0_low = $&share"
let share = 100 * (v(xpost.leg1) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg1_low = $&share"
let share = 100 * (v(xpost.leg2) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg2_low = $&share"
alterparam shift = 0
reset
op
let share = 100 * (v(xtia.leg0) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg0_mid = $&share"
let share = 100 * (v(xtia.leg1) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg1_mid = $&share"
let share = 100 * (v(xtia.leg2) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg2_mid = $&share"
let share = 100 * (v(xpost.leg0) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg0_mid = $&share"
let share = 100 * (v(xpost.leg1) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg1_mid = $&share"
let share = 100 * (v(xpost.leg2) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg2_mid = $&share"
alterparam shift = 0.15
reset
op
let share = 100 * (v(xtia.leg0) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg0_high = $&share"
let share = 100 * (v(xtia.leg1) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg1_high = $&share"
let share = 100 * (v(xtia.leg2) - v(tia_b)) / (v(xtia.node) - v(tia_b))
echo "switch_pct_tia_leg2_high = $&share"
let share = 100 * (v(xpost.leg0) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg0_high = $&share"
let share = 100 * (v(xpost.leg1) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg1_high = $&share"
let share = 100 * (v(xpost.leg2) - v(post_b)) / (v(xpost.node) - v(post_b))
echo "switch_pct_post_leg2_high = $&share"
.endc

.end

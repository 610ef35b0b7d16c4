KAIPRA feedback banks, resistance and switch share at every code around the stage bias

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kp_feedback_bank.spice

.param vdd=1.8
* The stages sit between 0.70 V and 0.85 V over codes and corners. Each bank is checked at the
* middle and at either end of that range moved by its own output swing, 0.15 V at sig and 0.08 V at
* the TIA output. Segment values are those of kp_frontend.
.param low=0.70 high=0.85 swing_tia=0.08 swing_post=0.15 side=0 bit0=1 bit1=1 bit2=1
.param bias_tia={side < 0 ? low - swing_tia : side > 0 ? high + swing_tia : 0.5 * (low + high)}
.param bias_post={side < 0 ? low - swing_post : side > 0 ? high + swing_post : 0.5 * (low + high)}

* supply and code bits
Vdd vdd 0 {vdd}
Vbit0 code0 0 {bit0*vdd}
Vbit1 code1 0 {bit1*vdd}
Vbit2 code2 0 {bit2*vdd}

* 10 mV across each bank
Vtia_b tia_b 0 {bias_tia}
Vtia_a tia_a 0 {bias_tia+0.01}
Xtia tia_a tia_b code0 code1 code2 vdd 0 kp_feedback_bank
+ ltop=0.52 wtop=0.69 lbase=1.49 wbase=0.69 l1=52.53 l2=50.37 l3=48.22 l4=46.15 l5=44.14 l6=42.14 l7=40.19
+ wsw1=1.31 wsw2=1.35 wsw3=1.39 wsw4=1.44 wsw5=1.49 wsw6=1.54 wsw7=1.6
Vpost_b post_b 0 {bias_post}
Vpost_a post_a 0 {bias_post+0.01}
Xpost post_a post_b code0 code1 code2 vdd 0 kp_feedback_bank
+ ltop=1 wtop=2.85 lbase=4.13 wbase=0.69 l1=5.49 l2=7.84 l3=10.53 l4=13.82 l5=17.6 l6=22.48 l7=28.93
+ wsw1=10.34 wsw2=8.14 wsw3=6.36 wsw4=5 wsw5=4.09 wsw6=3.31 wsw7=2.66

.control
set num_threads=1
set sides = ( low mid high )
set places = ( -1 0 1 )
op

* resistance at every code and bias
foreach k 0 1 2 3 4 5 6 7
  let bit2 = floor($k / 4)
  let bit1 = floor(($k - 4 * bit2) / 2)
  let bit0 = $k - 4 * bit2 - 2 * bit1
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  set index = 1
  foreach place $places
    alterparam side = $place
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
    echo "r_tia_$sides[$index]_code$k = $&r_tia"
    echo "r_post_$sides[$index]_code$k = $&r_post"
    let next = $index + 1
    set index = "$&next"
  end
end

* Share of each leg's drop taken by its switch, with every leg in. Each must stay under 10%.
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
set index = 1
foreach place $places
  alterparam side = $place
  reset
  op
  foreach leg 1 2 3 4 5 6 7
    let share = 100 * (v(xtia.leg$leg) - v(tia_b)) / (v(xtia.node) - v(tia_b))
    echo "switch_pct_tia_$sides[$index]_leg$leg = $&share"
    let share = 100 * (v(xpost.leg$leg) - v(post_b)) / (v(xpost.node) - v(post_b))
    echo "switch_pct_post_$sides[$index]_leg$leg = $&share"
  end
  let next = $index + 1
  set index = "$&next"
end
.endc

.end

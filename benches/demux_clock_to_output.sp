KAIPRA kp_demux4 clock-to-output from the retime clock to the logic inputs

.include ../cells/kp_demux4.spice
.include ../benches/logic_load.spice

.param vdd=1.8

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 250 MHz bench clock phases, 40 ps edges through 50 ohm as in the lane
* The even bank rises at 1 ns + k ns, the odd bank half a bit later.
Veven0 even0_source 0 pulse(0 {vdd} 1.0n 40p 40p 1.96n 4n)
Veven1 even1_source 0 pulse(0 {vdd} 2.0n 40p 40p 1.96n 4n)
Veven2 even2_source 0 pulse(0 {vdd} 3.0n 40p 40p 1.96n 4n)
Veven3 even3_source 0 pulse(0 {vdd} 4.0n 40p 40p 1.96n 4n)
Vodd0 odd0_source 0 pulse(0 {vdd} 1.5n 40p 40p 1.96n 4n)
Vodd1 odd1_source 0 pulse(0 {vdd} 2.5n 40p 40p 1.96n 4n)
Vodd2 odd2_source 0 pulse(0 {vdd} 3.5n 40p 40p 1.96n 4n)
Vodd3 odd3_source 0 pulse(0 {vdd} 4.5n 40p 40p 1.96n 4n)
Reven0 even0_source phase_even0 50
Reven1 even1_source phase_even1 50
Reven2 even2_source phase_even2 50
Reven3 even3_source phase_even3 50
Rodd0 odd0_source phase_odd0 50
Rodd1 odd1_source phase_odd1 50
Rodd2 odd2_source phase_odd2 50
Rodd3 odd3_source phase_odd3 50

* Latch outputs at 1 Gb/s, 50 ps edges through 1 kohm, about a NAND latch output.
* The even bank gets words 0000 and 1111 in turn and the odd bank 0101 and 1010, so every
* output changes on every retime edge and the two banks move in opposite directions.
Vdata_even data_even_source 0 pulse(0 {vdd} 4.475n 50p 50p 3.95n 8n)
Vdata_odd data_odd_source 0 pwl(0 {vdd} 1.975n {vdd} 2.025n 0 2.975n 0 3.025n {vdd} 3.975n {vdd} 4.025n 0
+ 5.975n 0 6.025n {vdd} 6.975n {vdd} 7.025n 0 7.975n 0 8.025n {vdd} 9.975n {vdd} 10.025n 0 10.975n 0
+ 11.025n {vdd} 11.975n {vdd} 12.025n 0 13.975n 0 14.025n {vdd} 14.975n {vdd} 15.025n 0 15.975n 0
+ 16.025n {vdd} 17.975n {vdd} 18.025n 0 18.975n 0 19.025n {vdd} 19.975n {vdd} 20.025n 0 21.975n 0
+ 22.025n {vdd} 22.975n {vdd} 23.025n 0 23.975n 0 24.025n {vdd} 25.975n {vdd} 26.025n 0 26.975n 0 27.025n {vdd})
Rdata_even data_even_source latch_even 1k
Rdata_odd data_odd_source latch_odd 1k

* Both demultiplexers retime on the even bank's phase 0, as in kp_slice
Xdemux_even latch_even phase_even0 phase_even1 phase_even2 phase_even3 phase_even0
+ data_even0 data_even1 data_even2 data_even3 vdd vss kp_demux4
Xdemux_odd latch_odd phase_odd0 phase_odd1 phase_odd2 phase_odd3 phase_even0
+ data_odd0 data_odd1 data_odd2 data_odd3 vdd vss kp_demux4

* logic inputs
Xload_even0 data_even0 vdd vss logic_load
Xload_even1 data_even1 vdd vss logic_load
Xload_even2 data_even2 vdd vss logic_load
Xload_even3 data_even3 vdd vss logic_load
Xload_odd0 data_odd0 vdd vss logic_load
Xload_odd1 data_odd1 vdd vss logic_load
Xload_odd2 data_odd2 vdd vss logic_load
Xload_odd3 data_odd3 vdd vss logic_load

.tran 5p 27n 0 5p

.csparam vdd={vdd}

.control
set num_threads=1

* threshold, taken before the run shadows the parameter with the node vdd
let half = vdd / 2
set threshold = "$&half"
run

* Four retime edges at 13, 17, 21 and 25 ns, measured from phase 0 at the demultiplexer pins.
* Every output alternates, so crossings 1 and 3 are one data edge and 2 and 4 the other.
* A missing crossing leaves the delay at -1, which stops the run.
let longest = 0
let shortest = 1
foreach output data_even0 data_even1 data_even2 data_even3 data_odd0 data_odd1 data_odd2 data_odd3
  foreach edge 1 2 3 4
    let delay = -1
    meas tran delay trig v(phase_even0) val=$threshold td=12n rise=$edge targ v($output) val=$threshold td=12n cross=$edge
    if delay < 50p or delay > 2n
      echo note: no clock-to-output on $output at retime edge $edge
      quit 1
    end
    if delay > longest
      let longest = delay
    end
    if delay < shortest
      let shortest = delay
    end
  end
end
let longest_ps = longest * 1e12
let shortest_ps = shortest * 1e12
echo clock_to_output_max_ps = $&longest_ps
echo clock_to_output_min_ps = $&shortest_ps
.endc

.end

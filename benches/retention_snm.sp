* retention_snm  hold butterflies of one cell at VDD = vret, VGND settled there or
*                lagging from either end of the access supply, and at the 1.0 V
*                floor in the worse of those states
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

* The word's hold is first solved at both ends of the access supply; the
* butterflies are then taken at vret and at 1.0 V. vref carries vret to the
* control lines. The hold points come from benches/hold_points.spice.
vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}
vref ret_ref 0 {vret}

* one word in hold, bitlines parked, cell 0 under test
.include word.spice
.include word_hold.spice

.control
let vret_level = @vref[dc]
set vret_v = "$&vret_level"
set floor_v = 1.0

* Hold points: VGND settled at either end of the access supply, and at vret.
* HOLD may rise anywhere in 1.62 to 1.98 V, and through a ramp at 0.1 V/us VGND,
* which moves at 1 mV/us or less, stays where it was. VGND settles higher at
* 1.98 V, so both ends are solved and each gives a lagging state; the floor's
* state takes its level from them. start_bits covers the three points, the ones
* that give VGND its levels. A word with VGND held at a lagging level, or settled
* at the floor, is not solved: Newton failed with VGND held for 2 of 30 samples at
* sf, -40 C and 1.09 V, and the gmin steps that followed, which drop the
* nodesets, found every latch metastable. The butterfly of the cell under test is
* taken at those levels all the same, where the forced node leaves it no second
* state.
set hold_supplies = ( 1.62 1.98 $vret_v )
.endc
.include hold_points.spice
.control
set vgnd_162_v = $vgnd_solved[1]
set vgnd_198_v = $vgnd_solved[2]
set vgnd_settled_v = $vgnd_solved[3]

* the floor's state: the worse one, VGND at the higher of the two lagging levels
* At one VDD a higher VGND leaves the latch less supply, and the level that VGND
* settles to at 1.0 V is lower than either lagging one.
if $vgnd_198_v > $vgnd_162_v
  set vgnd_worse_v = "$vgnd_198_v"
else
  set vgnd_worse_v = "$vgnd_162_v"
end

* butterflies from the shared include
* The three states at vret take 100 points a curve, the floor's 50. At sf and
* -40 C the floor's figure at 50 points is 4.7 mV under the one at 100 (160.2
* against 164.9 mV, nominal).
set state_names = ( settled lagging_162 lagging_198 floor )
set sweep_levels = ( $vret_v $vret_v $vret_v $floor_v )
set vgnd_levels = ( $vgnd_settled_v $vgnd_162_v $vgnd_198_v $vgnd_worse_v )
set state_points = ( 100 100 100 50 )
* gmin 3.2e-17 and 1e-17: cold, the floor's state still moved by 2 mV from 1e-16
* to 1e-17 (ss, -40 C), and at 1e-18 ngspice accepted single points off the curve
* after a failed gmin step (doc/failures, "Cold SNM at low supply moved by gmin").
set gmin_levels = ( 16.5 17 )
.endc
.include butterfly.spice
.control
let vgnd_162_mv = $vgnd_162_v*1000
echo "vgnd_162_mv = $&vgnd_162_mv"
let vgnd_198_mv = $vgnd_198_v*1000
echo "vgnd_198_mv = $&vgnd_198_mv"
let vgnd_settled_mv = $vgnd_settled_v*1000
echo "vgnd_settled_mv = $&vgnd_settled_mv"
echo "start_bits = $start_bits"
.endc

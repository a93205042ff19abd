* snm  hold butterfly of one cell at its word's settled VGND
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}

* one word in hold, bitlines parked, cell 0 under test
.include word.spice
.include word_hold.spice

.control
* settled VGND
* The hold point comes from benches/hold_points.spice at the corner's VDD: a
* transient whose first point holds each latch's high node at the supply, read
* at its end. start_bits counts the latches that hold their pattern there (the
* row hold_snm_start_bits); the DC hold point is not unique.
let vdd_level = @vvdd[dc]
set vdd_v = "$&vdd_level"
set hold_supplies = ( $vdd_v )
.endc
.include hold_points.spice
.control
set vgnd_v = $vgnd_solved[1]
let vgnd_mv = $vgnd_v*1000
echo "vgnd_mv = $&vgnd_mv"
echo "start_bits = $start_bits"

* butterfly from the shared include
set state_names = ( settled )
set sweep_levels = ( $vdd_v )
set vgnd_levels = ( $vgnd_v )
set gmin_levels = ( 16 17 )
.endc
.include butterfly.spice
.control
* VGND at the default gmin
* ngspice's 1e-12 per junction exceeds the real cold leakage of a word.
alter vvdd dc = $vdd_v
alter vbl dc = $vdd_v
option gmin=1e-12
tran 1n 20n
let vgnd_gmin12_mv = v(vgnd)[length(time) - 1]*1000
echo "vgnd_gmin12_mv = $&vgnd_gmin12_mv"
.endc

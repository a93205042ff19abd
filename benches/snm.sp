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

.control
* settled VGND
op
let vgnd_hold = v(vgnd)
let vgnd_mv = vgnd_hold*1000
echo "vgnd_mv = $&vgnd_mv"

* start state
* The DC hold point is not unique. The row hold_snm_start_bits asks every latch of the
* word to hold its pattern (even cells Q high) with over half of VDD less VGND across it.
* ngspice reads $&cell.q as one variable, so the separators come from variables.
set node_q = .q
set node_qb = .qb
let start_bits = 0
let cell = 0
while cell < 16
  let sign = 1 - 2*(cell - 2*floor(cell/2))
  let held = (v(x$&cell$node_q) - v(x$&cell$node_qb))*sign
  let start_bits = start_bits + (held gt 0.5*(v(vdd) - v(vgnd)))
  let cell = cell + 1
end
echo "start_bits = $&start_bits"
* shell variables outlive the op plot, which the sweeps replace
set vgnd_v = "$&vgnd_hold"
let vdd_level = v(vdd)
set vdd_v = "$&vdd_level"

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
op
let vgnd_gmin12_mv = v(vgnd)*1000
echo "vgnd_gmin12_mv = $&vgnd_gmin12_mv"
.endc

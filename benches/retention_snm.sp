* retention_snm  hold butterflies of one cell at VDD = vret and at the 1.0 V floor,
*                VGND settled there or lagging from the access supply
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

* The word's hold is first solved at both ends of the access supply; the
* butterflies are then taken at vret and at 1.0 V. vref carries vret to the
* control lines.
vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}
vref ret_ref 0 {vret}

* one word in hold, bitlines parked, cell 0 under test
.include word.spice

.control
let vret_level = @vref[dc]
set vret_v = "$&vret_level"
set floor_v = 1.0
set node_q = .q
set node_qb = .qb

* lagging states: VGND settled at either end of the access supply
* HOLD may rise anywhere in 1.62 to 1.98 V, and through a ramp at 0.1 V/us
* VGND, which moves at 1 mV/us or less, stays where it was. VGND settles higher
* at 1.98 V, so both ends are solved and each gives a state. Shell variables
* outlive the op plots that the next analyses replace.
alter vvdd dc = 1.62
alter vbl dc = 1.62
op
let vgnd_162 = v(vgnd)
let vgnd_162_mv = vgnd_162*1000
set vgnd_162_v = "$&vgnd_162"
set vgnd_162_mv = "$&vgnd_162_mv"
alter vvdd dc = 1.98
alter vbl dc = 1.98
op
let vgnd_198 = v(vgnd)
let vgnd_198_mv = vgnd_198*1000
set vgnd_198_v = "$&vgnd_198"
set vgnd_198_mv = "$&vgnd_198_mv"

* settled states: the hold solved at vret and at the floor
* start bits: latches of the word holding their pattern (even cells Q high, over
* half of VDD less VGND across each), fewest over the states at each supply
set start_bits = 16
set floor_start_bits = 16
foreach supply $vret_v $floor_v
  alter vvdd dc = $supply
  alter vbl dc = $supply
  alter rfix = 1e18
  op
  let settled = v(vgnd)
  set settled_v = "$&settled"
  set fewest = 16
  foreach level $settled_v $vgnd_162_v $vgnd_198_v
    alter vfix dc = $level
    alter rfix = 1m
    op
    let held_bits = 0
    let cell = 0
    while cell < 16
      let sign = 1 - 2*(cell - 2*floor(cell/2))
      let held = (v(x$&cell$node_q) - v(x$&cell$node_qb))*sign
      let held_bits = held_bits + (held gt 0.5*(v(vdd) - v(vgnd)))
      let cell = cell + 1
    end
    if held_bits < $fewest
      set fewest = "$&held_bits"
    end
  end
  if $supply = $vret_v
    set vgnd_settled_v = "$settled_v"
    set start_bits = "$fewest"
  else
    set vgnd_floor_v = "$settled_v"
    set floor_start_bits = "$fewest"
  end
end
alter rfix = 1e18

* butterflies from the shared include
set state_names = ( settled lagging_162 lagging_198 floor_settled floor_lagging_162 floor_lagging_198 )
set sweep_levels = ( $vret_v $vret_v $vret_v $floor_v $floor_v $floor_v )
set vgnd_levels = ( $vgnd_settled_v $vgnd_162_v $vgnd_198_v $vgnd_floor_v $vgnd_162_v $vgnd_198_v )
set gmin_levels = ( 16 17 )
.endc
.include butterfly.spice
.control
echo "vgnd_162_mv = $vgnd_162_mv"
echo "vgnd_198_mv = $vgnd_198_mv"
let vgnd_settled_mv = $vgnd_settled_v*1000
echo "vgnd_settled_mv = $&vgnd_settled_mv"
let vgnd_floor_mv = $vgnd_floor_v*1000
echo "vgnd_floor_mv = $&vgnd_floor_mv"
echo "start_bits = $start_bits"
echo "floor_start_bits = $floor_start_bits"
.endc

* retention_drv  hold butterfly of one cell at VDD = vret in the worse hold state,
*                for the data-retention voltage (make retention-voltage)
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

* The word's hold is solved at both ends of the access supply, and the butterfly
* is taken at vret with VGND held at the higher of the two levels. At one VDD a
* higher VGND leaves the latch less supply, and in the retention_snm bench that
* state (lagging from 1.98 V) was the lowest of its three at every corner and
* both temperature ends; this bench sweeps it alone, at a third of the cost.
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
set node_q = .q
set node_qb = .qb

* VGND settled at either end of the access supply, each solved with vdd set to
* its supply and the circuit built again, by a 20 ns transient from the word's
* hold cards (as in the retention_snm bench); shell variables outlive the plots. start_bits is the
* fewest latches of the word holding their pattern at those two points, which
* give VGND its level (the word is not solved again at vret with VGND held: see
* the retention_snm bench).
set start_bits = 16
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  tran 1n 20n
  let last = length(time) - 1
  let level = v(vgnd)[last]
  if $supply = 1.62
    set vgnd_162_v = "$&level"
  else
    set vgnd_198_v = "$&level"
  end
  let held_bits = 0
  let cell = 0
  while cell < 16
    let sign = 1 - 2*(cell - 2*floor(cell/2))
    let held = (v(x$&cell$node_q)[last] - v(x$&cell$node_qb)[last])*sign
    let held_bits = held_bits + (held gt 0.5*(v(vdd)[last] - v(vgnd)[last]))
    let cell = cell + 1
  end
  if held_bits < $start_bits
    set start_bits = "$&held_bits"
  end
end
if $vgnd_198_v > $vgnd_162_v
  set vgnd_v = "$vgnd_198_v"
else
  set vgnd_v = "$vgnd_162_v"
end
let vgnd_lagging_mv = $vgnd_v*1000
echo "vgnd_lagging_mv = $&vgnd_lagging_mv"

echo "start_bits = $start_bits"
alterparam vdd = $vret_v
reset

* butterfly from the shared include; gmin 3.2e-17, 1e-17 and 3.2e-18, the last
* read only where the first two differ by 2 mV or more (at 0.8 V and -40 C at ss
* the figure moved 19 mV from 1e-16 to 1e-17)
set state_names = ( lagging )
set sweep_levels = ( $vret_v )
set vgnd_levels = ( $vgnd_v )
set gmin_levels = ( 16.5 17 17.5 )
* 50 points a sweep, where the figure is judged in steps of 50 mV of VDD; they
* give figures up to 5 mV under those of 100 points
set sweep_points = 50
.endc
.include butterfly.spice

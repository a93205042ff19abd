* ----------------------------------------------------------------------------
* hold_points.spice  The SNM word's hold solved at each of a list of supplies
* ----------------------------------------------------------------------------
* Included by a deck with benches/word.spice and benches/word_hold.spice, after a
* control block that sets hold_supplies, a list of VDD levels, and before any
* alter of vvdd. For each, vdd is set to that supply and the circuit built again
* (alterparam, reset), so that the word's cards follow it; the reset keeps the
* run's mismatch draw. A supply that the deck was last read at is solved without
* the reset, which reads the whole deck again (0.2 s of CPU). A 20 ns
* transient, whose first point holds each latch's high node at the supply, gives
* the hold point at its end: from the nodesets alone the operating point at 1.98 V
* fell, in some samples, into a state with half the latches metastable and VGND
* near 0.7 V. The block leaves, as shell variables, which outlive the plots:
*   vgnd_solved  VGND at each supply, in the order of hold_supplies
*   start_bits   the fewest latches of the word that hold their pattern (even
*                cells Q high, over half of VDD less VGND across each) over them
.control
set node_q = .q
set node_qb = .qb
set start_bits = 16
set vgnd_solved = ( )
foreach supply $hold_supplies
  let supply_moved = abs(@vvdd[dc] - $supply) gt 1e-9
  if supply_moved
    alterparam vdd = $supply
    reset
  end
  tran 1n 20n
  let last = length(time) - 1
  let level = v(vgnd)[last]
  set level_v = "$&level"
  set vgnd_solved = ( $vgnd_solved $level_v )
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
.endc

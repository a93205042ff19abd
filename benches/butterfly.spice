* ----------------------------------------------------------------------------
* butterfly.spice  DC butterflies of cell 0 of an SNM word, one pair of curves
*                  for each hold state and gmin level
* ----------------------------------------------------------------------------
* Included once, after the deck's control block that solves its hold states.
* That block leaves these shell variables, which outlive the plots that each
* analysis replaces:
*   sweep_levels  the supply of each state's butterfly (VDD, parked bitlines)
*   vgnd_levels   the VGND level of each state
*   state_names   the states' names, in the same order
*   gmin_levels   gmin as the decades below 1, highest gmin first, e.g. ( 16 17 )
*                 for 1e-16 and 1e-17, or ( 16.5 17 ) for 3.2e-17 and 1e-17
*   sweep_points  optional, the points of each sweep, 100 if not set
*   state_points  optional, the points of each state's sweeps, in place of it
* For each state VDD and the bitlines go to its supply and VGND is held at its
* level. At each gmin level Q is swept with QB read, then QB with Q read, into
* vtc_q_STATE_gN.dat and vtc_qb_STATE_gN.dat. The SNM script takes each state's
* figure at the first gmin step that moves it by less than 2 mV.
*
* Why DC: cold, the hvt pull-up that holds a node high carries femtoamperes, so
* a latch does not follow a transient sweep of a millisecond (the project's tool
* notes, "Hold states"). 100 points a sweep: against 400 they moved no figure
* by more than 1 mV at sf, -40 C and 0.9 V; 50 points, up to 5 mV. Bypass
* leaves out the fifteen other cells of the word, which do not move while VGND
* is held, from most Newton iterations.

* sweep fixtures
* Each force source hangs on 1e18 ohm, open until its sweep. The VGND fixture
* holds the state's level during the sweeps, where the forced cell would pull
* it around.
rforce_q  x0.q  force_q  1e18
vforce_q  force_q  0 0
rforce_qb x0.qb force_qb 1e18
vforce_qb force_qb 0 0
rfix      vgnd  vgnd_set 1e18
vfix      vgnd_set 0 0
.options bypass=1

.control
* sweeps from the point before
* The sign-off starts ngspice in HSPICE compatibility (ngbehavior=hsa), in which
* dc solves every point as a new operating point from the junction guesses. That
* took 30 to 70 Newton iterations a point of this word, against 3 to 4 when
* Newton starts from the point before. ngspice reads the mode again only when it
* reads a file, so the mode is cleared for the sweeps by sourcing an empty file
* and restored after them, ahead of any reset. The forced node leaves each curve
* one solution, so the start picks no branch.
if $?ngbehavior
  set behavior_kept = "$ngbehavior"
end
unset ngbehavior
source /dev/null

set points_v = 100
if $?sweep_points
  set points_v = $sweep_points
end
set slot = 1
foreach name $state_names
  set top_v = $sweep_levels[$slot]
  set vgnd_state_v = $vgnd_levels[$slot]
  if $?state_points
    set points_v = $state_points[$slot]
  end

  alter vvdd dc = $top_v
  alter vbl dc = $top_v
  alter vfix dc = $vgnd_state_v
  alter rfix = 1m
  * Q is swept with QB read, then QB with Q read, at each gmin level. An
  * inverter's curve never rises; where a point does by more than 10 mV, Newton
  * failed there and the gmin steps that followed landed off the curve (doc/
  * failures, "SNM butterfly point off the curve"). The point belongs to the bias,
  * so the state's sweeps are then all taken again, at every gmin level, on a grid
  * of one step more, which misses it; the levels stay comparable on one grid. A
  * curve still off after that goes to the SNM script, which refuses it.
  set grid_steps = $points_v
  set state_done = 0
  foreach attempt 1 2
    if $state_done = 0
      let sweep_step = $top_v/$grid_steps
      set sweep_step_v = "$&sweep_step"
      set off_curve = 0
      foreach level $gmin_levels
        let gmin_value = 10^(-$level)
        set gmin_v = "$&gmin_value"
        option gmin=$gmin_v
        * the weakest current that holds a node high, beside what gmin adds
        op
        let i_pullup_fa = @m.x0.xmpu1.msky130_fd_pr__pfet_01v8_hvt[id]*1e15
        let gmin_vdd_fa = $gmin_v*$top_v*1e15
        echo "$name gmin $gmin_v: i_pullup_fa = $&i_pullup_fa, gmin_vdd_fa = $&gmin_vdd_fa"
        alter rforce_q = 1m
        dc vforce_q 0 $top_v $sweep_step_v
        wrdata vtc_q_{$name}_g{$level}.dat v(x0.qb)
        let last_point = length(v(x0.qb)) - 1
        let rise = vecmax(v(x0.qb)[1,last_point] - v(x0.qb)[0,last_point - 1])
        if rise > 0.01
          let rise_mv = rise*1000
          echo "$name gmin $gmin_v: the Q sweep rose by $&rise_mv mV at one point, on $grid_steps steps"
          set off_curve = 1
        end
        alter rforce_q = 1e18
        alter rforce_qb = 1m
        dc vforce_qb 0 $top_v $sweep_step_v
        wrdata vtc_qb_{$name}_g{$level}.dat v(x0.q)
        let last_point = length(v(x0.q)) - 1
        let rise = vecmax(v(x0.q)[1,last_point] - v(x0.q)[0,last_point - 1])
        if rise > 0.01
          let rise_mv = rise*1000
          echo "$name gmin $gmin_v: the QB sweep rose by $&rise_mv mV at one point, on $grid_steps steps"
          set off_curve = 1
        end
        alter rforce_qb = 1e18
      end
      if $off_curve = 0
        set state_done = 1
      else
        let more_steps = $points_v + 1
        set grid_steps = "$&more_steps"
        if $attempt = 1
          echo "$name: every sweep of the state taken again on $grid_steps steps"
        end
      end
    end
  end
  alter rfix = 1e18
  let next_slot = $slot + 1
  set slot = "$&next_slot"
end
option gmin=1e-15

* compatibility back
if $?behavior_kept
  set ngbehavior = "$behavior_kept"
  source /dev/null
end
.endc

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

* VGND settled at either end of the access supply, from the shared hold points;
* start_bits covers the two, which give VGND its level (the word is not solved
* again at vret with VGND held: see the retention_snm bench).
set hold_supplies = ( 1.62 1.98 )
.endc
.include hold_points.spice
.control
if $vgnd_solved[2] > $vgnd_solved[1]
  set vgnd_v = $vgnd_solved[2]
else
  set vgnd_v = $vgnd_solved[1]
end
let vgnd_lagging_mv = $vgnd_v*1000
echo "vgnd_lagging_mv = $&vgnd_lagging_mv"
echo "start_bits = $start_bits"
* the butterfly's supply, with the word's cards at it
alterparam vdd = $vret_v
reset

* butterfly from the shared include; gmin 3.2e-17, 1e-17, 3.2e-18 and 1e-18,
* each after the first read only where the two above it differ by 2 mV or more
* (at 0.8 V and -40 C at ss the figure moved 19 mV from 1e-16 to 1e-17; at 0.94 V
* and -40 C, one sample of 30 at ss, and at 0.84 V one at fs, still moved 2.3 mV
* from 1e-17 to 3.2e-18, which left those steps without a figure)
set state_names = ( lagging )
set sweep_levels = ( $vret_v )
set vgnd_levels = ( $vgnd_v )
set gmin_levels = ( 16.5 17 17.5 18 )
* 50 points a sweep, where the figure is judged in steps of 50 mV of VDD; they
* give figures up to 5 mV under those of 100 points
set sweep_points = 50
.endc
.include butterfly.spice

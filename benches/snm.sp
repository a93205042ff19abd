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

* sweep fixtures
* Each force source hangs on 1e18 ohm, open until its sweep. The VGND fixture holds
* the settled level during the sweeps, where the forced cell would pull it around.
* A slow transient ramp sweeps each node, since a DC sweep here needed some forty
* Newton iterations a point against three a time step.
rforce_q  x0.q  force_q  1e18
vforce_q  force_q  0 pwl(0 0 1m {vdd})
rforce_qb x0.qb force_qb 1e18
vforce_qb force_qb 0 pwl(0 0 1m {vdd})
rfix      vgnd  vgnd_set 1e18
vfix      vgnd_set 0 0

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
* A shell variable outlives the op plot, which the sweeps replace.
set vgnd_v = "$&vgnd_hold"

* butterfly
* Gear integration, because trapezoidal steps ring by a few mV at the foot of the
* steep cold transfer curve, and the SNM script refuses a curve that travels back.
option method=gear
alter vfix dc = $vgnd_v
alter rfix = 1m
alter rforce_q = 1m
tran 2.5u 1m
let forced = v(force_q)
setscale forced
wrdata vtc_q.dat v(x0.qb)
alter rforce_q = 1e18
alter rforce_qb = 1m
tran 2.5u 1m
let forced = v(force_qb)
setscale forced
wrdata vtc_qb.dat v(x0.q)

* VGND at the default gmin
* ngspice's 1e-12 per junction exceeds the real cold leakage of a word.
alter rforce_qb = 1e18
alter rfix = 1e18
option gmin=1e-12
op
let vgnd_gmin12_mv = v(vgnd)*1000
echo "vgnd_gmin12_mv = $&vgnd_gmin12_mv"
.endc

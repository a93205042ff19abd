* retention_snm  hold butterfly of one cell at VDD = vret, settled and lagging VGND
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

* The word's hold is first solved at the access supply vdd; the butterflies are
* then taken at vret. vref carries vret to the control lines.
vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}
vref ret_ref 0 {vret}

* one word in hold, bitlines parked, cell 0 under test
.include word.spice

* sweep fixtures, as in the snm bench, each sweep from 0 to vret
rforce_q  x0.q  force_q  1e18
vforce_q  force_q  0 pwl(0 0 1m {vret})
rforce_qb x0.qb force_qb 1e18
vforce_qb force_qb 0 pwl(0 0 1m {vret})
rfix      vgnd  vgnd_set 1e18
vfix      vgnd_set 0 0

.control
let vret_level = @vref[dc]
set vret_v = "$&vret_level"
set node_q = .q
set node_qb = .qb

* state 2 first: VGND settled at the access supply
* In the mode HOLD rises at the access supply, and through a ramp at 0.1 V/us
* VGND, which moves at 1 mV/us or less, stays where it was.
op
let vgnd_access = v(vgnd)
let vgnd_access_mv = vgnd_access*1000
set vgnd_access_v = "$&vgnd_access"
* shell variables outlive the op plots that the next analyses replace
set vgnd_access_mv = "$&vgnd_access_mv"

* state 1: the hold settled at vret
alter vvdd dc = $vret_v
alter vbl dc = $vret_v
op
let vgnd_settled = v(vgnd)
let vgnd_settled_mv = vgnd_settled*1000
set vgnd_settled_v = "$&vgnd_settled"
set vgnd_settled_mv = "$&vgnd_settled_mv"
let start_settled = 0
let cell = 0
while cell < 16
  let sign = 1 - 2*(cell - 2*floor(cell/2))
  let held = (v(x$&cell$node_q) - v(x$&cell$node_qb))*sign
  let start_settled = start_settled + (held gt 0.5*(v(vdd) - v(vgnd)))
  let cell = cell + 1
end
set start_settled = "$&start_settled"

* the lagging state at vret: VGND held at its access-supply level
alter vfix dc = $vgnd_access_v
alter rfix = 1m
op
let start_lagging = 0
let cell = 0
while cell < 16
  let sign = 1 - 2*(cell - 2*floor(cell/2))
  let held = (v(x$&cell$node_q) - v(x$&cell$node_qb))*sign
  let start_lagging = start_lagging + (held gt 0.5*(v(vdd) - v(vgnd)))
  let cell = cell + 1
end
set start_lagging = "$&start_lagging"

* butterflies
* Gear integration, as in the snm bench. Each state sweeps Q and then QB.
option method=gear
alter vfix dc = $vgnd_settled_v
alter rforce_q = 1m
tran 2.5u 1m
let forced = v(force_q)
setscale forced
wrdata vtc_q_settled.dat v(x0.qb)
alter rforce_q = 1e18
alter rforce_qb = 1m
tran 2.5u 1m
let forced = v(force_qb)
setscale forced
wrdata vtc_qb_settled.dat v(x0.q)
alter rforce_qb = 1e18

alter vfix dc = $vgnd_access_v
alter rforce_q = 1m
tran 2.5u 1m
let forced = v(force_q)
setscale forced
wrdata vtc_q_lagging.dat v(x0.qb)
alter rforce_q = 1e18
alter rforce_qb = 1m
tran 2.5u 1m
let forced = v(force_qb)
setscale forced
wrdata vtc_qb_lagging.dat v(x0.q)

echo "vgnd_access_mv = $vgnd_access_mv"
echo "vgnd_settled_mv = $vgnd_settled_mv"
echo "start_settled = $start_settled"
echo "start_lagging = $start_lagging"
* start_bits: latches of the word holding their pattern in both states
if $start_settled < $start_lagging
  echo "start_bits = $start_settled"
else
  echo "start_bits = $start_lagging"
end
.endc

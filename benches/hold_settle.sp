* hold_settle  VGND of one word from the hold entry to within 10 mV of its hold level
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

* The self-test's hold must outlast this settling with a factor of two in hand,
* so its row runs where VGND is slowest at the production test temperature.
vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}

* one word, footer off from the start
.include word.spice
.include word_nodeset.spice

.control
* hold level
* Counted only where every latch holds its pattern at the DC point, which is
* not unique (even cells Q high, over half of VDD less VGND across each).
set node_q = .q
set node_qb = .qb
op
let vgnd_dc_mv = v(vgnd)*1000
let level = v(vgnd) - 0.01
set target = "$&level"
let start_bits = 0
let cell = 0
while cell < 16
  let sign = 1 - 2*(cell - 2*floor(cell/2))
  let held = (v(x$&cell$node_q) - v(x$&cell$node_qb))*sign
  let start_bits = start_bits + (held gt 0.5*(v(vdd) - v(vgnd)))
  let cell = cell + 1
end
echo "start_bits = $&start_bits"
echo "vgnd_dc_mv = $&vgnd_dc_mv"

* rise from VSS
* The run starts as the footer opens, with VGND at VSS and each latch written.
* 40 ms is four times the settling expected at ss and 27 C; the step is a
* thousandth of it, and VGND moves by well under a millivolt a step near its end.
save v(vdd) v(vgnd) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb)
tran 40u 40m uic
meas tran t_settle when v(vgnd)=$target rise=1
let settle_ms = t_settle*1000
echo "settle_ms = $&settle_ms"
meas tran vgnd_end find v(vgnd) at=40m
let vgnd_end_mv = vgnd_end*1000
echo "vgnd_end_mv = $&vgnd_end_mv"
.endc
.ic v(vgnd)=0
.ic v(x0.q)={vdd}  v(x0.qb)=0  v(x1.q)=0  v(x1.qb)={vdd}
.ic v(x2.q)={vdd}  v(x2.qb)=0  v(x3.q)=0  v(x3.qb)={vdd}
.ic v(x4.q)={vdd}  v(x4.qb)=0  v(x5.q)=0  v(x5.qb)={vdd}
.ic v(x6.q)={vdd}  v(x6.qb)=0  v(x7.q)=0  v(x7.qb)={vdd}
.ic v(x8.q)={vdd}  v(x8.qb)=0  v(x9.q)=0  v(x9.qb)={vdd}
.ic v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)=0 v(x11.qb)={vdd}
.ic v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)=0 v(x13.qb)={vdd}
.ic v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)=0 v(x15.qb)={vdd}

* settle  VGND rise of one word after hold entry
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}

* one word, footer off from the start
.include word.spice
.include word_nodeset.spice

.control
* settled level
* Printed only where every latch holds its pattern at the DC point, which is
* not unique (even cells Q high, over half of VDD less VGND across each).
set node_q = .q
set node_qb = .qb
op
let vgnd_dc = v(vgnd)*1000
let level = v(vgnd)*0.9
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
if start_bits = 16
  echo "vgnd_dc_mv = $&vgnd_dc"
end

* rise from VSS
* The run starts as the footer opens, with VGND at VSS and each latch written.
* A fine window sees the hot rise, a long one the cold.
save v(vdd) v(vgnd) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb)
+ v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb)
+ v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb)
+ v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)
tran 0.1u 300u uic
meas tran t_fast when v(vgnd)=$target rise=1
tran 20u 100m uic
meas tran t_slow when v(vgnd)=$target rise=1
meas tran vgnd_end find v(vgnd) at=100m
let vgnd_end_mv = vgnd_end*1000
echo "vgnd_end_mv = $&vgnd_end_mv"

* retained at the end of the rise
let last = length(time) - 1
let end_bits = 0
let cell = 0
while cell < 16
  let sign = 1 - 2*(cell - 2*floor(cell/2))
  let held = (v(x$&cell$node_q)[last] - v(x$&cell$node_qb)[last])*sign
  let end_bits = end_bits + (held gt 0.5*(v(vdd)[last] - v(vgnd)[last]))
  let cell = cell + 1
end
echo "end_bits = $&end_bits"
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

* model_tail  one word in hold: VGND settling and hold current
.option gmin=1e-15

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}

* one word
* Footer off from the start, wordlines low, BL, BLB and RBL parked at VDD, and
* VGND with the extracted wire capacitance of word 15.
x0   wl wl bl bl bl vgnd vdd vss hb_bitcell
x1   wl wl bl bl bl vgnd vdd vss hb_bitcell
x2   wl wl bl bl bl vgnd vdd vss hb_bitcell
x3   wl wl bl bl bl vgnd vdd vss hb_bitcell
x4   wl wl bl bl bl vgnd vdd vss hb_bitcell
x5   wl wl bl bl bl vgnd vdd vss hb_bitcell
x6   wl wl bl bl bl vgnd vdd vss hb_bitcell
x7   wl wl bl bl bl vgnd vdd vss hb_bitcell
x8   wl wl bl bl bl vgnd vdd vss hb_bitcell
x9   wl wl bl bl bl vgnd vdd vss hb_bitcell
x10  wl wl bl bl bl vgnd vdd vss hb_bitcell
x11  wl wl bl bl bl vgnd vdd vss hb_bitcell
x12  wl wl bl bl bl vgnd vdd vss hb_bitcell
x13  wl wl bl bl bl vgnd vdd vss hb_bitcell
x14  wl wl bl bl bl vgnd vdd vss hb_bitcell
x15  wl wl bl bl bl vgnd vdd vss hb_bitcell
xtail vgnd act vss hb_tail
cvgnd vgnd vss {c_vgnd15}

* checkerboard, cell 0 storing 1
.nodeset v(x0.q)={vdd} v(x0.qb)=0.2 v(x1.q)=0.2 v(x1.qb)={vdd}
.nodeset v(x2.q)={vdd} v(x2.qb)=0.2 v(x3.q)=0.2 v(x3.qb)={vdd}
.nodeset v(x4.q)={vdd} v(x4.qb)=0.2 v(x5.q)=0.2 v(x5.qb)={vdd}
.nodeset v(x6.q)={vdd} v(x6.qb)=0.2 v(x7.q)=0.2 v(x7.qb)={vdd}
.nodeset v(x8.q)={vdd} v(x8.qb)=0.2 v(x9.q)=0.2 v(x9.qb)={vdd}
.nodeset v(x10.q)={vdd} v(x10.qb)=0.2 v(x11.q)=0.2 v(x11.qb)={vdd}
.nodeset v(x12.q)={vdd} v(x12.qb)=0.2 v(x13.q)=0.2 v(x13.qb)={vdd}
.nodeset v(x14.q)={vdd} v(x14.qb)=0.2 v(x15.q)=0.2 v(x15.qb)={vdd}
.ic v(vgnd)=0
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd}
.ic v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)=0 v(x3.qb)={vdd}
.ic v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)=0 v(x5.qb)={vdd}
.ic v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)=0 v(x7.qb)={vdd}
.ic v(x8.q)={vdd} v(x8.qb)=0 v(x9.q)=0 v(x9.qb)={vdd}
.ic v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)=0 v(x11.qb)={vdd}
.ic v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)=0 v(x13.qb)={vdd}
.ic v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)=0 v(x15.qb)={vdd}

.control
set node_q = .q
set node_qb = .qb

* settled level
* Taken only where every latch holds its pattern at the DC point, which is not
* unique. A latch counts when it holds over half of VDD less VGND.
op
let vgnd_dc = v(vgnd)
let level = 0.9*vgnd_dc
set target = "$&level"
let start_bits = 0
let cell = 0
while cell < 16
  let sign = 1 - 2*(cell - 2*floor(cell/2))
  let held = (v(x$&cell$node_q) - v(x$&cell$node_qb))*sign
  let start_bits = start_bits + (held gt 0.5*(v(vdd) - v(vgnd)))
  let cell = cell + 1
end
let vgnd_dc_mv = vgnd_dc*1000
echo "start_bits = $&start_bits"
echo "vgnd_dc_mv = $&vgnd_dc_mv"

* rise from VSS
* The run starts as the footer opens, with VGND at VSS and every latch written,
* and ends with VGND settled, where the word's current is taken.
save v(vdd) v(vgnd) i(vvdd) i(vbl) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb)
+ v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb)
+ v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb)
+ v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)
tran 20u 100m uic
wrdata vgnd_settle.dat v(vgnd)
meas tran t_settle when v(vgnd)=$target rise=1
meas tran vgnd_end find v(vgnd) at=100m
meas tran i_vdd find i(vvdd) at=100m
meas tran i_bl find i(vbl) at=100m

* retained at the end
let last = length(time) - 1
let end_bits = 0
let cell = 0
while cell < 16
  let sign = 1 - 2*(cell - 2*floor(cell/2))
  let held = (v(x$&cell$node_q)[last] - v(x$&cell$node_qb)[last])*sign
  let end_bits = end_bits + (held gt 0.5*(v(vdd)[last] - v(vgnd)[last]))
  let cell = cell + 1
end

* the array's current is sixteen words'
let t_settle_us = t_settle/1u
let vgnd_end_mv = vgnd_end*1000
let i_word_na = -(i_vdd + i_bl)/1n
let i_hold_na = 16*i_word_na
echo "end_bits = $&end_bits"
echo "vgnd_end_mv = $&vgnd_end_mv"
echo "t_settle_us = $&t_settle_us"
echo "i_word_na = $&i_word_na"
echo "i_hold_na = $&i_hold_na"
.endc

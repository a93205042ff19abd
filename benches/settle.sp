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

.control
* settled level
op
let vgnd_dc_mv = v(vgnd)*1000
echo "vgnd_dc_mv = $&vgnd_dc_mv"
let level = v(vgnd)*0.9
set target = "$&level"

* rise from VSS
* The run starts as the footer opens, with VGND at VSS and each latch written.
* A fine window sees the hot rise, a long one the cold.
save v(vgnd)
tran 0.1u 300u uic
meas tran t_fast when v(vgnd)=$target rise=1
tran 20u 100m uic
meas tran t_slow when v(vgnd)=$target rise=1
meas tran vgnd_end find v(vgnd) at=100m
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

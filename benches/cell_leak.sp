* cell_leak  one bit cell in hold, current by path
.include ../build/xschem/hb_bitcell.spice

.param vgnd_hold=0

* bias
vdd  vdd 0 {vdd}
vss  vss 0 0
vgnd vgnd 0 {vgnd_hold}
vwwl wwl 0 0
vrwl rwl 0 0
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}

xcell wwl rwl bl blb rbl vgnd vdd vss hb_bitcell

.nodeset v(xcell.q)={vdd} v(xcell.qb)={vgnd_hold}
.op

.control
op
let i_vdd = -i(vdd)
let i_rbl = -i(vrbl)
let i_bl  = -i(vbl) - i(vblb)
let i_vgnd = i(vgnd)
print i_vdd i_rbl i_bl i_vgnd v(xcell.q) v(xcell.qb)
alterparam vgnd_hold=0.3
reset
op
let i_vdd_raised = -i(vdd)
print i_vdd_raised v(xcell.q) v(xcell.qb)
.endc

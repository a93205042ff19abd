* ----------------------------------------------------------------------------
* word.spice  One word in hold with its tail, cell 0 storing 1
* ----------------------------------------------------------------------------
* The deck supplies vdd, vss, act (low in hold), wl (low) and bl (parked at VDD).

* cells and tail
x0  wl wl bl bl bl vgnd vdd vss hb_bitcell
x1  wl wl bl bl bl vgnd vdd vss hb_bitcell
x2  wl wl bl bl bl vgnd vdd vss hb_bitcell
x3  wl wl bl bl bl vgnd vdd vss hb_bitcell
x4  wl wl bl bl bl vgnd vdd vss hb_bitcell
x5  wl wl bl bl bl vgnd vdd vss hb_bitcell
x6  wl wl bl bl bl vgnd vdd vss hb_bitcell
x7  wl wl bl bl bl vgnd vdd vss hb_bitcell
x8  wl wl bl bl bl vgnd vdd vss hb_bitcell
x9  wl wl bl bl bl vgnd vdd vss hb_bitcell
x10 wl wl bl bl bl vgnd vdd vss hb_bitcell
x11 wl wl bl bl bl vgnd vdd vss hb_bitcell
x12 wl wl bl bl bl vgnd vdd vss hb_bitcell
x13 wl wl bl bl bl vgnd vdd vss hb_bitcell
x14 wl wl bl bl bl vgnd vdd vss hb_bitcell
x15 wl wl bl bl bl vgnd vdd vss hb_bitcell
xtail vgnd act vss hb_tail
cvgnd vgnd vss {12.8f*sw_fox_cap}

.nodeset v(x0.q)={vdd}  v(x0.qb)=0.2  v(x1.q)=0.2  v(x1.qb)={vdd}
.nodeset v(x2.q)={vdd}  v(x2.qb)=0.2  v(x3.q)=0.2  v(x3.qb)={vdd}
.nodeset v(x4.q)={vdd}  v(x4.qb)=0.2  v(x5.q)=0.2  v(x5.qb)={vdd}
.nodeset v(x6.q)={vdd}  v(x6.qb)=0.2  v(x7.q)=0.2  v(x7.qb)={vdd}
.nodeset v(x8.q)={vdd}  v(x8.qb)=0.2  v(x9.q)=0.2  v(x9.qb)={vdd}
.nodeset v(x10.q)={vdd} v(x10.qb)=0.2 v(x11.q)=0.2 v(x11.qb)={vdd}
.nodeset v(x12.q)={vdd} v(x12.qb)=0.2 v(x13.q)=0.2 v(x13.qb)={vdd}
.nodeset v(x14.q)={vdd} v(x14.qb)=0.2 v(x15.q)=0.2 v(x15.qb)={vdd}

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


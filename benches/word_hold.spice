* ----------------------------------------------------------------------------
* word_hold.spice  The SNM word's hold point: each latch's high node held
* ----------------------------------------------------------------------------
* For decks that include benches/word.spice. A transient from these cards solves
* its first point with each latch's high node held at VDD, the checkerboard of
* the word, and then lets go; the word's hold point is read at its end. An op from
* the nodesets alone fell into gmin stepping in some mismatch samples at fs, 85 C
* and 1.98 V and found half the latches metastable, with VGND near 0.7 V.
.ic v(x0.q)={vdd} v(x1.qb)={vdd}
.ic v(x2.q)={vdd} v(x3.qb)={vdd}
.ic v(x4.q)={vdd} v(x5.qb)={vdd}
.ic v(x6.q)={vdd} v(x7.qb)={vdd}
.ic v(x8.q)={vdd} v(x9.qb)={vdd}
.ic v(x10.q)={vdd} v(x11.qb)={vdd}
.ic v(x12.q)={vdd} v(x13.qb)={vdd}
.ic v(x14.q)={vdd} v(x15.qb)={vdd}

* ----------------------------------------------------------------------------
* word_nodeset.spice  Start guesses for an op of the SNM word's hold point
* ----------------------------------------------------------------------------
* For decks that include benches/word.spice and solve the word's hold with op:
* each latch starts at its checkerboard state, cell 0 storing 1. Decks that take
* the hold point from a transient with benches/word_hold.spice leave these out.
* With them the DC butterflies once took twice the time (retention_snm, sf,
* -40 C: 14.8 s against 7.4 s a sample), while every sweep point was solved as
* an operating point of its own, to which ngspice applies the nodesets. Since
* the sweeps start from the point before (benches/butterfly.spice), the
* nodesets add 6 % to the Newton iterations of that sample.
.nodeset v(x0.q)={vdd}  v(x0.qb)=0.2  v(x1.q)=0.2  v(x1.qb)={vdd}
.nodeset v(x2.q)={vdd}  v(x2.qb)=0.2  v(x3.q)=0.2  v(x3.qb)={vdd}
.nodeset v(x4.q)={vdd}  v(x4.qb)=0.2  v(x5.q)=0.2  v(x5.qb)={vdd}
.nodeset v(x6.q)={vdd}  v(x6.qb)=0.2  v(x7.q)=0.2  v(x7.qb)={vdd}
.nodeset v(x8.q)={vdd}  v(x8.qb)=0.2  v(x9.q)=0.2  v(x9.qb)={vdd}
.nodeset v(x10.q)={vdd} v(x10.qb)=0.2 v(x11.q)=0.2 v(x11.qb)={vdd}
.nodeset v(x12.q)={vdd} v(x12.qb)=0.2 v(x13.q)=0.2 v(x13.qb)={vdd}
.nodeset v(x14.q)={vdd} v(x14.qb)=0.2 v(x15.q)=0.2 v(x15.qb)={vdd}

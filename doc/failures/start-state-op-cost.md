# Whole-macro runs spent a minute on their start state

## Symptom
The func_all deck cut to a 1 ns transient at tt took 76 s of ngspice time, and 61 s of
it went to the operating point that sets its start state: 58 Newton iterations at about
1 s each, against 14 ms for an iteration of the transient that follows. With the .ic
cards left out, the same operating point took 1.3 s. The standby bench at tt, which
solves two such points, took 6.6 CPU-minutes.

## Cause
ngspice applies each .ic (and .nodeset) node during the operating point by clearing
that node's matrix row against every node of the circuit, at every Newton iteration
(ZeroNoncurRow in its cktload.c). The start states of the whole macro hold 544 nodes
(Q and QB of 256 cells and the 16 read latches), and the cost grows with both counts.
Holding Q alone still left 56 s, because the operating point then needed 82
iterations.

## Fix
scripts/hb_netlists.tcl types each start value as a B source of 1 S that carries
current only at the operating point, `i = (1 - u(time))*(v(node) - value)`, and none
once the transient has started, as .ic does. On the 1 ns func_all deck the operating
point took about 1.2 s (50 iterations), and every one of its 1,587 printed node voltages
matched the .ic solution within 2e-11 V. The standby bench at tt took 1.6 CPU-minutes,
with macro_na 0.40869 against 0.40871 nA and macro_ret_na 0.033976 against
0.034067 nA (both runs on this machine with other runs beside them). The sources
depend on the deck's parameters as the .ic cards did, so alterparam and reset move
them (checked on a two-node deck).

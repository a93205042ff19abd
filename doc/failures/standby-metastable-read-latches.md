# Standby current from metastable read latches

## Symptom
The first standby bench printed 19,159 nA for the whole macro at fs (1.62 V, -40 C),
with 256 bits retained and VGND settled, against 0.056 nA at ss and 11.5 nA at ff. The
same deck run by hand without signoff's start-up file (ngspice's default compatibility
mode) gave 0.061 nA.

## Cause
The bench held the high node of every bit cell through the operating point
(spice/cells_hold.spice) but left the periphery's sixteen read latches to the DC solve.
Under the kit's hs compatibility mode Newton landed every read latch on its metastable
point (X at 0.82 V, Y at 0.83 V), and each drew about 1.2 uA of crowbar current. The
retained count and the VGND drift look only at the array, so neither gate saw it.

## Fix
The standby bench includes spice/latches_ic.spice, which holds each read latch at 0
through the operating point. That file and spice/cells_ic.spice now take the supply of
the operating point from the deck's vhigh, so that the standby and leak benches can
solve their hold at vret; every deck that includes them sets vhigh, most to vdd.

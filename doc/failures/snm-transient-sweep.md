# Hold SNM overstated by a transient sweep

## Symptom
The design review of the retention plan recomputed the lagging-state retention SNM at
ss, -40 C and 1.14 V: 391 mV by the benches' 1 ms transient sweep against 289 mV by a
DC sweep. At fs, -40 C and 0.9 V the transient figure was lower than the DC one by
85 mV (doc/snm_methods.rst). The README's worst retention SNM, 286 mV at sf and 85 C,
was therefore not the worst: by DC it is the cold sf state.

## Cause
Cold, the hvt pull-up that holds a node high carries femtoamperes. A sweep of the
forced node over 1 ms outruns the read node, whose time constant is of the order of
its capacitance times VDD over that current, so the transient curve is not the
latch's transfer curve and may err either way. Hot, and at 1.62 V, the two agree
within 9 mV, which is why the earlier runs did not show it.

## Fix
The SNM benches take their butterflies from benches/butterfly.spice, a `dc` sweep of
the forcing source from the solved hold state, at two gmin levels (three in the
data-retention bench); tools/snm.tcl takes a state's figure only once lowering gmin
moves it by less than 2 mV. hold_snm, retention_snm and the new retention_floor are
taken that way.

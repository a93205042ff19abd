# Core LVS against a periphery with estimated wire loads

## Symptom
The first LVS of the core stopped with "the schematic holds ideal elements, which
can't be drawn: xperiph/cact, xperiph/cpl0 ...".

## Cause
hb_periphery carries capacitors for the wires that no block's extraction holds: ACT and
the eight predecoded lines. The core draws those wires as straps, so its own view must
not hold them, while the whole circuit, which simulates the blocks' extractions, still
needs them.

## Fix
scripts/hb_netlists.tcl types spice/hb_periphery_drawn.spice, the same netlist without
its estimated loads, and the core is checked against it. CI checks the typed file as it
checks the other typed netlists.

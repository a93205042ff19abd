# Read latch start states not found in the drawn column

## Symptom
With the column slices drawn, the whole-circuit function bench stopped before its first
step: "Error: .ic syntax error.: .ic v(xperiph.xcol0.xlatch.x)=0 ...".

## Cause
The latch start states named the schematic hierarchy inside the slice. signoff maps a
probe onto an extracted net only for a drawn cell placed at the top of the deck (as it
does for `xarray`). Inside `xperiph` the slice is its extraction, where the latch nodes
are the flat nets `xlatch_x` and `xlatch_y`.

## Fix
`scripts/hb_netlists.tcl` types the start states with the extracted names
(`v(xperiph.xcolN.xlatch_x)`), and the model's decks, which include the same file, take
the drawn slice too. A run on the schematic periphery (`--schematic`) would need the
hierarchical names back.

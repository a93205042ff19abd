# Model read access fast with the array's capacitance lumped per net

## Symptom
The first model bench took the column and row block runs on schematic cells, with the
extracted array's capacitance summed onto each wordline and bitline. At tt the model's
read access came out 3.9 % faster than the transistor read of the whole circuit, which
meets the 15 % limit but not the 3 % goal. Almost all of it was in T_WL_Q_NS, 0.056 ns
short.

## Cause
The extracted array holds parasitics inside each cell (the read stack's internal nodes,
the latch nodes and their coupling to the lines), which a per-net sum leaves out. The
read path of a 0 discharges RBL through the stack's inner nodes, so it ran fast.

## Fix
tools/model.tcl now cuts the far word and the far bit column, whole, with every tail and
their extracted capacitors, out of the extracted hb_array that signoff hands the bench,
and the block runs use that cut. A capacitor to a cell left out goes to VSS. The same
bench then gave 1.15 % at tt (`signoff sim signoff/hutbit.toml model --corner tt`).

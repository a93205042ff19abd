# Self-test bench stopped on its own failed checks

## Symptom
The planted logic fault (hold element ended on the low byte of its counter) was run
on a copy of the project with `tclsh tools/bist.tcl`. The bench printed
`failures = 28` and then exited 1.

## Cause
The first cut of tools/bist.tcl exited non-zero whenever a check failed. A command bench
that exits non-zero tells signoff that the simulation itself failed, so the run becomes
an error rather than a figure, and a fault caught that way does not count as caught.

## Fix
tools/bist.tcl exits non-zero only when the compile or the simulation fails, or when
the simulation prints no verdict or more than one. A failed check is left to the
bist_bench row. The same copy then exited 0 with `failures = 28`.

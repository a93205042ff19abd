# Standby bench stuck at ff and -40 C

## Symptom
`signoff sim signoff/hutbit.toml standby --corner ff --at temp=-40` stayed in
ngspice's dynamic gmin stepping of its operating point for over 13 minutes and was
stopped, so the datasheet's standby curve started at 0 C. Run again on the present
design, it was still stepping after 4 CPU-minutes.

## Cause
The bench solves the DC hold point of the whole macro with the footers off. Cold, the
leakage that sets each VGND and the latch nodes is femtoamperes a device, and Newton
does not converge from the .ic state of the high nodes; gmin stepping then crawls.

## Fix
`--at entry=1` enters the hold as the leak bench does: the operating point is solved
with HOLD low and the footers on, where VGND is at VSS, HOLD rises at 2 ns, and the
currents are read over the last 4 ms of a 40 ms run once all 256 bits are retained and
no VGND moved by 1 mV. At ff, 1.98 V and -40 C it ran in 6.4 CPU-minutes: VGND15
settled at 286 mV (it moved 0.14 uV over the last 4 ms), the array drew 0.083 nA and
the whole macro 1.25 nA. The CI rows keep the DC hold point, which converges at every
corner at its own temperature.

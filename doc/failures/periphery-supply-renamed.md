# Periphery supply lost on a long instance line

## Symptom
The first write bench at ss wrote word 15 once and then stopped. Every node that a
periphery PMOS should hold high (ACT, WLD, SEL, the bitline precharge) sagged after its
first transition and decayed towards 1 V, while the array held its data at VDD.

## Cause
`hb_periphery` had VDD and VSS at the end of 122 ports. On an instance line of a
hundred nodes or more, ngspice 45 replaces a node whose name matches a parameter with
that parameter in braces, so the periphery supply became a node named `{vdd}` inside
`xdut`, fed by nothing but its own capacitance. A six-line deck with a 100-port
subcircuit shows the same, and with 95 ports it does not.

## Fix
VDD and VSS lead the port list of `hb_periphery`, which the comment in its netlist
explains. `hb_array` keeps the port order of the plan, with VDD at position 82.

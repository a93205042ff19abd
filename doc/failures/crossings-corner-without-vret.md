# Crossed passive corners without a retention level

## Symptom
In the whole crossings run on the drawn design, every leak run at crossings 8 and 9
(the passives crossed against the transistors) stopped before its first step with
"Undefined parameter [vret]" and "fatal error in ngspice", so no hold-leakage figure
came from those two crossings.

## Cause
The leak bench and the retention benches take their retention level from the
corner's `params = {vret = ...}`, as the locked corners give it. The two corners
that doc/crossings_corners.toml adds for the crossings were written before the
retention mode and carried no vret.

## Fix
ff_res_cap_high takes vret = 1.26 V and ss_res_cap_low vret = 1.14 V, as the locked
ff and ss corners do. The leak group was run again at crossings 8 and 9.

# Model's mux select unknown until the first clock fall

## Symptom
The first clean-clone run of the switched self-test rail failed model_read_access: the
model bench's read on the model printed "Q does not change after CLK rise 2". Q stayed
unknown until the fourth CLK rise.

## Cause
`model/hb_testctl.sv` reset its clear and select registers on the falling edge of TEN.
With TEST held at 0 from time 0, TEN never falls, so the select stayed unknown until the
first falling CLK edge, and the write of the first cycle went through the mux as unknown.
The kit flip-flops of `spice/hutbit_test.spice` reset on the level of TEN, so the
transistor circuit had no such window.

## Fix
The select of the model is the register gated by TEN, so it is 0 whenever TEN is low,
from time 0. The clear keeps its register alone, since gating it changed the self-test's
start when TEST rises exactly at a falling CLK edge (the bist bench's test_at_fall case
then failed). After the fix the bist bench gave 0 failures, bist_power_up 0 and bist_reset
0 unknowns, and the model's read bench, compiled by hand against the first run's
parameters, showed Q at 1 after the second rise.

# One function run for two input timings hid the smaller margin

## Symptom
To save two whole-circuit runs, func_ext moved A, D and WE exactly t_h after each CLK
fall by default, so that one run at ss and ff served both the function row and the
hold-time row. Every run still read 128 bits with no overlap, but the far WWL's gap to
the BL precharge read 0.70 ns at ff and 1.58 ns at ss (clean-clone run of 64dcf08),
against 0.69 and 1.50 ns in the run of 6b79bd2, where the plain run moved the inputs
5 ns after the fall.

## Cause
The precharge gap depends on when WE moves after the fall, and the smaller gap comes
with the later inputs. The shared run kept only the t_h timing, so the case with the
least margin was no longer simulated at any corner.

## Fix
The cut was taken back: func_ext moves its inputs 5 ns after the fall at every corner,
and function_hold_time runs its own t_h variant at ss and ff, as before.

# Keeper fault no longer caught by the read column's bits

## Symptom
In the clean-clone run of 07e874f, the planted fault sense_keeper_length (keeper at
L = 0.15 um) was not caught by read_column_bits_fs_ss, which had caught it with the
schematic periphery (8 of 60 samples with no read of 0). The configuration ended
SIGNOFF FAIL on that fault alone.

## Cause
With the drawn column slice and row slice every sample still reads both values; the
short keeper only slows the read of 0. The slowest read went to 2.61 to 5.80 ns at fs
and 2.78 to 3.52 ns at ss, against 1.86 to 2.73 ns without the fault, all inside the
8 ns read limit that read_column_access_fs_ss applies.

## Fix
The fault now lives in signoff/hb_col.toml and names the column slice's row
col_read_ns, the plan's read budget of 2.5 ns from the far RWL to Q, which it breaks at
4.46 ns at fs. The design and the limits are unchanged.

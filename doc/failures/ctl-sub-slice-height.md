# Last control sub-slice longer than the block

## Symptom
The third part of hb_ctrl, with the whole tail control, ended 36.4 um below the top
edge, past the block's lower VSS rail at 34.48 um, and failed a run of tap and well
rules there.

## Cause
It held 26 devices in eleven strips, against 18 and 14 in the other two parts.

## Fix
The tail control's last two stages, which drive ACT, moved below the first part, where
12 um were free. Their T1, T2 and ACT reuse the x positions of CLKB, EN and WEB,
whose tracks end above them, and T1 crosses over on metal3.

# Pull-up model bin invalid at ss

## Symptom
At ss, 1.98 V and 85 C, a crossing of the specification's ranges, the leak bench gave
7,106 nA for the array in hold against a limit of 500 nA, with every bit retained and
the same figure for every data pattern. At ss, 1.98 V and -40 C it gave 237 nA, and the
SNM word's VGND sat at 453 mV (ss, -40 C) and 543 mV (ss, 85 C). The off pull-up of one
cell carried 27.8 nA with 1.29 V across it.

## Cause
The pull-ups were pfet_01v8_hvt with W = 0.42 um and L = 0.5 um, at the lower corner of
the kit's model bin for L of 0.5 to 1 um and W of 0.42 to 0.55 um. The ss section adds
22.5 nm of active-area bias on each side and 5.5 nm of poly bias, so the effective width
is 45 nm narrower, and the bin's size terms then give Dsub = -0.06 and Pclm = -0.15.
ngspice refuses both values as fatal in its model check. The run start-up file that
signoff uses sets ng_nomodcheck, so the simulations went on, with an off device whose
threshold had fallen to 55 mV under drain bias. Only this one size of the design was
affected: every other device size was instantiated once at ss without the start-up
file, and the model check passed.

## Fix
The pull-ups are W = 0.5 um, L = 0.5 um, which the model check accepts at every corner
(Dsub near 0.5 and Pclm near 0.18 at ss, from the bin's equations). The drawn cell grew
to match. After the change the leak bench gave 1.00 nA at ss, 1.98 V and 85 C on the
schematic array, and the SNM word's VGND sits at 250 mV (ss, -40 C) and 43 mV (ss,
85 C). Every figure at ss before this change came from the invalid bin, and every
figure in the README and the other documents was taken again after it.

# Tap contacts doubled on the core's shared VSS rail

## Symptom
The first core failed licon, mcon and li spacing rules in both decks, all at y = 0
along the lower edge of the row slices.

## Cause
That line is at once the control block's top rail and word 0's lower VSS rail. The
control block put its own p-tap contacts every 1.5 um along it, beside and partly on
the row slices' tap contacts.

## Fix
The control block's top rail keeps its p-tap strip and metal1 along its whole length
but places its own contacts only in the predecoder channel, where no row slice lies.

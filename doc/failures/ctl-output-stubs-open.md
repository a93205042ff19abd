# Control block outputs open at the right edge

## Symptom
The first LVS of the control block reported "the port WEN is open" between its label
at the top edge and its label at the right edge, and PRE_N, WPRE_N and LE each without
their drivers.

## Cause
Two slips in the procedure that carries an output to the right edge. The calls passed
the track's x and the line's height in the wrong order, so each output landed at the
height of its track. And the procedure placed no via2 where its metal3 came down to
the metal2 pad in the margin.

## Fix
The calls name the track and then the height, and the margin stub is a via2, a metal2
pad, a via1 and metal1 out to the edge.

# SNM transfer curve refused after trapezoidal ringing

## Symptom
Once the pull-up model was valid at ss, the snm bench at ss, 1.62 V and -40 C stopped
with "curve B is not monotone along u = (x - y)/sqrt(2)" from tools/snm.tcl, so the run
gave no SNM. The forced transfer curve rang by about 8 mV around VGND just after its
steep fall.

## Cause
The butterfly sweeps each node with a slow transient ramp. The cold transfer curve falls
by 1.3 V within 20 mV of input, and ngspice's default trapezoidal integration rang at
the foot of that edge. The ringing moved the curve backwards along u by 3.2 mV, more
than the script's tolerance for simulator noise (a thousandth of the curve's span).

## Fix
The snm bench switches to Gear integration before the sweeps (`option method=gear`).
The same run then gave a monotone curve and 513 to 517 mV of hold SNM at ss, -40 C over
two samples. The tolerance in tools/snm.tcl was left as it is.

* retention_ramp  hold entered at 1.62 V, 2 ms there, ramp to vret, then the butterfly
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

* The footer is on at the start, so VGND starts at VSS, and opens at 1 ns. VDD
* stays at the access supply vdd for 2 ms and then falls to vret at 0.1 V/us. The
* butterfly is taken at vret with VGND held where the run left it.
.param t_ramp={(vdd - vret)/0.1e6}
vvdd vdd 0 pwl(0 {vdd} 2m {vdd} {2m + t_ramp} {vret})
vvss vss 0 0
vact act 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vwl  wl  0 0
vbl  bl  0 pwl(0 {vdd} 2m {vdd} {2m + t_ramp} {vret})
vref ret_ref 0 {vret}
vend ramp_end 0 {2m + t_ramp}

* one word in hold, bitlines parked, cell 0 under test
.include word.spice

* sweep fixtures, as in the snm bench, each sweep from 0 to vret
rforce_q  x0.q  force_q  1e18
vforce_q  force_q  0 pwl(0 0 1m {vret})
rforce_qb x0.qb force_qb 1e18
vforce_qb force_qb 0 pwl(0 0 1m {vret})
rfix      vgnd  vgnd_set 1e18
vfix      vgnd_set 0 0

.control
let t_end = @vend[dc]
let vret_level = @vref[dc]
set vret_v = "$&vret_level"
tran 2u $&t_end 0 10u
let last = length(time) - 1
let vgnd_hold = v(vgnd)[last]
let vgnd_hold_mv = vgnd_hold*1000
meas tran vgnd_2ms find v(vgnd) at=2m
let vgnd_2ms_mv = vgnd_2ms*1000
set vgnd_v = "$&vgnd_hold"
set vgnd_hold_mv = "$&vgnd_hold_mv"
set vgnd_2ms_mv = "$&vgnd_2ms_mv"

* butterfly at vret with VGND held
option method=gear
alter vvdd pwl = [ 0 $vret_v 1 $vret_v ]
alter vbl pwl = [ 0 $vret_v 1 $vret_v ]
alter vfix dc = $vgnd_v
alter rfix = 1m
alter rforce_q = 1m
tran 2.5u 1m
let forced = v(force_q)
setscale forced
wrdata vtc_q_ramped.dat v(x0.qb)
alter rforce_q = 1e18
alter rforce_qb = 1m
tran 2.5u 1m
let forced = v(force_qb)
setscale forced
wrdata vtc_qb_ramped.dat v(x0.q)

echo "vgnd_2ms_mv = $vgnd_2ms_mv"
echo "vgnd_ramped_mv = $vgnd_hold_mv"
.endc

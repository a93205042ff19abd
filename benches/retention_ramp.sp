* retention_ramp  hold entered at the access supply, 2 ms there, ramp to vret, then the
*                 DC butterfly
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
.include word_nodeset.spice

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

* butterfly at vret with VGND held where the ramp left it, from the shared include
alter vvdd pwl = [ 0 $vret_v 1 $vret_v ]
alter vbl pwl = [ 0 $vret_v 1 $vret_v ]
set state_names = ( ramped )
set sweep_levels = ( $vret_v )
set vgnd_levels = ( $vgnd_v )
set gmin_levels = ( 16 17 )
.endc
.include butterfly.spice
.control
echo "vgnd_2ms_mv = $vgnd_2ms_mv"
echo "vgnd_ramped_mv = $vgnd_hold_mv"
.endc

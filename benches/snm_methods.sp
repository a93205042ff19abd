* snm_methods  lagging-state butterflies of one cell at VDD = vret, by 1 ms transient
*              and by DC sweep, at gmin 1e-15 and 1e-17 (a record, outside CI)
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.option gmin=1e-15

* The word's hold is solved at 1.62 and at 1.98 V, and each VGND level is then
* held with VDD at vret. The transient sweeps are those of the earlier benches:
* the forced node ramps from 0 to vret in 1 ms, with gear integration. The DC
* sweeps come from the shared include. The post prints the figures in the order
* of its files: transient 1.62 and 1.98 at gmin 1e-15, the same at 1e-17, then
* the DC ones in the same order.
vvdd vdd 0 {vdd}
vvss vss 0 0
vact act 0 0
vwl  wl  0 0
vbl  bl  0 {vdd}
vref ret_ref 0 {vret}

.include word.spice
.include word_nodeset.spice

.control
let vret_level = @vref[dc]
set vret_v = "$&vret_level"
alter vvdd dc = 1.62
alter vbl dc = 1.62
op
let level = v(vgnd)
set vgnd_162_v = "$&level"
alter vvdd dc = 1.98
alter vbl dc = 1.98
op
let level = v(vgnd)
set vgnd_198_v = "$&level"
alter vvdd dc = $vret_v
alter vbl dc = $vret_v

* transient sweeps
option method=gear
foreach gmin_level 15 17
  option gmin=1e-$gmin_level
  set names = ( lagging_162 lagging_198 )
  set slot = 1
  foreach level $vgnd_162_v $vgnd_198_v
    set name = $names[$slot]
    let next_slot = $slot + 1
    set slot = "$&next_slot"
    alter vfix dc = $level
    alter rfix = 1m
    alter vforce_q pwl = [ 0 0 1m $vret_v ]
    alter rforce_q = 1m
    tran 2.5u 1m
    let forced = v(force_q)
    setscale forced
    wrdata vtc_q_tran_{$name}_g{$gmin_level}.dat v(x0.qb)
    alter rforce_q = 1e18
    alter vforce_qb pwl = [ 0 0 1m $vret_v ]
    alter rforce_qb = 1m
    tran 2.5u 1m
    let forced = v(force_qb)
    setscale forced
    wrdata vtc_qb_tran_{$name}_g{$gmin_level}.dat v(x0.q)
    alter rforce_qb = 1e18
    alter rfix = 1e18
  end
end
alter vforce_q pwl = [ 0 0 1 0 ]
alter vforce_qb pwl = [ 0 0 1 0 ]

* DC sweeps
set state_names = ( lagging_162 lagging_198 )
set sweep_levels = ( $vret_v $vret_v )
set vgnd_levels = ( $vgnd_162_v $vgnd_198_v )
set gmin_levels = ( 15 17 )
.endc
.include butterfly.spice

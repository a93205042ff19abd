* cell_leak  one bit cell in hold, and the pull-up length that sets it
.include ../build/xschem/hb_bitcell.spice
.option gmin=1e-15

.param vgnd_hold=0

* bias
vdd  vdd  0 {vdd}
vss  vss  0 0
vgnd vgnd 0 {vgnd_hold}
vwwl wwl  0 0
vrwl rwl  0 0
vbl  bl   0 {vdd}
vblb blb  0 {vdd}
vrbl rbl  0 {vdd}

xcell wwl rwl bl blb rbl vgnd vdd vss hb_bitcell

* off pull-ups of three lengths on their own supply, drain at VGND, at the cell's
* own width of 0.5 um (the kit's bin for 0.42 um is refused at ss)
vref   ref   0 {vdd}
vd015  d015  0 {vgnd_hold}
vd050  d050  0 {vgnd_hold}
vd100  d100  0 {vgnd_hold}
xpu015 d015 ref ref ref sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu050 d050 ref ref ref sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu100 d100 ref ref ref sky130_fd_pr__pfet_01v8_hvt W=0.5 L=1    ad=0.145 as=0.145 pd=1.58 ps=1.58

.nodeset v(xcell.q)={vdd} v(xcell.qb)={vgnd_hold}

.control
op
let cell_pa = -i(vdd)/1p
let pullup_l015_pa = i(vd015)/1p
let pullup_l050_pa = i(vd050)/1p
let pullup_l100_pa = i(vd100)/1p
let bitlines_pa = -(i(vbl) + i(vblb) + i(vrbl))/1p
echo "cell_pa = $&cell_pa"
echo "bitlines_pa = $&bitlines_pa"
echo "pullup_l015_pa = $&pullup_l015_pa"
echo "pullup_l050_pa = $&pullup_l050_pa"
echo "pullup_l100_pa = $&pullup_l100_pa"
.endc

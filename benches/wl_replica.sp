* wl_replica  wordlines-down replica against the far wordline
.include ../spice/hb_ctl.spice
.include ../spice/hb_row.spice
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* pins
* Cycle k rises at 10 + 20k ns. Cycle 0 reads, cycle 1 writes and cycle 2 writes
* with HOLD rising 0.1 ns after its CLK fall. WE moves exactly t_h after the read's
* fall.
rclk  clk_src  clk  50
rwe   we_src   we   50
rhold hold_src hold 50
vclk  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vwe   we_src   0 pwl(0 0 21.6n 0 21.8n {vdd})
vhold hold_src 0 pwl(0 0 60.1n 0 60.3n {vdd})

* drawn control block
* The address pins stay at 15, so word 15 is selected for every access.
ra       a_src a 50
va       a_src 0 {vdd}
xctl     clk we hold a a a a pre_n wpre_n ren wen le act
+ pl0_n pl1_n pl2_n pa_n ph0_n ph1_n ph2_n pb_n vdd vss  hb_ctl

* word 15
xwl15    pa_n pb_n ren wen rwl wwl vdd vss  hb_row

* The bitlines sit as a write of 1 leaves them, so that every access gate is
* loaded as right after the write.
xc0  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc1  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc2  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc3  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc4  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc5  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc6  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc7  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc8  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc9  wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc10 wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc11 wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc12 wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc13 wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc14 wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xc15 wwl rwl vdd vss vdd vgnd vdd vss hb_bitcell
xtail vgnd act vss hb_tail

* gate loads of the other words and columns
* Each is one device with source and drain on its rail, so its gate is fully
* inverted when on. That slightly overstates a gate that sits in a stack.
xren_p   vdd ren    vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=12.6  nf=2  ad=1.827  as=3.654  pd=13.18 ps=26.36
xren_n   vss ren    vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=12.6  nf=2  ad=1.827  as=3.654  pd=13.18 ps=26.36
xwen_p   vdd wen    vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=12.6  nf=2  ad=1.827  as=3.654  pd=13.18 ps=26.36
xwen_n   vss wen    vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=12.6  nf=2  ad=1.827  as=3.654  pd=13.18 ps=26.36
xwen_drv vss wen    vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=64    nf=10 ad=9.28   as=11.136 pd=66.9  ps=80.28
xle_p    vdd le     vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20.16 nf=4  ad=2.9232 as=4.3848 pd=21.32 ps=31.98
xle_n    vss le     vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=13.44 nf=2  ad=1.9488 as=3.8976 pd=14.02 ps=28.04
xpre     vdd pre_n  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=16    nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74
xwpre    vdd wpre_n vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=32    nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9
xfooters vss act    vss vss sky130_fd_pr__nfet_01v8     L=0.15 W=60    nf=10 ad=8.7    as=10.44  pd=62.9  ps=75.48

* estimated wire loads
cwwl   wwl    vss {12.8f*sw_fox_cap}
crwl   rwl    vss {12.8f*sw_fox_cap}
cvgnd  vgnd   vss {12.8f*sw_fox_cap}
cwpre  wpre_n vss {14f*sw_fox_cap}
cpre   pre_n  vss {14f*sw_fox_cap}
cle    le     vss {14f*sw_fox_cap}
cwen   wen    vss {24f*sw_fox_cap}
cren   ren    vss {10f*sw_fox_cap}
cact   act    vss {10f*sw_fox_cap}
cpa    pa_n   vss {10f*sw_fox_cap}
cpb    pb_n   vss {10f*sw_fox_cap}

.ic v(xc0.q)={vdd}  v(xc0.qb)=0  v(xc1.q)={vdd}  v(xc1.qb)=0
.ic v(xc2.q)={vdd}  v(xc2.qb)=0  v(xc3.q)={vdd}  v(xc3.qb)=0
.ic v(xc4.q)={vdd}  v(xc4.qb)=0  v(xc5.q)={vdd}  v(xc5.qb)=0
.ic v(xc6.q)={vdd}  v(xc6.qb)=0  v(xc7.q)={vdd}  v(xc7.qb)=0
.ic v(xc8.q)={vdd}  v(xc8.qb)=0  v(xc9.q)={vdd}  v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

.control
save v(vdd) v(clk) v(hold) v(ren) v(wen) v(wwl) v(rwl) v(wpre_n) v(pre_n) v(xctl.holdi) v(act)
tran 0.02n 69n
let half = v(vdd)[0]/2

* overlap
* Time during which the far WWL is above VDD/2 while the BL precharge is on or
* HOLDI is high, summed over the raw time points.
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let wwl_high = v(wwl)[0,points-2] gt half
let guard_on = (v(wpre_n)[0,points-2] lt half) + (v(xctl.holdi)[0,points-2] gt half) gt 0
let overlap_ns = mean(wwl_high*guard_on*step)*(points - 1)/1n

* gaps after the wordline falls
* A measure that misses keeps its guard, which reads as a negative gap.
let wwl_down1 = 0
let wwl_down2 = 0
let wpre_down1 = -1n
let wpre_down2 = -1n
let holdi_up = -1n
let rwl_down = 0
let pre_down = -1n
meas tran wwl_down1  when v(wwl)=half    fall=1 from=40n to=50n
meas tran wpre_down1 when v(wpre_n)=half fall=1 from=40n to=50n
meas tran wwl_down2  when v(wwl)=half    fall=1 from=60n to=69n
meas tran wpre_down2 when v(wpre_n)=half fall=1 from=60n to=69n
meas tran holdi_up   when v(xctl.holdi)=half  rise=1 from=60n to=69n
meas tran rwl_down   when v(rwl)=half    fall=1 from=20n to=30n
meas tran pre_down   when v(pre_n)=half  fall=1 from=20n to=30n
let wpre_gap1_ns = (wpre_down1 - wwl_down1)/1n
let wpre_gap2_ns = (wpre_down2 - wwl_down2)/1n
let wpre_gap_ns = (wpre_gap1_ns + wpre_gap2_ns - abs(wpre_gap1_ns - wpre_gap2_ns))/2
let holdi_gap_ns = (holdi_up - wwl_down2)/1n
let pre_gap_ns = (pre_down - rwl_down)/1n

* wordline fall from CLK
meas tran clk_down2 when v(clk)=half fall=3
let wwl_fall_ns = (wwl_down2 - clk_down2)/1n

* read enable from CLK, and enable edges from 10 to 90 %
meas tran clk_up1 when v(clk)=half rise=1
meas tran ren_up1 when v(ren)=half rise=1
let clk_to_ren_ns = (ren_up1 - clk_up1)/1n
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran ren_low  when v(ren)=low  rise=1
meas tran ren_high when v(ren)=high rise=1
meas tran wen_low  when v(wen)=low  rise=1
meas tran wen_high when v(wen)=high rise=1
let ren_edge_ns = (ren_high - ren_low)/1n
let wen_edge_ns = (wen_high - wen_low)/1n

echo "overlap_ns = $&overlap_ns"
echo "wpre_gap_ns = $&wpre_gap_ns"
echo "holdi_gap_ns = $&holdi_gap_ns"
echo "pre_gap_ns = $&pre_gap_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "clk_to_ren_ns = $&clk_to_ren_ns"
echo "ren_edge_ns = $&ren_edge_ns"
echo "wen_edge_ns = $&wen_edge_ns"
.endc

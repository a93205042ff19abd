* write_column  2 ns write of one far cell under mismatch
.include ../spice/hb_row.spice
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.include ../spice/hb_col.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* controls
* Word 15 stores 1, cycle 0 writes 0 at 10 ns and cycle 1 writes 1 at 30 ns. WEN
* takes 0.6 ns edges, close to hb_ctrl's WEN edge at ss (0.55 ns from 10 to 90 %
* in wl_replica). It is 1.94 ns wide at 50 %, because the driver stretches it to
* a wordline pulse of about 2 ns at fs.
* The bitline precharge stops 0.15 ns after WEN starts to rise and restarts 1 ns
* after it starts to fall, once the wordline is down. REN stays low.
rwen  wen_src  wen    50
rwpre wpre_src wpre_n 50
rren  ren_src  ren    50
rd    d_src    d      50
rpa   sel_src  pa_n   50
rpb   sel_src  pb_n   50
vwen  wen_src  0 pwl(0 0 10n 0 10.6n {vdd} 11.94n {vdd} 12.54n 0 30n 0 30.6n {vdd} 31.94n {vdd} 32.54n 0)
vwpre wpre_src 0 pwl(0 0 10.15n 0 10.35n {vdd} 13n {vdd} 13.2n 0 30.15n 0 30.35n {vdd}
+ 33n {vdd} 33.2n 0)
vren  ren_src  0 0
vd    d_src    0 pwl(0 0 22n 0 22.2n {vdd})
vsel  sel_src  0 pwl(0 {vdd} 2n {vdd} 2.2n 0)

* word 15 row slice and row
* The fifteen other cells of the row are lumped as their access and read-stack
* gates, one device each with source and drain at VSS, and the wire.
xwl15  pa_n pb_n ren wen rwl wwl vdd vss  hb_row
xrow_r vss rwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36
xrow_w vss wwl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36
crwl   rwl vss {12.8f*sw_fox_cap}
cwwl   wwl vss {12.8f*sw_fox_cap}

* column
* Word 15 is written. Words 0 to 14 hold the column's checkerboard with their
* wordlines low, and every read bitline is parked at VDD.
xc15 wwl rwl bl blb vdd vgnd15 vdd vss hb_bitcell
xc0  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc1  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc2  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc3  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc4  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc5  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc6  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc7  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc8  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc9  vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc10 vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc11 vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc12 vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc13 vss vss bl blb vdd vgnd   vdd vss hb_bitcell
xc14 vss vss bl blb vdd vgnd   vdd vss hb_bitcell
cbl  bl  vss {9.6f*sw_fox_cap}
cblb blb vss {9.6f*sw_fox_cap}

* tails
* Word 15 has its own tail, and the idle words share one, since their latches
* never switch.
xt15 vgnd15 vdd vss hb_tail
xt   vgnd   vdd vss hb_tail
cvgnd15 vgnd15 vss {12.8f*sw_fox_cap}

* drawn column slice
* The read side idles: its precharge holds RBL at VDD and its latch is closed.
xcol d q vss wpre_n wen vss vdd bl blb vdd vss hb_col
cq   q 0 20f

* control wire loads
* The slice carries its own share of the column controls; the rest stands for
* the other fifteen columns and, on WEN and REN, the run down the rows.
cwen  wen    vss {23f*sw_fox_cap}
cwpre wpre_n vss {13f*sw_fox_cap}
cren  ren    vss {10f*sw_fox_cap}
cpa   pa_n   vss {10f*sw_fox_cap}
cpb   pb_n   vss {10f*sw_fox_cap}

.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc0.q)=0      v(xc0.qb)={vdd}  v(xc1.q)={vdd}  v(xc1.qb)=0
.ic v(xc2.q)=0      v(xc2.qb)={vdd}  v(xc3.q)={vdd}  v(xc3.qb)=0
.ic v(xc4.q)=0      v(xc4.qb)={vdd}  v(xc5.q)={vdd}  v(xc5.qb)=0
.ic v(xc6.q)=0      v(xc6.qb)={vdd}  v(xc7.q)={vdd}  v(xc7.qb)=0
.ic v(xc8.q)=0      v(xc8.qb)={vdd}  v(xc9.q)={vdd}  v(xc9.qb)=0
.ic v(xc10.q)=0     v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0     v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0     v(xc14.qb)={vdd}

.control
save v(vdd) v(wwl) v(xc15.q) v(xc15.qb)
tran 0.02n 40n
let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]

* write 0 then 1
* The written node is the one that rises, since it ends on the weak pull-up. A
* write that never gets there keeps its guard and reads as 1000 ns.
let node0 = 1u
let node1 = 1u
meas tran wwl_rise0 when v(wwl)=half rise=1
meas tran wwl_fall0 when v(wwl)=half fall=1
meas tran node0     when v(xc15.qb)=high rise=1 from=10n to=20n
meas tran wwl_rise1 when v(wwl)=half rise=2
meas tran wwl_fall1 when v(wwl)=half fall=2
meas tran node1     when v(xc15.q)=high rise=1 from=30n to=40n
let write0_ns = (node0 - wwl_rise0)/1n
let write1_ns = (node1 - wwl_rise1)/1n
let write_ns = (write0_ns + write1_ns + abs(write0_ns - write1_ns))/2
let pulse0_ns = (wwl_fall0 - wwl_rise0)/1n
let pulse1_ns = (wwl_fall1 - wwl_rise1)/1n
let wwl_pulse_ns = (pulse0_ns + pulse1_ns - abs(pulse0_ns - pulse1_ns))/2

* values kept after each pulse
meas tran q_after0 find v(xc15.q) at=20n
meas tran q_after1 find v(xc15.q) at=40n
let bits_ok = (q_after0 lt half) + (q_after1 gt half)

echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
echo "write_ns = $&write_ns"
echo "wwl_pulse_ns = $&wwl_pulse_ns"
echo "bits_ok = $&bits_ok"
.endc

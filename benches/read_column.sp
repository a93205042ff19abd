* read_column  one read column of the far word under mismatch
.include ../spice/hb_row.spice
.include ../build/xschem/hb_bitcell.spice
.include ../build/xschem/hb_tail.spice
.include ../spice/hb_col.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* controls
* Cycle k rises at 10 + 20k ns. Cycle 0 reads the stored 1, cycle 1 writes 0 and
* cycle 2 reads it. REN and LE take 0.4 ns edges and WEN 0.6 ns, close to what
* hb_ctrl gives them at ss (0.35 and 0.55 ns from 10 to 90 % in wl_replica), and
* both precharges switch 0.15 ns after REN or WEN. The word's selects fall in
* the first low phase.
rren  ren_src  ren    50
rle   ren_src  le     50
rwen  wen_src  wen    50
rpre  pre_src  pre_n  50
rwpre pre_src  wpre_n 50
rd    d_src    d      50
rpa   sel_src  pa_n   50
rpb   sel_src  pb_n   50
vren  ren_src  0 pwl(0 0 10n 0 10.4n {vdd} 20n {vdd} 20.4n 0 50n 0 50.4n {vdd} 60n {vdd} 60.4n 0)
vwen  wen_src  0 pwl(0 0 30n 0 30.6n {vdd} 40n {vdd} 40.6n 0)
vpre  pre_src  0 pwl(0 0 10.15n 0 10.35n {vdd} 21n {vdd} 21.2n 0 30.15n 0 30.35n {vdd}
+ 41n {vdd} 41.2n 0 50.15n 0 50.35n {vdd} 61n {vdd} 61.2n 0)
vd    d_src    0 pwl(0 {vdd} 22n {vdd} 22.2n 0)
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
* The cell read is word 15. Words 0 to 14 store 0, so their read stacks pull on
* RBL while it should stay high.
xc15 wwl rwl bl blb rbl vgnd15 vdd vss hb_bitcell
xc0  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc1  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc2  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc3  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc4  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc5  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc6  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc7  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc8  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc9  vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc10 vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc11 vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc12 vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc13 vss vss bl blb rbl vgnd   vdd vss hb_bitcell
xc14 vss vss bl blb rbl vgnd   vdd vss hb_bitcell
crbl rbl vss {9.6f*sw_fox_cap}
cbl  bl  vss {9.6f*sw_fox_cap}
cblb blb vss {9.6f*sw_fox_cap}

* tails
* Word 15 has its own tail, and the idle words share one, since their latches
* never switch.
xt15 vgnd15 vdd vss hb_tail
xt   vgnd   vdd vss hb_tail
cvgnd15 vgnd15 vss {12.8f*sw_fox_cap}

* drawn column slice
xcol d q pre_n wpre_n wen le rbl bl blb vdd vss hb_col
cq   q 0 20f

* control wire loads
* The slice carries its own share of the column controls; the rest stands for
* the other fifteen columns and, on WEN and REN, the run down the rows.
cren  ren    vss {10f*sw_fox_cap}
cle   le     vss {13f*sw_fox_cap}
cwen  wen    vss {23f*sw_fox_cap}
cpre  pre_n  vss {13f*sw_fox_cap}
cwpre wpre_n vss {13f*sw_fox_cap}
cpa   pa_n   vss {10f*sw_fox_cap}
cpb   pb_n   vss {10f*sw_fox_cap}

.ic v(xc15.q)={vdd} v(xc15.qb)=0 v(xcol.xlatch.x)=0 v(xcol.xlatch.y)={vdd}
.ic v(xc0.q)=0  v(xc0.qb)={vdd}  v(xc1.q)=0  v(xc1.qb)={vdd}
.ic v(xc2.q)=0  v(xc2.qb)={vdd}  v(xc3.q)=0  v(xc3.qb)={vdd}
.ic v(xc4.q)=0  v(xc4.qb)={vdd}  v(xc5.q)=0  v(xc5.qb)={vdd}
.ic v(xc6.q)=0  v(xc6.qb)={vdd}  v(xc7.q)=0  v(xc7.qb)={vdd}
.ic v(xc8.q)=0  v(xc8.qb)={vdd}  v(xc9.q)=0  v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}

.control
save v(vdd) v(ren) v(rbl) v(q)
tran 0.02n 65n
let half = v(vdd)[0]/2

* access from REN rising
* Q crosses for the last time before REN falls. A read that never moves Q keeps
* its guard and reads as about 100 ns.
let q_up = 110n
let q_down = 150n
meas tran ren_up1 when v(ren)=half rise=1
meas tran ren_up2 when v(ren)=half rise=2
meas tran q_up    when v(q)=half cross=last from=10n to=20n
meas tran q_down  when v(q)=half cross=last from=50n to=60n
let access1_ns = (q_up - ren_up1)/1n
let access0_ns = (q_down - ren_up2)/1n
let access_ns = (access0_ns + access1_ns + abs(access0_ns - access1_ns))/2

* read values
* Q is sampled 4 ns after each REN fall, with the latch closed.
meas tran q_read1 find v(q) at=24n
meas tran q_read0 find v(q) at=64n
let bits_ok = (q_read1 gt half) + (q_read0 lt half)

* lowest RBL while the 1 is read
meas tran rbl_low min v(rbl) from=10n to=20.4n
let rbl_low_mv = rbl_low*1000

echo "access1_ns = $&access1_ns"
echo "access0_ns = $&access0_ns"
echo "access_ns = $&access_ns"
echo "bits_ok = $&bits_ok"
echo "rbl_low_mv = $&rbl_low_mv"
.endc

* col_read  drawn column slice: read of 1 and 0 into its RBL load
.include ../spice/hb_col.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* controls
* Cycle 0 reads a stored 1 at 10 ns and cycle 1 a stored 0 at 30 ns. RWL rises
* 0.3 ns after REN, as the far word's driver gives it at tt. LE follows REN, the
* read precharge stops 0.15 ns after REN and restarts 1 ns after it falls.
rle   le_src  le     50
rpre  pre_src pre_n  50
rrwl  rwl_src rwl    50
rqb   qb_src  qb     50
vle   le_src  0 pwl(0 0 10n 0 10.4n {vdd} 20n {vdd} 20.4n 0 30n 0 30.4n {vdd} 40n {vdd} 40.4n 0)
vpre  pre_src 0 pwl(0 0 10.15n 0 10.35n {vdd} 21n {vdd} 21.2n 0 30.15n 0 30.35n {vdd}
+ 41n {vdd} 41.2n 0)
vrwl  rwl_src 0 pwl(0 0 10.3n 0 10.7n {vdd} 20n {vdd} 20.4n 0 30.3n 0 30.7n {vdd} 40n {vdd} 40.4n 0)
vqb   qb_src  0 pwl(0 0 25n 0 25.2n {vdd})

* write side idle
* WEN low, the bitline precharge on, D low.
xcol vss q pre_n vss vss le rbl bl blb vdd vss hb_col
cq   q   0   20f
cbl  bl  vss {9.6f*sw_fox_cap}
cblb blb vss {9.6f*sw_fox_cap}

* RBL load
* The read stacks of the sixteen cells of the column, as in hb_bitcell: word 15
* is read, words 0 to 14 store 0 with their RWL low. The wire is the array's
* estimate.
xrd1  rbl  rwl rs1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xrd2  rs1  qb  rs2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.0588 as=0.0588 pd=0.7  ps=0.7
xrd3  rs2  rwl vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.0588 as=0.1218 pd=0.7  ps=1.42
xid1  rbl  vss ris1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3  ad=1.827  as=0.882  pd=21.3 ps=10.5
xid2  ris1 vdd ris2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3  ad=0.882  as=0.882  pd=10.5 ps=10.5
xid3  ris2 vss vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.3  ad=0.882  as=1.827  pd=10.5 ps=21.3
crbl  rbl  vss {9.6f*sw_fox_cap}

.ic v(xcol.xlatch.x)=0 v(xcol.xlatch.y)={vdd}

.control
save v(vdd) v(rwl) v(rbl) v(q)
tran 0.02n 45n
let half = v(vdd)[0]/2

* access from RWL rising
* Q crosses for the last time before RWL falls. A read that never moves Q keeps
* its guard and reads as about 100 ns.
let q_up = 110n
let q_down = 130n
meas tran rwl_up1 when v(rwl)=half rise=1
meas tran rwl_up2 when v(rwl)=half rise=2
meas tran q_up    when v(q)=half cross=last from=10n to=20n
meas tran q_down  when v(q)=half cross=last from=30n to=40n
let access1_ns = (q_up - rwl_up1)/1n
let access0_ns = (q_down - rwl_up2)/1n
let access_ns = (access0_ns + access1_ns + abs(access0_ns - access1_ns))/2

* read values, with the latch closed
meas tran q_read1 find v(q) at=24n
meas tran q_read0 find v(q) at=44n
let bits_ok = (q_read1 gt half) + (q_read0 lt half)

echo "access1_ns = $&access1_ns"
echo "access0_ns = $&access0_ns"
echo "access_ns = $&access_ns"
echo "bits_ok = $&bits_ok"
.endc

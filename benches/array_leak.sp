* array_leak  hold current of the array alone, worst of three data patterns
.include ../spice/hb_array.spice
.include ../spice/cells_ic.spice
.option gmin=1e-15 noinit
.param vhigh={vdd}

.param q_even=1 q_odd=0

* array
xarray
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
+ blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0
+ act vdd vss
+ hb_array

* supplies
vvdd vdd 0 {vdd}
varray vss 0 0

* port drivers
* Wordlines are held low and every bitline parked at VDD through 2 kohm, about a
* periphery driver's on-resistance. ACT comes from a 50 ohm source with a 0.2 ns edge.
* The operating point is solved with the footers on and every latch written, ACT
* falls at 2 ns, and VGND then rises to its hold level over the rest of the run.
vpark park 0 {vdd}
vlow  low  0 0
vact  act_src 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
ract  act_src act 50

* WWL
rwwl0  low  wwl0   2k
rwwl1  low  wwl1   2k
rwwl2  low  wwl2   2k
rwwl3  low  wwl3   2k
rwwl4  low  wwl4   2k
rwwl5  low  wwl5   2k
rwwl6  low  wwl6   2k
rwwl7  low  wwl7   2k
rwwl8  low  wwl8   2k
rwwl9  low  wwl9   2k
rwwl10 low  wwl10  2k
rwwl11 low  wwl11  2k
rwwl12 low  wwl12  2k
rwwl13 low  wwl13  2k
rwwl14 low  wwl14  2k
rwwl15 low  wwl15  2k

* RWL
rrwl0  low  rwl0   2k
rrwl1  low  rwl1   2k
rrwl2  low  rwl2   2k
rrwl3  low  rwl3   2k
rrwl4  low  rwl4   2k
rrwl5  low  rwl5   2k
rrwl6  low  rwl6   2k
rrwl7  low  rwl7   2k
rrwl8  low  rwl8   2k
rrwl9  low  rwl9   2k
rrwl10 low  rwl10  2k
rrwl11 low  rwl11  2k
rrwl12 low  rwl12  2k
rrwl13 low  rwl13  2k
rrwl14 low  rwl14  2k
rrwl15 low  rwl15  2k

* BL
rbl0  park bl0   2k
rbl1  park bl1   2k
rbl2  park bl2   2k
rbl3  park bl3   2k
rbl4  park bl4   2k
rbl5  park bl5   2k
rbl6  park bl6   2k
rbl7  park bl7   2k
rbl8  park bl8   2k
rbl9  park bl9   2k
rbl10 park bl10  2k
rbl11 park bl11  2k
rbl12 park bl12  2k
rbl13 park bl13  2k
rbl14 park bl14  2k
rbl15 park bl15  2k

* BLB
rblb0  park blb0   2k
rblb1  park blb1   2k
rblb2  park blb2   2k
rblb3  park blb3   2k
rblb4  park blb4   2k
rblb5  park blb5   2k
rblb6  park blb6   2k
rblb7  park blb7   2k
rblb8  park blb8   2k
rblb9  park blb9   2k
rblb10 park blb10  2k
rblb11 park blb11  2k
rblb12 park blb12  2k
rblb13 park blb13  2k
rblb14 park blb14  2k
rblb15 park blb15  2k

* RBL
rrbl0  park rbl0   2k
rrbl1  park rbl1   2k
rrbl2  park rbl2   2k
rrbl3  park rbl3   2k
rrbl4  park rbl4   2k
rrbl5  park rbl5   2k
rrbl6  park rbl6   2k
rrbl7  park rbl7   2k
rrbl8  park rbl8   2k
rrbl9  park rbl9   2k
rrbl10 park rbl10  2k
rrbl11 park rbl11  2k
rrbl12 park rbl12  2k
rrbl13 park rbl13  2k
rrbl14 park rbl14  2k
rrbl15 park rbl15  2k
* A save command in .control is dropped by reset, so the saves are cards.
.save v(vdd) v(act) i(varray)

.control
.include hold_patterns.spice
.endc

* ----------------------------------------------------------------------------
* cells_hold.spice  checkerboard hold point, high node of each latch
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
.ic v(xarray.xc0_0.q)={vhigh}
.ic v(xarray.xc0_1.qb)={vhigh}
.ic v(xarray.xc0_2.q)={vhigh}
.ic v(xarray.xc0_3.qb)={vhigh}
.ic v(xarray.xc0_4.q)={vhigh}
.ic v(xarray.xc0_5.qb)={vhigh}
.ic v(xarray.xc0_6.q)={vhigh}
.ic v(xarray.xc0_7.qb)={vhigh}
.ic v(xarray.xc0_8.q)={vhigh}
.ic v(xarray.xc0_9.qb)={vhigh}
.ic v(xarray.xc0_10.q)={vhigh}
.ic v(xarray.xc0_11.qb)={vhigh}
.ic v(xarray.xc0_12.q)={vhigh}
.ic v(xarray.xc0_13.qb)={vhigh}
.ic v(xarray.xc0_14.q)={vhigh}
.ic v(xarray.xc0_15.qb)={vhigh}
.ic v(xarray.xc1_0.qb)={vhigh}
.ic v(xarray.xc1_1.q)={vhigh}
.ic v(xarray.xc1_2.qb)={vhigh}
.ic v(xarray.xc1_3.q)={vhigh}
.ic v(xarray.xc1_4.qb)={vhigh}
.ic v(xarray.xc1_5.q)={vhigh}
.ic v(xarray.xc1_6.qb)={vhigh}
.ic v(xarray.xc1_7.q)={vhigh}
.ic v(xarray.xc1_8.qb)={vhigh}
.ic v(xarray.xc1_9.q)={vhigh}
.ic v(xarray.xc1_10.qb)={vhigh}
.ic v(xarray.xc1_11.q)={vhigh}
.ic v(xarray.xc1_12.qb)={vhigh}
.ic v(xarray.xc1_13.q)={vhigh}
.ic v(xarray.xc1_14.qb)={vhigh}
.ic v(xarray.xc1_15.q)={vhigh}
.ic v(xarray.xc2_0.q)={vhigh}
.ic v(xarray.xc2_1.qb)={vhigh}
.ic v(xarray.xc2_2.q)={vhigh}
.ic v(xarray.xc2_3.qb)={vhigh}
.ic v(xarray.xc2_4.q)={vhigh}
.ic v(xarray.xc2_5.qb)={vhigh}
.ic v(xarray.xc2_6.q)={vhigh}
.ic v(xarray.xc2_7.qb)={vhigh}
.ic v(xarray.xc2_8.q)={vhigh}
.ic v(xarray.xc2_9.qb)={vhigh}
.ic v(xarray.xc2_10.q)={vhigh}
.ic v(xarray.xc2_11.qb)={vhigh}
.ic v(xarray.xc2_12.q)={vhigh}
.ic v(xarray.xc2_13.qb)={vhigh}
.ic v(xarray.xc2_14.q)={vhigh}
.ic v(xarray.xc2_15.qb)={vhigh}
.ic v(xarray.xc3_0.qb)={vhigh}
.ic v(xarray.xc3_1.q)={vhigh}
.ic v(xarray.xc3_2.qb)={vhigh}
.ic v(xarray.xc3_3.q)={vhigh}
.ic v(xarray.xc3_4.qb)={vhigh}
.ic v(xarray.xc3_5.q)={vhigh}
.ic v(xarray.xc3_6.qb)={vhigh}
.ic v(xarray.xc3_7.q)={vhigh}
.ic v(xarray.xc3_8.qb)={vhigh}
.ic v(xarray.xc3_9.q)={vhigh}
.ic v(xarray.xc3_10.qb)={vhigh}
.ic v(xarray.xc3_11.q)={vhigh}
.ic v(xarray.xc3_12.qb)={vhigh}
.ic v(xarray.xc3_13.q)={vhigh}
.ic v(xarray.xc3_14.qb)={vhigh}
.ic v(xarray.xc3_15.q)={vhigh}
.ic v(xarray.xc4_0.q)={vhigh}
.ic v(xarray.xc4_1.qb)={vhigh}
.ic v(xarray.xc4_2.q)={vhigh}
.ic v(xarray.xc4_3.qb)={vhigh}
.ic v(xarray.xc4_4.q)={vhigh}
.ic v(xarray.xc4_5.qb)={vhigh}
.ic v(xarray.xc4_6.q)={vhigh}
.ic v(xarray.xc4_7.qb)={vhigh}
.ic v(xarray.xc4_8.q)={vhigh}
.ic v(xarray.xc4_9.qb)={vhigh}
.ic v(xarray.xc4_10.q)={vhigh}
.ic v(xarray.xc4_11.qb)={vhigh}
.ic v(xarray.xc4_12.q)={vhigh}
.ic v(xarray.xc4_13.qb)={vhigh}
.ic v(xarray.xc4_14.q)={vhigh}
.ic v(xarray.xc4_15.qb)={vhigh}
.ic v(xarray.xc5_0.qb)={vhigh}
.ic v(xarray.xc5_1.q)={vhigh}
.ic v(xarray.xc5_2.qb)={vhigh}
.ic v(xarray.xc5_3.q)={vhigh}
.ic v(xarray.xc5_4.qb)={vhigh}
.ic v(xarray.xc5_5.q)={vhigh}
.ic v(xarray.xc5_6.qb)={vhigh}
.ic v(xarray.xc5_7.q)={vhigh}
.ic v(xarray.xc5_8.qb)={vhigh}
.ic v(xarray.xc5_9.q)={vhigh}
.ic v(xarray.xc5_10.qb)={vhigh}
.ic v(xarray.xc5_11.q)={vhigh}
.ic v(xarray.xc5_12.qb)={vhigh}
.ic v(xarray.xc5_13.q)={vhigh}
.ic v(xarray.xc5_14.qb)={vhigh}
.ic v(xarray.xc5_15.q)={vhigh}
.ic v(xarray.xc6_0.q)={vhigh}
.ic v(xarray.xc6_1.qb)={vhigh}
.ic v(xarray.xc6_2.q)={vhigh}
.ic v(xarray.xc6_3.qb)={vhigh}
.ic v(xarray.xc6_4.q)={vhigh}
.ic v(xarray.xc6_5.qb)={vhigh}
.ic v(xarray.xc6_6.q)={vhigh}
.ic v(xarray.xc6_7.qb)={vhigh}
.ic v(xarray.xc6_8.q)={vhigh}
.ic v(xarray.xc6_9.qb)={vhigh}
.ic v(xarray.xc6_10.q)={vhigh}
.ic v(xarray.xc6_11.qb)={vhigh}
.ic v(xarray.xc6_12.q)={vhigh}
.ic v(xarray.xc6_13.qb)={vhigh}
.ic v(xarray.xc6_14.q)={vhigh}
.ic v(xarray.xc6_15.qb)={vhigh}
.ic v(xarray.xc7_0.qb)={vhigh}
.ic v(xarray.xc7_1.q)={vhigh}
.ic v(xarray.xc7_2.qb)={vhigh}
.ic v(xarray.xc7_3.q)={vhigh}
.ic v(xarray.xc7_4.qb)={vhigh}
.ic v(xarray.xc7_5.q)={vhigh}
.ic v(xarray.xc7_6.qb)={vhigh}
.ic v(xarray.xc7_7.q)={vhigh}
.ic v(xarray.xc7_8.qb)={vhigh}
.ic v(xarray.xc7_9.q)={vhigh}
.ic v(xarray.xc7_10.qb)={vhigh}
.ic v(xarray.xc7_11.q)={vhigh}
.ic v(xarray.xc7_12.qb)={vhigh}
.ic v(xarray.xc7_13.q)={vhigh}
.ic v(xarray.xc7_14.qb)={vhigh}
.ic v(xarray.xc7_15.q)={vhigh}
.ic v(xarray.xc8_0.q)={vhigh}
.ic v(xarray.xc8_1.qb)={vhigh}
.ic v(xarray.xc8_2.q)={vhigh}
.ic v(xarray.xc8_3.qb)={vhigh}
.ic v(xarray.xc8_4.q)={vhigh}
.ic v(xarray.xc8_5.qb)={vhigh}
.ic v(xarray.xc8_6.q)={vhigh}
.ic v(xarray.xc8_7.qb)={vhigh}
.ic v(xarray.xc8_8.q)={vhigh}
.ic v(xarray.xc8_9.qb)={vhigh}
.ic v(xarray.xc8_10.q)={vhigh}
.ic v(xarray.xc8_11.qb)={vhigh}
.ic v(xarray.xc8_12.q)={vhigh}
.ic v(xarray.xc8_13.qb)={vhigh}
.ic v(xarray.xc8_14.q)={vhigh}
.ic v(xarray.xc8_15.qb)={vhigh}
.ic v(xarray.xc9_0.qb)={vhigh}
.ic v(xarray.xc9_1.q)={vhigh}
.ic v(xarray.xc9_2.qb)={vhigh}
.ic v(xarray.xc9_3.q)={vhigh}
.ic v(xarray.xc9_4.qb)={vhigh}
.ic v(xarray.xc9_5.q)={vhigh}
.ic v(xarray.xc9_6.qb)={vhigh}
.ic v(xarray.xc9_7.q)={vhigh}
.ic v(xarray.xc9_8.qb)={vhigh}
.ic v(xarray.xc9_9.q)={vhigh}
.ic v(xarray.xc9_10.qb)={vhigh}
.ic v(xarray.xc9_11.q)={vhigh}
.ic v(xarray.xc9_12.qb)={vhigh}
.ic v(xarray.xc9_13.q)={vhigh}
.ic v(xarray.xc9_14.qb)={vhigh}
.ic v(xarray.xc9_15.q)={vhigh}
.ic v(xarray.xc10_0.q)={vhigh}
.ic v(xarray.xc10_1.qb)={vhigh}
.ic v(xarray.xc10_2.q)={vhigh}
.ic v(xarray.xc10_3.qb)={vhigh}
.ic v(xarray.xc10_4.q)={vhigh}
.ic v(xarray.xc10_5.qb)={vhigh}
.ic v(xarray.xc10_6.q)={vhigh}
.ic v(xarray.xc10_7.qb)={vhigh}
.ic v(xarray.xc10_8.q)={vhigh}
.ic v(xarray.xc10_9.qb)={vhigh}
.ic v(xarray.xc10_10.q)={vhigh}
.ic v(xarray.xc10_11.qb)={vhigh}
.ic v(xarray.xc10_12.q)={vhigh}
.ic v(xarray.xc10_13.qb)={vhigh}
.ic v(xarray.xc10_14.q)={vhigh}
.ic v(xarray.xc10_15.qb)={vhigh}
.ic v(xarray.xc11_0.qb)={vhigh}
.ic v(xarray.xc11_1.q)={vhigh}
.ic v(xarray.xc11_2.qb)={vhigh}
.ic v(xarray.xc11_3.q)={vhigh}
.ic v(xarray.xc11_4.qb)={vhigh}
.ic v(xarray.xc11_5.q)={vhigh}
.ic v(xarray.xc11_6.qb)={vhigh}
.ic v(xarray.xc11_7.q)={vhigh}
.ic v(xarray.xc11_8.qb)={vhigh}
.ic v(xarray.xc11_9.q)={vhigh}
.ic v(xarray.xc11_10.qb)={vhigh}
.ic v(xarray.xc11_11.q)={vhigh}
.ic v(xarray.xc11_12.qb)={vhigh}
.ic v(xarray.xc11_13.q)={vhigh}
.ic v(xarray.xc11_14.qb)={vhigh}
.ic v(xarray.xc11_15.q)={vhigh}
.ic v(xarray.xc12_0.q)={vhigh}
.ic v(xarray.xc12_1.qb)={vhigh}
.ic v(xarray.xc12_2.q)={vhigh}
.ic v(xarray.xc12_3.qb)={vhigh}
.ic v(xarray.xc12_4.q)={vhigh}
.ic v(xarray.xc12_5.qb)={vhigh}
.ic v(xarray.xc12_6.q)={vhigh}
.ic v(xarray.xc12_7.qb)={vhigh}
.ic v(xarray.xc12_8.q)={vhigh}
.ic v(xarray.xc12_9.qb)={vhigh}
.ic v(xarray.xc12_10.q)={vhigh}
.ic v(xarray.xc12_11.qb)={vhigh}
.ic v(xarray.xc12_12.q)={vhigh}
.ic v(xarray.xc12_13.qb)={vhigh}
.ic v(xarray.xc12_14.q)={vhigh}
.ic v(xarray.xc12_15.qb)={vhigh}
.ic v(xarray.xc13_0.qb)={vhigh}
.ic v(xarray.xc13_1.q)={vhigh}
.ic v(xarray.xc13_2.qb)={vhigh}
.ic v(xarray.xc13_3.q)={vhigh}
.ic v(xarray.xc13_4.qb)={vhigh}
.ic v(xarray.xc13_5.q)={vhigh}
.ic v(xarray.xc13_6.qb)={vhigh}
.ic v(xarray.xc13_7.q)={vhigh}
.ic v(xarray.xc13_8.qb)={vhigh}
.ic v(xarray.xc13_9.q)={vhigh}
.ic v(xarray.xc13_10.qb)={vhigh}
.ic v(xarray.xc13_11.q)={vhigh}
.ic v(xarray.xc13_12.qb)={vhigh}
.ic v(xarray.xc13_13.q)={vhigh}
.ic v(xarray.xc13_14.qb)={vhigh}
.ic v(xarray.xc13_15.q)={vhigh}
.ic v(xarray.xc14_0.q)={vhigh}
.ic v(xarray.xc14_1.qb)={vhigh}
.ic v(xarray.xc14_2.q)={vhigh}
.ic v(xarray.xc14_3.qb)={vhigh}
.ic v(xarray.xc14_4.q)={vhigh}
.ic v(xarray.xc14_5.qb)={vhigh}
.ic v(xarray.xc14_6.q)={vhigh}
.ic v(xarray.xc14_7.qb)={vhigh}
.ic v(xarray.xc14_8.q)={vhigh}
.ic v(xarray.xc14_9.qb)={vhigh}
.ic v(xarray.xc14_10.q)={vhigh}
.ic v(xarray.xc14_11.qb)={vhigh}
.ic v(xarray.xc14_12.q)={vhigh}
.ic v(xarray.xc14_13.qb)={vhigh}
.ic v(xarray.xc14_14.q)={vhigh}
.ic v(xarray.xc14_15.qb)={vhigh}
.ic v(xarray.xc15_0.qb)={vhigh}
.ic v(xarray.xc15_1.q)={vhigh}
.ic v(xarray.xc15_2.qb)={vhigh}
.ic v(xarray.xc15_3.q)={vhigh}
.ic v(xarray.xc15_4.qb)={vhigh}
.ic v(xarray.xc15_5.q)={vhigh}
.ic v(xarray.xc15_6.qb)={vhigh}
.ic v(xarray.xc15_7.q)={vhigh}
.ic v(xarray.xc15_8.qb)={vhigh}
.ic v(xarray.xc15_9.q)={vhigh}
.ic v(xarray.xc15_10.qb)={vhigh}
.ic v(xarray.xc15_11.q)={vhigh}
.ic v(xarray.xc15_12.qb)={vhigh}
.ic v(xarray.xc15_13.q)={vhigh}
.ic v(xarray.xc15_14.qb)={vhigh}
.ic v(xarray.xc15_15.q)={vhigh}

* nodes that cells_retained.spice reads
.save v(xarray.vgnd0) v(xarray.xc0_0.q) v(xarray.xc0_0.qb) v(xarray.xc0_1.q) v(xarray.xc0_1.qb) v(xarray.xc0_2.q) v(xarray.xc0_2.qb) v(xarray.xc0_3.q) v(xarray.xc0_3.qb) v(xarray.xc0_4.q) v(xarray.xc0_4.qb) v(xarray.xc0_5.q) v(xarray.xc0_5.qb) v(xarray.xc0_6.q) v(xarray.xc0_6.qb) v(xarray.xc0_7.q) v(xarray.xc0_7.qb) v(xarray.xc0_8.q) v(xarray.xc0_8.qb) v(xarray.xc0_9.q) v(xarray.xc0_9.qb) v(xarray.xc0_10.q) v(xarray.xc0_10.qb) v(xarray.xc0_11.q) v(xarray.xc0_11.qb) v(xarray.xc0_12.q) v(xarray.xc0_12.qb) v(xarray.xc0_13.q) v(xarray.xc0_13.qb) v(xarray.xc0_14.q) v(xarray.xc0_14.qb) v(xarray.xc0_15.q) v(xarray.xc0_15.qb)
.save v(xarray.vgnd1) v(xarray.xc1_0.q) v(xarray.xc1_0.qb) v(xarray.xc1_1.q) v(xarray.xc1_1.qb) v(xarray.xc1_2.q) v(xarray.xc1_2.qb) v(xarray.xc1_3.q) v(xarray.xc1_3.qb) v(xarray.xc1_4.q) v(xarray.xc1_4.qb) v(xarray.xc1_5.q) v(xarray.xc1_5.qb) v(xarray.xc1_6.q) v(xarray.xc1_6.qb) v(xarray.xc1_7.q) v(xarray.xc1_7.qb) v(xarray.xc1_8.q) v(xarray.xc1_8.qb) v(xarray.xc1_9.q) v(xarray.xc1_9.qb) v(xarray.xc1_10.q) v(xarray.xc1_10.qb) v(xarray.xc1_11.q) v(xarray.xc1_11.qb) v(xarray.xc1_12.q) v(xarray.xc1_12.qb) v(xarray.xc1_13.q) v(xarray.xc1_13.qb) v(xarray.xc1_14.q) v(xarray.xc1_14.qb) v(xarray.xc1_15.q) v(xarray.xc1_15.qb)
.save v(xarray.vgnd2) v(xarray.xc2_0.q) v(xarray.xc2_0.qb) v(xarray.xc2_1.q) v(xarray.xc2_1.qb) v(xarray.xc2_2.q) v(xarray.xc2_2.qb) v(xarray.xc2_3.q) v(xarray.xc2_3.qb) v(xarray.xc2_4.q) v(xarray.xc2_4.qb) v(xarray.xc2_5.q) v(xarray.xc2_5.qb) v(xarray.xc2_6.q) v(xarray.xc2_6.qb) v(xarray.xc2_7.q) v(xarray.xc2_7.qb) v(xarray.xc2_8.q) v(xarray.xc2_8.qb) v(xarray.xc2_9.q) v(xarray.xc2_9.qb) v(xarray.xc2_10.q) v(xarray.xc2_10.qb) v(xarray.xc2_11.q) v(xarray.xc2_11.qb) v(xarray.xc2_12.q) v(xarray.xc2_12.qb) v(xarray.xc2_13.q) v(xarray.xc2_13.qb) v(xarray.xc2_14.q) v(xarray.xc2_14.qb) v(xarray.xc2_15.q) v(xarray.xc2_15.qb)
.save v(xarray.vgnd3) v(xarray.xc3_0.q) v(xarray.xc3_0.qb) v(xarray.xc3_1.q) v(xarray.xc3_1.qb) v(xarray.xc3_2.q) v(xarray.xc3_2.qb) v(xarray.xc3_3.q) v(xarray.xc3_3.qb) v(xarray.xc3_4.q) v(xarray.xc3_4.qb) v(xarray.xc3_5.q) v(xarray.xc3_5.qb) v(xarray.xc3_6.q) v(xarray.xc3_6.qb) v(xarray.xc3_7.q) v(xarray.xc3_7.qb) v(xarray.xc3_8.q) v(xarray.xc3_8.qb) v(xarray.xc3_9.q) v(xarray.xc3_9.qb) v(xarray.xc3_10.q) v(xarray.xc3_10.qb) v(xarray.xc3_11.q) v(xarray.xc3_11.qb) v(xarray.xc3_12.q) v(xarray.xc3_12.qb) v(xarray.xc3_13.q) v(xarray.xc3_13.qb) v(xarray.xc3_14.q) v(xarray.xc3_14.qb) v(xarray.xc3_15.q) v(xarray.xc3_15.qb)
.save v(xarray.vgnd4) v(xarray.xc4_0.q) v(xarray.xc4_0.qb) v(xarray.xc4_1.q) v(xarray.xc4_1.qb) v(xarray.xc4_2.q) v(xarray.xc4_2.qb) v(xarray.xc4_3.q) v(xarray.xc4_3.qb) v(xarray.xc4_4.q) v(xarray.xc4_4.qb) v(xarray.xc4_5.q) v(xarray.xc4_5.qb) v(xarray.xc4_6.q) v(xarray.xc4_6.qb) v(xarray.xc4_7.q) v(xarray.xc4_7.qb) v(xarray.xc4_8.q) v(xarray.xc4_8.qb) v(xarray.xc4_9.q) v(xarray.xc4_9.qb) v(xarray.xc4_10.q) v(xarray.xc4_10.qb) v(xarray.xc4_11.q) v(xarray.xc4_11.qb) v(xarray.xc4_12.q) v(xarray.xc4_12.qb) v(xarray.xc4_13.q) v(xarray.xc4_13.qb) v(xarray.xc4_14.q) v(xarray.xc4_14.qb) v(xarray.xc4_15.q) v(xarray.xc4_15.qb)
.save v(xarray.vgnd5) v(xarray.xc5_0.q) v(xarray.xc5_0.qb) v(xarray.xc5_1.q) v(xarray.xc5_1.qb) v(xarray.xc5_2.q) v(xarray.xc5_2.qb) v(xarray.xc5_3.q) v(xarray.xc5_3.qb) v(xarray.xc5_4.q) v(xarray.xc5_4.qb) v(xarray.xc5_5.q) v(xarray.xc5_5.qb) v(xarray.xc5_6.q) v(xarray.xc5_6.qb) v(xarray.xc5_7.q) v(xarray.xc5_7.qb) v(xarray.xc5_8.q) v(xarray.xc5_8.qb) v(xarray.xc5_9.q) v(xarray.xc5_9.qb) v(xarray.xc5_10.q) v(xarray.xc5_10.qb) v(xarray.xc5_11.q) v(xarray.xc5_11.qb) v(xarray.xc5_12.q) v(xarray.xc5_12.qb) v(xarray.xc5_13.q) v(xarray.xc5_13.qb) v(xarray.xc5_14.q) v(xarray.xc5_14.qb) v(xarray.xc5_15.q) v(xarray.xc5_15.qb)
.save v(xarray.vgnd6) v(xarray.xc6_0.q) v(xarray.xc6_0.qb) v(xarray.xc6_1.q) v(xarray.xc6_1.qb) v(xarray.xc6_2.q) v(xarray.xc6_2.qb) v(xarray.xc6_3.q) v(xarray.xc6_3.qb) v(xarray.xc6_4.q) v(xarray.xc6_4.qb) v(xarray.xc6_5.q) v(xarray.xc6_5.qb) v(xarray.xc6_6.q) v(xarray.xc6_6.qb) v(xarray.xc6_7.q) v(xarray.xc6_7.qb) v(xarray.xc6_8.q) v(xarray.xc6_8.qb) v(xarray.xc6_9.q) v(xarray.xc6_9.qb) v(xarray.xc6_10.q) v(xarray.xc6_10.qb) v(xarray.xc6_11.q) v(xarray.xc6_11.qb) v(xarray.xc6_12.q) v(xarray.xc6_12.qb) v(xarray.xc6_13.q) v(xarray.xc6_13.qb) v(xarray.xc6_14.q) v(xarray.xc6_14.qb) v(xarray.xc6_15.q) v(xarray.xc6_15.qb)
.save v(xarray.vgnd7) v(xarray.xc7_0.q) v(xarray.xc7_0.qb) v(xarray.xc7_1.q) v(xarray.xc7_1.qb) v(xarray.xc7_2.q) v(xarray.xc7_2.qb) v(xarray.xc7_3.q) v(xarray.xc7_3.qb) v(xarray.xc7_4.q) v(xarray.xc7_4.qb) v(xarray.xc7_5.q) v(xarray.xc7_5.qb) v(xarray.xc7_6.q) v(xarray.xc7_6.qb) v(xarray.xc7_7.q) v(xarray.xc7_7.qb) v(xarray.xc7_8.q) v(xarray.xc7_8.qb) v(xarray.xc7_9.q) v(xarray.xc7_9.qb) v(xarray.xc7_10.q) v(xarray.xc7_10.qb) v(xarray.xc7_11.q) v(xarray.xc7_11.qb) v(xarray.xc7_12.q) v(xarray.xc7_12.qb) v(xarray.xc7_13.q) v(xarray.xc7_13.qb) v(xarray.xc7_14.q) v(xarray.xc7_14.qb) v(xarray.xc7_15.q) v(xarray.xc7_15.qb)
.save v(xarray.vgnd8) v(xarray.xc8_0.q) v(xarray.xc8_0.qb) v(xarray.xc8_1.q) v(xarray.xc8_1.qb) v(xarray.xc8_2.q) v(xarray.xc8_2.qb) v(xarray.xc8_3.q) v(xarray.xc8_3.qb) v(xarray.xc8_4.q) v(xarray.xc8_4.qb) v(xarray.xc8_5.q) v(xarray.xc8_5.qb) v(xarray.xc8_6.q) v(xarray.xc8_6.qb) v(xarray.xc8_7.q) v(xarray.xc8_7.qb) v(xarray.xc8_8.q) v(xarray.xc8_8.qb) v(xarray.xc8_9.q) v(xarray.xc8_9.qb) v(xarray.xc8_10.q) v(xarray.xc8_10.qb) v(xarray.xc8_11.q) v(xarray.xc8_11.qb) v(xarray.xc8_12.q) v(xarray.xc8_12.qb) v(xarray.xc8_13.q) v(xarray.xc8_13.qb) v(xarray.xc8_14.q) v(xarray.xc8_14.qb) v(xarray.xc8_15.q) v(xarray.xc8_15.qb)
.save v(xarray.vgnd9) v(xarray.xc9_0.q) v(xarray.xc9_0.qb) v(xarray.xc9_1.q) v(xarray.xc9_1.qb) v(xarray.xc9_2.q) v(xarray.xc9_2.qb) v(xarray.xc9_3.q) v(xarray.xc9_3.qb) v(xarray.xc9_4.q) v(xarray.xc9_4.qb) v(xarray.xc9_5.q) v(xarray.xc9_5.qb) v(xarray.xc9_6.q) v(xarray.xc9_6.qb) v(xarray.xc9_7.q) v(xarray.xc9_7.qb) v(xarray.xc9_8.q) v(xarray.xc9_8.qb) v(xarray.xc9_9.q) v(xarray.xc9_9.qb) v(xarray.xc9_10.q) v(xarray.xc9_10.qb) v(xarray.xc9_11.q) v(xarray.xc9_11.qb) v(xarray.xc9_12.q) v(xarray.xc9_12.qb) v(xarray.xc9_13.q) v(xarray.xc9_13.qb) v(xarray.xc9_14.q) v(xarray.xc9_14.qb) v(xarray.xc9_15.q) v(xarray.xc9_15.qb)
.save v(xarray.vgnd10) v(xarray.xc10_0.q) v(xarray.xc10_0.qb) v(xarray.xc10_1.q) v(xarray.xc10_1.qb) v(xarray.xc10_2.q) v(xarray.xc10_2.qb) v(xarray.xc10_3.q) v(xarray.xc10_3.qb) v(xarray.xc10_4.q) v(xarray.xc10_4.qb) v(xarray.xc10_5.q) v(xarray.xc10_5.qb) v(xarray.xc10_6.q) v(xarray.xc10_6.qb) v(xarray.xc10_7.q) v(xarray.xc10_7.qb) v(xarray.xc10_8.q) v(xarray.xc10_8.qb) v(xarray.xc10_9.q) v(xarray.xc10_9.qb) v(xarray.xc10_10.q) v(xarray.xc10_10.qb) v(xarray.xc10_11.q) v(xarray.xc10_11.qb) v(xarray.xc10_12.q) v(xarray.xc10_12.qb) v(xarray.xc10_13.q) v(xarray.xc10_13.qb) v(xarray.xc10_14.q) v(xarray.xc10_14.qb) v(xarray.xc10_15.q) v(xarray.xc10_15.qb)
.save v(xarray.vgnd11) v(xarray.xc11_0.q) v(xarray.xc11_0.qb) v(xarray.xc11_1.q) v(xarray.xc11_1.qb) v(xarray.xc11_2.q) v(xarray.xc11_2.qb) v(xarray.xc11_3.q) v(xarray.xc11_3.qb) v(xarray.xc11_4.q) v(xarray.xc11_4.qb) v(xarray.xc11_5.q) v(xarray.xc11_5.qb) v(xarray.xc11_6.q) v(xarray.xc11_6.qb) v(xarray.xc11_7.q) v(xarray.xc11_7.qb) v(xarray.xc11_8.q) v(xarray.xc11_8.qb) v(xarray.xc11_9.q) v(xarray.xc11_9.qb) v(xarray.xc11_10.q) v(xarray.xc11_10.qb) v(xarray.xc11_11.q) v(xarray.xc11_11.qb) v(xarray.xc11_12.q) v(xarray.xc11_12.qb) v(xarray.xc11_13.q) v(xarray.xc11_13.qb) v(xarray.xc11_14.q) v(xarray.xc11_14.qb) v(xarray.xc11_15.q) v(xarray.xc11_15.qb)
.save v(xarray.vgnd12) v(xarray.xc12_0.q) v(xarray.xc12_0.qb) v(xarray.xc12_1.q) v(xarray.xc12_1.qb) v(xarray.xc12_2.q) v(xarray.xc12_2.qb) v(xarray.xc12_3.q) v(xarray.xc12_3.qb) v(xarray.xc12_4.q) v(xarray.xc12_4.qb) v(xarray.xc12_5.q) v(xarray.xc12_5.qb) v(xarray.xc12_6.q) v(xarray.xc12_6.qb) v(xarray.xc12_7.q) v(xarray.xc12_7.qb) v(xarray.xc12_8.q) v(xarray.xc12_8.qb) v(xarray.xc12_9.q) v(xarray.xc12_9.qb) v(xarray.xc12_10.q) v(xarray.xc12_10.qb) v(xarray.xc12_11.q) v(xarray.xc12_11.qb) v(xarray.xc12_12.q) v(xarray.xc12_12.qb) v(xarray.xc12_13.q) v(xarray.xc12_13.qb) v(xarray.xc12_14.q) v(xarray.xc12_14.qb) v(xarray.xc12_15.q) v(xarray.xc12_15.qb)
.save v(xarray.vgnd13) v(xarray.xc13_0.q) v(xarray.xc13_0.qb) v(xarray.xc13_1.q) v(xarray.xc13_1.qb) v(xarray.xc13_2.q) v(xarray.xc13_2.qb) v(xarray.xc13_3.q) v(xarray.xc13_3.qb) v(xarray.xc13_4.q) v(xarray.xc13_4.qb) v(xarray.xc13_5.q) v(xarray.xc13_5.qb) v(xarray.xc13_6.q) v(xarray.xc13_6.qb) v(xarray.xc13_7.q) v(xarray.xc13_7.qb) v(xarray.xc13_8.q) v(xarray.xc13_8.qb) v(xarray.xc13_9.q) v(xarray.xc13_9.qb) v(xarray.xc13_10.q) v(xarray.xc13_10.qb) v(xarray.xc13_11.q) v(xarray.xc13_11.qb) v(xarray.xc13_12.q) v(xarray.xc13_12.qb) v(xarray.xc13_13.q) v(xarray.xc13_13.qb) v(xarray.xc13_14.q) v(xarray.xc13_14.qb) v(xarray.xc13_15.q) v(xarray.xc13_15.qb)
.save v(xarray.vgnd14) v(xarray.xc14_0.q) v(xarray.xc14_0.qb) v(xarray.xc14_1.q) v(xarray.xc14_1.qb) v(xarray.xc14_2.q) v(xarray.xc14_2.qb) v(xarray.xc14_3.q) v(xarray.xc14_3.qb) v(xarray.xc14_4.q) v(xarray.xc14_4.qb) v(xarray.xc14_5.q) v(xarray.xc14_5.qb) v(xarray.xc14_6.q) v(xarray.xc14_6.qb) v(xarray.xc14_7.q) v(xarray.xc14_7.qb) v(xarray.xc14_8.q) v(xarray.xc14_8.qb) v(xarray.xc14_9.q) v(xarray.xc14_9.qb) v(xarray.xc14_10.q) v(xarray.xc14_10.qb) v(xarray.xc14_11.q) v(xarray.xc14_11.qb) v(xarray.xc14_12.q) v(xarray.xc14_12.qb) v(xarray.xc14_13.q) v(xarray.xc14_13.qb) v(xarray.xc14_14.q) v(xarray.xc14_14.qb) v(xarray.xc14_15.q) v(xarray.xc14_15.qb)
.save v(xarray.vgnd15) v(xarray.xc15_0.q) v(xarray.xc15_0.qb) v(xarray.xc15_1.q) v(xarray.xc15_1.qb) v(xarray.xc15_2.q) v(xarray.xc15_2.qb) v(xarray.xc15_3.q) v(xarray.xc15_3.qb) v(xarray.xc15_4.q) v(xarray.xc15_4.qb) v(xarray.xc15_5.q) v(xarray.xc15_5.qb) v(xarray.xc15_6.q) v(xarray.xc15_6.qb) v(xarray.xc15_7.q) v(xarray.xc15_7.qb) v(xarray.xc15_8.q) v(xarray.xc15_8.qb) v(xarray.xc15_9.q) v(xarray.xc15_9.qb) v(xarray.xc15_10.q) v(xarray.xc15_10.qb) v(xarray.xc15_11.q) v(xarray.xc15_11.qb) v(xarray.xc15_12.q) v(xarray.xc15_12.qb) v(xarray.xc15_13.q) v(xarray.xc15_13.qb) v(xarray.xc15_14.q) v(xarray.xc15_14.qb) v(xarray.xc15_15.q) v(xarray.xc15_15.qb)

* ----------------------------------------------------------------------------
* cells_hold.spice  checkerboard hold point, high node of each latch
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
bstart_array_xc0_0_q xarray.xc0_0.q 0 i = (1 - u(time))*(v(xarray.xc0_0.q) - {vhigh})
bstart_array_xc0_1_qb xarray.xc0_1.qb 0 i = (1 - u(time))*(v(xarray.xc0_1.qb) - {vhigh})
bstart_array_xc0_2_q xarray.xc0_2.q 0 i = (1 - u(time))*(v(xarray.xc0_2.q) - {vhigh})
bstart_array_xc0_3_qb xarray.xc0_3.qb 0 i = (1 - u(time))*(v(xarray.xc0_3.qb) - {vhigh})
bstart_array_xc0_4_q xarray.xc0_4.q 0 i = (1 - u(time))*(v(xarray.xc0_4.q) - {vhigh})
bstart_array_xc0_5_qb xarray.xc0_5.qb 0 i = (1 - u(time))*(v(xarray.xc0_5.qb) - {vhigh})
bstart_array_xc0_6_q xarray.xc0_6.q 0 i = (1 - u(time))*(v(xarray.xc0_6.q) - {vhigh})
bstart_array_xc0_7_qb xarray.xc0_7.qb 0 i = (1 - u(time))*(v(xarray.xc0_7.qb) - {vhigh})
bstart_array_xc0_8_q xarray.xc0_8.q 0 i = (1 - u(time))*(v(xarray.xc0_8.q) - {vhigh})
bstart_array_xc0_9_qb xarray.xc0_9.qb 0 i = (1 - u(time))*(v(xarray.xc0_9.qb) - {vhigh})
bstart_array_xc0_10_q xarray.xc0_10.q 0 i = (1 - u(time))*(v(xarray.xc0_10.q) - {vhigh})
bstart_array_xc0_11_qb xarray.xc0_11.qb 0 i = (1 - u(time))*(v(xarray.xc0_11.qb) - {vhigh})
bstart_array_xc0_12_q xarray.xc0_12.q 0 i = (1 - u(time))*(v(xarray.xc0_12.q) - {vhigh})
bstart_array_xc0_13_qb xarray.xc0_13.qb 0 i = (1 - u(time))*(v(xarray.xc0_13.qb) - {vhigh})
bstart_array_xc0_14_q xarray.xc0_14.q 0 i = (1 - u(time))*(v(xarray.xc0_14.q) - {vhigh})
bstart_array_xc0_15_qb xarray.xc0_15.qb 0 i = (1 - u(time))*(v(xarray.xc0_15.qb) - {vhigh})
bstart_array_xc1_0_qb xarray.xc1_0.qb 0 i = (1 - u(time))*(v(xarray.xc1_0.qb) - {vhigh})
bstart_array_xc1_1_q xarray.xc1_1.q 0 i = (1 - u(time))*(v(xarray.xc1_1.q) - {vhigh})
bstart_array_xc1_2_qb xarray.xc1_2.qb 0 i = (1 - u(time))*(v(xarray.xc1_2.qb) - {vhigh})
bstart_array_xc1_3_q xarray.xc1_3.q 0 i = (1 - u(time))*(v(xarray.xc1_3.q) - {vhigh})
bstart_array_xc1_4_qb xarray.xc1_4.qb 0 i = (1 - u(time))*(v(xarray.xc1_4.qb) - {vhigh})
bstart_array_xc1_5_q xarray.xc1_5.q 0 i = (1 - u(time))*(v(xarray.xc1_5.q) - {vhigh})
bstart_array_xc1_6_qb xarray.xc1_6.qb 0 i = (1 - u(time))*(v(xarray.xc1_6.qb) - {vhigh})
bstart_array_xc1_7_q xarray.xc1_7.q 0 i = (1 - u(time))*(v(xarray.xc1_7.q) - {vhigh})
bstart_array_xc1_8_qb xarray.xc1_8.qb 0 i = (1 - u(time))*(v(xarray.xc1_8.qb) - {vhigh})
bstart_array_xc1_9_q xarray.xc1_9.q 0 i = (1 - u(time))*(v(xarray.xc1_9.q) - {vhigh})
bstart_array_xc1_10_qb xarray.xc1_10.qb 0 i = (1 - u(time))*(v(xarray.xc1_10.qb) - {vhigh})
bstart_array_xc1_11_q xarray.xc1_11.q 0 i = (1 - u(time))*(v(xarray.xc1_11.q) - {vhigh})
bstart_array_xc1_12_qb xarray.xc1_12.qb 0 i = (1 - u(time))*(v(xarray.xc1_12.qb) - {vhigh})
bstart_array_xc1_13_q xarray.xc1_13.q 0 i = (1 - u(time))*(v(xarray.xc1_13.q) - {vhigh})
bstart_array_xc1_14_qb xarray.xc1_14.qb 0 i = (1 - u(time))*(v(xarray.xc1_14.qb) - {vhigh})
bstart_array_xc1_15_q xarray.xc1_15.q 0 i = (1 - u(time))*(v(xarray.xc1_15.q) - {vhigh})
bstart_array_xc2_0_q xarray.xc2_0.q 0 i = (1 - u(time))*(v(xarray.xc2_0.q) - {vhigh})
bstart_array_xc2_1_qb xarray.xc2_1.qb 0 i = (1 - u(time))*(v(xarray.xc2_1.qb) - {vhigh})
bstart_array_xc2_2_q xarray.xc2_2.q 0 i = (1 - u(time))*(v(xarray.xc2_2.q) - {vhigh})
bstart_array_xc2_3_qb xarray.xc2_3.qb 0 i = (1 - u(time))*(v(xarray.xc2_3.qb) - {vhigh})
bstart_array_xc2_4_q xarray.xc2_4.q 0 i = (1 - u(time))*(v(xarray.xc2_4.q) - {vhigh})
bstart_array_xc2_5_qb xarray.xc2_5.qb 0 i = (1 - u(time))*(v(xarray.xc2_5.qb) - {vhigh})
bstart_array_xc2_6_q xarray.xc2_6.q 0 i = (1 - u(time))*(v(xarray.xc2_6.q) - {vhigh})
bstart_array_xc2_7_qb xarray.xc2_7.qb 0 i = (1 - u(time))*(v(xarray.xc2_7.qb) - {vhigh})
bstart_array_xc2_8_q xarray.xc2_8.q 0 i = (1 - u(time))*(v(xarray.xc2_8.q) - {vhigh})
bstart_array_xc2_9_qb xarray.xc2_9.qb 0 i = (1 - u(time))*(v(xarray.xc2_9.qb) - {vhigh})
bstart_array_xc2_10_q xarray.xc2_10.q 0 i = (1 - u(time))*(v(xarray.xc2_10.q) - {vhigh})
bstart_array_xc2_11_qb xarray.xc2_11.qb 0 i = (1 - u(time))*(v(xarray.xc2_11.qb) - {vhigh})
bstart_array_xc2_12_q xarray.xc2_12.q 0 i = (1 - u(time))*(v(xarray.xc2_12.q) - {vhigh})
bstart_array_xc2_13_qb xarray.xc2_13.qb 0 i = (1 - u(time))*(v(xarray.xc2_13.qb) - {vhigh})
bstart_array_xc2_14_q xarray.xc2_14.q 0 i = (1 - u(time))*(v(xarray.xc2_14.q) - {vhigh})
bstart_array_xc2_15_qb xarray.xc2_15.qb 0 i = (1 - u(time))*(v(xarray.xc2_15.qb) - {vhigh})
bstart_array_xc3_0_qb xarray.xc3_0.qb 0 i = (1 - u(time))*(v(xarray.xc3_0.qb) - {vhigh})
bstart_array_xc3_1_q xarray.xc3_1.q 0 i = (1 - u(time))*(v(xarray.xc3_1.q) - {vhigh})
bstart_array_xc3_2_qb xarray.xc3_2.qb 0 i = (1 - u(time))*(v(xarray.xc3_2.qb) - {vhigh})
bstart_array_xc3_3_q xarray.xc3_3.q 0 i = (1 - u(time))*(v(xarray.xc3_3.q) - {vhigh})
bstart_array_xc3_4_qb xarray.xc3_4.qb 0 i = (1 - u(time))*(v(xarray.xc3_4.qb) - {vhigh})
bstart_array_xc3_5_q xarray.xc3_5.q 0 i = (1 - u(time))*(v(xarray.xc3_5.q) - {vhigh})
bstart_array_xc3_6_qb xarray.xc3_6.qb 0 i = (1 - u(time))*(v(xarray.xc3_6.qb) - {vhigh})
bstart_array_xc3_7_q xarray.xc3_7.q 0 i = (1 - u(time))*(v(xarray.xc3_7.q) - {vhigh})
bstart_array_xc3_8_qb xarray.xc3_8.qb 0 i = (1 - u(time))*(v(xarray.xc3_8.qb) - {vhigh})
bstart_array_xc3_9_q xarray.xc3_9.q 0 i = (1 - u(time))*(v(xarray.xc3_9.q) - {vhigh})
bstart_array_xc3_10_qb xarray.xc3_10.qb 0 i = (1 - u(time))*(v(xarray.xc3_10.qb) - {vhigh})
bstart_array_xc3_11_q xarray.xc3_11.q 0 i = (1 - u(time))*(v(xarray.xc3_11.q) - {vhigh})
bstart_array_xc3_12_qb xarray.xc3_12.qb 0 i = (1 - u(time))*(v(xarray.xc3_12.qb) - {vhigh})
bstart_array_xc3_13_q xarray.xc3_13.q 0 i = (1 - u(time))*(v(xarray.xc3_13.q) - {vhigh})
bstart_array_xc3_14_qb xarray.xc3_14.qb 0 i = (1 - u(time))*(v(xarray.xc3_14.qb) - {vhigh})
bstart_array_xc3_15_q xarray.xc3_15.q 0 i = (1 - u(time))*(v(xarray.xc3_15.q) - {vhigh})
bstart_array_xc4_0_q xarray.xc4_0.q 0 i = (1 - u(time))*(v(xarray.xc4_0.q) - {vhigh})
bstart_array_xc4_1_qb xarray.xc4_1.qb 0 i = (1 - u(time))*(v(xarray.xc4_1.qb) - {vhigh})
bstart_array_xc4_2_q xarray.xc4_2.q 0 i = (1 - u(time))*(v(xarray.xc4_2.q) - {vhigh})
bstart_array_xc4_3_qb xarray.xc4_3.qb 0 i = (1 - u(time))*(v(xarray.xc4_3.qb) - {vhigh})
bstart_array_xc4_4_q xarray.xc4_4.q 0 i = (1 - u(time))*(v(xarray.xc4_4.q) - {vhigh})
bstart_array_xc4_5_qb xarray.xc4_5.qb 0 i = (1 - u(time))*(v(xarray.xc4_5.qb) - {vhigh})
bstart_array_xc4_6_q xarray.xc4_6.q 0 i = (1 - u(time))*(v(xarray.xc4_6.q) - {vhigh})
bstart_array_xc4_7_qb xarray.xc4_7.qb 0 i = (1 - u(time))*(v(xarray.xc4_7.qb) - {vhigh})
bstart_array_xc4_8_q xarray.xc4_8.q 0 i = (1 - u(time))*(v(xarray.xc4_8.q) - {vhigh})
bstart_array_xc4_9_qb xarray.xc4_9.qb 0 i = (1 - u(time))*(v(xarray.xc4_9.qb) - {vhigh})
bstart_array_xc4_10_q xarray.xc4_10.q 0 i = (1 - u(time))*(v(xarray.xc4_10.q) - {vhigh})
bstart_array_xc4_11_qb xarray.xc4_11.qb 0 i = (1 - u(time))*(v(xarray.xc4_11.qb) - {vhigh})
bstart_array_xc4_12_q xarray.xc4_12.q 0 i = (1 - u(time))*(v(xarray.xc4_12.q) - {vhigh})
bstart_array_xc4_13_qb xarray.xc4_13.qb 0 i = (1 - u(time))*(v(xarray.xc4_13.qb) - {vhigh})
bstart_array_xc4_14_q xarray.xc4_14.q 0 i = (1 - u(time))*(v(xarray.xc4_14.q) - {vhigh})
bstart_array_xc4_15_qb xarray.xc4_15.qb 0 i = (1 - u(time))*(v(xarray.xc4_15.qb) - {vhigh})
bstart_array_xc5_0_qb xarray.xc5_0.qb 0 i = (1 - u(time))*(v(xarray.xc5_0.qb) - {vhigh})
bstart_array_xc5_1_q xarray.xc5_1.q 0 i = (1 - u(time))*(v(xarray.xc5_1.q) - {vhigh})
bstart_array_xc5_2_qb xarray.xc5_2.qb 0 i = (1 - u(time))*(v(xarray.xc5_2.qb) - {vhigh})
bstart_array_xc5_3_q xarray.xc5_3.q 0 i = (1 - u(time))*(v(xarray.xc5_3.q) - {vhigh})
bstart_array_xc5_4_qb xarray.xc5_4.qb 0 i = (1 - u(time))*(v(xarray.xc5_4.qb) - {vhigh})
bstart_array_xc5_5_q xarray.xc5_5.q 0 i = (1 - u(time))*(v(xarray.xc5_5.q) - {vhigh})
bstart_array_xc5_6_qb xarray.xc5_6.qb 0 i = (1 - u(time))*(v(xarray.xc5_6.qb) - {vhigh})
bstart_array_xc5_7_q xarray.xc5_7.q 0 i = (1 - u(time))*(v(xarray.xc5_7.q) - {vhigh})
bstart_array_xc5_8_qb xarray.xc5_8.qb 0 i = (1 - u(time))*(v(xarray.xc5_8.qb) - {vhigh})
bstart_array_xc5_9_q xarray.xc5_9.q 0 i = (1 - u(time))*(v(xarray.xc5_9.q) - {vhigh})
bstart_array_xc5_10_qb xarray.xc5_10.qb 0 i = (1 - u(time))*(v(xarray.xc5_10.qb) - {vhigh})
bstart_array_xc5_11_q xarray.xc5_11.q 0 i = (1 - u(time))*(v(xarray.xc5_11.q) - {vhigh})
bstart_array_xc5_12_qb xarray.xc5_12.qb 0 i = (1 - u(time))*(v(xarray.xc5_12.qb) - {vhigh})
bstart_array_xc5_13_q xarray.xc5_13.q 0 i = (1 - u(time))*(v(xarray.xc5_13.q) - {vhigh})
bstart_array_xc5_14_qb xarray.xc5_14.qb 0 i = (1 - u(time))*(v(xarray.xc5_14.qb) - {vhigh})
bstart_array_xc5_15_q xarray.xc5_15.q 0 i = (1 - u(time))*(v(xarray.xc5_15.q) - {vhigh})
bstart_array_xc6_0_q xarray.xc6_0.q 0 i = (1 - u(time))*(v(xarray.xc6_0.q) - {vhigh})
bstart_array_xc6_1_qb xarray.xc6_1.qb 0 i = (1 - u(time))*(v(xarray.xc6_1.qb) - {vhigh})
bstart_array_xc6_2_q xarray.xc6_2.q 0 i = (1 - u(time))*(v(xarray.xc6_2.q) - {vhigh})
bstart_array_xc6_3_qb xarray.xc6_3.qb 0 i = (1 - u(time))*(v(xarray.xc6_3.qb) - {vhigh})
bstart_array_xc6_4_q xarray.xc6_4.q 0 i = (1 - u(time))*(v(xarray.xc6_4.q) - {vhigh})
bstart_array_xc6_5_qb xarray.xc6_5.qb 0 i = (1 - u(time))*(v(xarray.xc6_5.qb) - {vhigh})
bstart_array_xc6_6_q xarray.xc6_6.q 0 i = (1 - u(time))*(v(xarray.xc6_6.q) - {vhigh})
bstart_array_xc6_7_qb xarray.xc6_7.qb 0 i = (1 - u(time))*(v(xarray.xc6_7.qb) - {vhigh})
bstart_array_xc6_8_q xarray.xc6_8.q 0 i = (1 - u(time))*(v(xarray.xc6_8.q) - {vhigh})
bstart_array_xc6_9_qb xarray.xc6_9.qb 0 i = (1 - u(time))*(v(xarray.xc6_9.qb) - {vhigh})
bstart_array_xc6_10_q xarray.xc6_10.q 0 i = (1 - u(time))*(v(xarray.xc6_10.q) - {vhigh})
bstart_array_xc6_11_qb xarray.xc6_11.qb 0 i = (1 - u(time))*(v(xarray.xc6_11.qb) - {vhigh})
bstart_array_xc6_12_q xarray.xc6_12.q 0 i = (1 - u(time))*(v(xarray.xc6_12.q) - {vhigh})
bstart_array_xc6_13_qb xarray.xc6_13.qb 0 i = (1 - u(time))*(v(xarray.xc6_13.qb) - {vhigh})
bstart_array_xc6_14_q xarray.xc6_14.q 0 i = (1 - u(time))*(v(xarray.xc6_14.q) - {vhigh})
bstart_array_xc6_15_qb xarray.xc6_15.qb 0 i = (1 - u(time))*(v(xarray.xc6_15.qb) - {vhigh})
bstart_array_xc7_0_qb xarray.xc7_0.qb 0 i = (1 - u(time))*(v(xarray.xc7_0.qb) - {vhigh})
bstart_array_xc7_1_q xarray.xc7_1.q 0 i = (1 - u(time))*(v(xarray.xc7_1.q) - {vhigh})
bstart_array_xc7_2_qb xarray.xc7_2.qb 0 i = (1 - u(time))*(v(xarray.xc7_2.qb) - {vhigh})
bstart_array_xc7_3_q xarray.xc7_3.q 0 i = (1 - u(time))*(v(xarray.xc7_3.q) - {vhigh})
bstart_array_xc7_4_qb xarray.xc7_4.qb 0 i = (1 - u(time))*(v(xarray.xc7_4.qb) - {vhigh})
bstart_array_xc7_5_q xarray.xc7_5.q 0 i = (1 - u(time))*(v(xarray.xc7_5.q) - {vhigh})
bstart_array_xc7_6_qb xarray.xc7_6.qb 0 i = (1 - u(time))*(v(xarray.xc7_6.qb) - {vhigh})
bstart_array_xc7_7_q xarray.xc7_7.q 0 i = (1 - u(time))*(v(xarray.xc7_7.q) - {vhigh})
bstart_array_xc7_8_qb xarray.xc7_8.qb 0 i = (1 - u(time))*(v(xarray.xc7_8.qb) - {vhigh})
bstart_array_xc7_9_q xarray.xc7_9.q 0 i = (1 - u(time))*(v(xarray.xc7_9.q) - {vhigh})
bstart_array_xc7_10_qb xarray.xc7_10.qb 0 i = (1 - u(time))*(v(xarray.xc7_10.qb) - {vhigh})
bstart_array_xc7_11_q xarray.xc7_11.q 0 i = (1 - u(time))*(v(xarray.xc7_11.q) - {vhigh})
bstart_array_xc7_12_qb xarray.xc7_12.qb 0 i = (1 - u(time))*(v(xarray.xc7_12.qb) - {vhigh})
bstart_array_xc7_13_q xarray.xc7_13.q 0 i = (1 - u(time))*(v(xarray.xc7_13.q) - {vhigh})
bstart_array_xc7_14_qb xarray.xc7_14.qb 0 i = (1 - u(time))*(v(xarray.xc7_14.qb) - {vhigh})
bstart_array_xc7_15_q xarray.xc7_15.q 0 i = (1 - u(time))*(v(xarray.xc7_15.q) - {vhigh})
bstart_array_xc8_0_q xarray.xc8_0.q 0 i = (1 - u(time))*(v(xarray.xc8_0.q) - {vhigh})
bstart_array_xc8_1_qb xarray.xc8_1.qb 0 i = (1 - u(time))*(v(xarray.xc8_1.qb) - {vhigh})
bstart_array_xc8_2_q xarray.xc8_2.q 0 i = (1 - u(time))*(v(xarray.xc8_2.q) - {vhigh})
bstart_array_xc8_3_qb xarray.xc8_3.qb 0 i = (1 - u(time))*(v(xarray.xc8_3.qb) - {vhigh})
bstart_array_xc8_4_q xarray.xc8_4.q 0 i = (1 - u(time))*(v(xarray.xc8_4.q) - {vhigh})
bstart_array_xc8_5_qb xarray.xc8_5.qb 0 i = (1 - u(time))*(v(xarray.xc8_5.qb) - {vhigh})
bstart_array_xc8_6_q xarray.xc8_6.q 0 i = (1 - u(time))*(v(xarray.xc8_6.q) - {vhigh})
bstart_array_xc8_7_qb xarray.xc8_7.qb 0 i = (1 - u(time))*(v(xarray.xc8_7.qb) - {vhigh})
bstart_array_xc8_8_q xarray.xc8_8.q 0 i = (1 - u(time))*(v(xarray.xc8_8.q) - {vhigh})
bstart_array_xc8_9_qb xarray.xc8_9.qb 0 i = (1 - u(time))*(v(xarray.xc8_9.qb) - {vhigh})
bstart_array_xc8_10_q xarray.xc8_10.q 0 i = (1 - u(time))*(v(xarray.xc8_10.q) - {vhigh})
bstart_array_xc8_11_qb xarray.xc8_11.qb 0 i = (1 - u(time))*(v(xarray.xc8_11.qb) - {vhigh})
bstart_array_xc8_12_q xarray.xc8_12.q 0 i = (1 - u(time))*(v(xarray.xc8_12.q) - {vhigh})
bstart_array_xc8_13_qb xarray.xc8_13.qb 0 i = (1 - u(time))*(v(xarray.xc8_13.qb) - {vhigh})
bstart_array_xc8_14_q xarray.xc8_14.q 0 i = (1 - u(time))*(v(xarray.xc8_14.q) - {vhigh})
bstart_array_xc8_15_qb xarray.xc8_15.qb 0 i = (1 - u(time))*(v(xarray.xc8_15.qb) - {vhigh})
bstart_array_xc9_0_qb xarray.xc9_0.qb 0 i = (1 - u(time))*(v(xarray.xc9_0.qb) - {vhigh})
bstart_array_xc9_1_q xarray.xc9_1.q 0 i = (1 - u(time))*(v(xarray.xc9_1.q) - {vhigh})
bstart_array_xc9_2_qb xarray.xc9_2.qb 0 i = (1 - u(time))*(v(xarray.xc9_2.qb) - {vhigh})
bstart_array_xc9_3_q xarray.xc9_3.q 0 i = (1 - u(time))*(v(xarray.xc9_3.q) - {vhigh})
bstart_array_xc9_4_qb xarray.xc9_4.qb 0 i = (1 - u(time))*(v(xarray.xc9_4.qb) - {vhigh})
bstart_array_xc9_5_q xarray.xc9_5.q 0 i = (1 - u(time))*(v(xarray.xc9_5.q) - {vhigh})
bstart_array_xc9_6_qb xarray.xc9_6.qb 0 i = (1 - u(time))*(v(xarray.xc9_6.qb) - {vhigh})
bstart_array_xc9_7_q xarray.xc9_7.q 0 i = (1 - u(time))*(v(xarray.xc9_7.q) - {vhigh})
bstart_array_xc9_8_qb xarray.xc9_8.qb 0 i = (1 - u(time))*(v(xarray.xc9_8.qb) - {vhigh})
bstart_array_xc9_9_q xarray.xc9_9.q 0 i = (1 - u(time))*(v(xarray.xc9_9.q) - {vhigh})
bstart_array_xc9_10_qb xarray.xc9_10.qb 0 i = (1 - u(time))*(v(xarray.xc9_10.qb) - {vhigh})
bstart_array_xc9_11_q xarray.xc9_11.q 0 i = (1 - u(time))*(v(xarray.xc9_11.q) - {vhigh})
bstart_array_xc9_12_qb xarray.xc9_12.qb 0 i = (1 - u(time))*(v(xarray.xc9_12.qb) - {vhigh})
bstart_array_xc9_13_q xarray.xc9_13.q 0 i = (1 - u(time))*(v(xarray.xc9_13.q) - {vhigh})
bstart_array_xc9_14_qb xarray.xc9_14.qb 0 i = (1 - u(time))*(v(xarray.xc9_14.qb) - {vhigh})
bstart_array_xc9_15_q xarray.xc9_15.q 0 i = (1 - u(time))*(v(xarray.xc9_15.q) - {vhigh})
bstart_array_xc10_0_q xarray.xc10_0.q 0 i = (1 - u(time))*(v(xarray.xc10_0.q) - {vhigh})
bstart_array_xc10_1_qb xarray.xc10_1.qb 0 i = (1 - u(time))*(v(xarray.xc10_1.qb) - {vhigh})
bstart_array_xc10_2_q xarray.xc10_2.q 0 i = (1 - u(time))*(v(xarray.xc10_2.q) - {vhigh})
bstart_array_xc10_3_qb xarray.xc10_3.qb 0 i = (1 - u(time))*(v(xarray.xc10_3.qb) - {vhigh})
bstart_array_xc10_4_q xarray.xc10_4.q 0 i = (1 - u(time))*(v(xarray.xc10_4.q) - {vhigh})
bstart_array_xc10_5_qb xarray.xc10_5.qb 0 i = (1 - u(time))*(v(xarray.xc10_5.qb) - {vhigh})
bstart_array_xc10_6_q xarray.xc10_6.q 0 i = (1 - u(time))*(v(xarray.xc10_6.q) - {vhigh})
bstart_array_xc10_7_qb xarray.xc10_7.qb 0 i = (1 - u(time))*(v(xarray.xc10_7.qb) - {vhigh})
bstart_array_xc10_8_q xarray.xc10_8.q 0 i = (1 - u(time))*(v(xarray.xc10_8.q) - {vhigh})
bstart_array_xc10_9_qb xarray.xc10_9.qb 0 i = (1 - u(time))*(v(xarray.xc10_9.qb) - {vhigh})
bstart_array_xc10_10_q xarray.xc10_10.q 0 i = (1 - u(time))*(v(xarray.xc10_10.q) - {vhigh})
bstart_array_xc10_11_qb xarray.xc10_11.qb 0 i = (1 - u(time))*(v(xarray.xc10_11.qb) - {vhigh})
bstart_array_xc10_12_q xarray.xc10_12.q 0 i = (1 - u(time))*(v(xarray.xc10_12.q) - {vhigh})
bstart_array_xc10_13_qb xarray.xc10_13.qb 0 i = (1 - u(time))*(v(xarray.xc10_13.qb) - {vhigh})
bstart_array_xc10_14_q xarray.xc10_14.q 0 i = (1 - u(time))*(v(xarray.xc10_14.q) - {vhigh})
bstart_array_xc10_15_qb xarray.xc10_15.qb 0 i = (1 - u(time))*(v(xarray.xc10_15.qb) - {vhigh})
bstart_array_xc11_0_qb xarray.xc11_0.qb 0 i = (1 - u(time))*(v(xarray.xc11_0.qb) - {vhigh})
bstart_array_xc11_1_q xarray.xc11_1.q 0 i = (1 - u(time))*(v(xarray.xc11_1.q) - {vhigh})
bstart_array_xc11_2_qb xarray.xc11_2.qb 0 i = (1 - u(time))*(v(xarray.xc11_2.qb) - {vhigh})
bstart_array_xc11_3_q xarray.xc11_3.q 0 i = (1 - u(time))*(v(xarray.xc11_3.q) - {vhigh})
bstart_array_xc11_4_qb xarray.xc11_4.qb 0 i = (1 - u(time))*(v(xarray.xc11_4.qb) - {vhigh})
bstart_array_xc11_5_q xarray.xc11_5.q 0 i = (1 - u(time))*(v(xarray.xc11_5.q) - {vhigh})
bstart_array_xc11_6_qb xarray.xc11_6.qb 0 i = (1 - u(time))*(v(xarray.xc11_6.qb) - {vhigh})
bstart_array_xc11_7_q xarray.xc11_7.q 0 i = (1 - u(time))*(v(xarray.xc11_7.q) - {vhigh})
bstart_array_xc11_8_qb xarray.xc11_8.qb 0 i = (1 - u(time))*(v(xarray.xc11_8.qb) - {vhigh})
bstart_array_xc11_9_q xarray.xc11_9.q 0 i = (1 - u(time))*(v(xarray.xc11_9.q) - {vhigh})
bstart_array_xc11_10_qb xarray.xc11_10.qb 0 i = (1 - u(time))*(v(xarray.xc11_10.qb) - {vhigh})
bstart_array_xc11_11_q xarray.xc11_11.q 0 i = (1 - u(time))*(v(xarray.xc11_11.q) - {vhigh})
bstart_array_xc11_12_qb xarray.xc11_12.qb 0 i = (1 - u(time))*(v(xarray.xc11_12.qb) - {vhigh})
bstart_array_xc11_13_q xarray.xc11_13.q 0 i = (1 - u(time))*(v(xarray.xc11_13.q) - {vhigh})
bstart_array_xc11_14_qb xarray.xc11_14.qb 0 i = (1 - u(time))*(v(xarray.xc11_14.qb) - {vhigh})
bstart_array_xc11_15_q xarray.xc11_15.q 0 i = (1 - u(time))*(v(xarray.xc11_15.q) - {vhigh})
bstart_array_xc12_0_q xarray.xc12_0.q 0 i = (1 - u(time))*(v(xarray.xc12_0.q) - {vhigh})
bstart_array_xc12_1_qb xarray.xc12_1.qb 0 i = (1 - u(time))*(v(xarray.xc12_1.qb) - {vhigh})
bstart_array_xc12_2_q xarray.xc12_2.q 0 i = (1 - u(time))*(v(xarray.xc12_2.q) - {vhigh})
bstart_array_xc12_3_qb xarray.xc12_3.qb 0 i = (1 - u(time))*(v(xarray.xc12_3.qb) - {vhigh})
bstart_array_xc12_4_q xarray.xc12_4.q 0 i = (1 - u(time))*(v(xarray.xc12_4.q) - {vhigh})
bstart_array_xc12_5_qb xarray.xc12_5.qb 0 i = (1 - u(time))*(v(xarray.xc12_5.qb) - {vhigh})
bstart_array_xc12_6_q xarray.xc12_6.q 0 i = (1 - u(time))*(v(xarray.xc12_6.q) - {vhigh})
bstart_array_xc12_7_qb xarray.xc12_7.qb 0 i = (1 - u(time))*(v(xarray.xc12_7.qb) - {vhigh})
bstart_array_xc12_8_q xarray.xc12_8.q 0 i = (1 - u(time))*(v(xarray.xc12_8.q) - {vhigh})
bstart_array_xc12_9_qb xarray.xc12_9.qb 0 i = (1 - u(time))*(v(xarray.xc12_9.qb) - {vhigh})
bstart_array_xc12_10_q xarray.xc12_10.q 0 i = (1 - u(time))*(v(xarray.xc12_10.q) - {vhigh})
bstart_array_xc12_11_qb xarray.xc12_11.qb 0 i = (1 - u(time))*(v(xarray.xc12_11.qb) - {vhigh})
bstart_array_xc12_12_q xarray.xc12_12.q 0 i = (1 - u(time))*(v(xarray.xc12_12.q) - {vhigh})
bstart_array_xc12_13_qb xarray.xc12_13.qb 0 i = (1 - u(time))*(v(xarray.xc12_13.qb) - {vhigh})
bstart_array_xc12_14_q xarray.xc12_14.q 0 i = (1 - u(time))*(v(xarray.xc12_14.q) - {vhigh})
bstart_array_xc12_15_qb xarray.xc12_15.qb 0 i = (1 - u(time))*(v(xarray.xc12_15.qb) - {vhigh})
bstart_array_xc13_0_qb xarray.xc13_0.qb 0 i = (1 - u(time))*(v(xarray.xc13_0.qb) - {vhigh})
bstart_array_xc13_1_q xarray.xc13_1.q 0 i = (1 - u(time))*(v(xarray.xc13_1.q) - {vhigh})
bstart_array_xc13_2_qb xarray.xc13_2.qb 0 i = (1 - u(time))*(v(xarray.xc13_2.qb) - {vhigh})
bstart_array_xc13_3_q xarray.xc13_3.q 0 i = (1 - u(time))*(v(xarray.xc13_3.q) - {vhigh})
bstart_array_xc13_4_qb xarray.xc13_4.qb 0 i = (1 - u(time))*(v(xarray.xc13_4.qb) - {vhigh})
bstart_array_xc13_5_q xarray.xc13_5.q 0 i = (1 - u(time))*(v(xarray.xc13_5.q) - {vhigh})
bstart_array_xc13_6_qb xarray.xc13_6.qb 0 i = (1 - u(time))*(v(xarray.xc13_6.qb) - {vhigh})
bstart_array_xc13_7_q xarray.xc13_7.q 0 i = (1 - u(time))*(v(xarray.xc13_7.q) - {vhigh})
bstart_array_xc13_8_qb xarray.xc13_8.qb 0 i = (1 - u(time))*(v(xarray.xc13_8.qb) - {vhigh})
bstart_array_xc13_9_q xarray.xc13_9.q 0 i = (1 - u(time))*(v(xarray.xc13_9.q) - {vhigh})
bstart_array_xc13_10_qb xarray.xc13_10.qb 0 i = (1 - u(time))*(v(xarray.xc13_10.qb) - {vhigh})
bstart_array_xc13_11_q xarray.xc13_11.q 0 i = (1 - u(time))*(v(xarray.xc13_11.q) - {vhigh})
bstart_array_xc13_12_qb xarray.xc13_12.qb 0 i = (1 - u(time))*(v(xarray.xc13_12.qb) - {vhigh})
bstart_array_xc13_13_q xarray.xc13_13.q 0 i = (1 - u(time))*(v(xarray.xc13_13.q) - {vhigh})
bstart_array_xc13_14_qb xarray.xc13_14.qb 0 i = (1 - u(time))*(v(xarray.xc13_14.qb) - {vhigh})
bstart_array_xc13_15_q xarray.xc13_15.q 0 i = (1 - u(time))*(v(xarray.xc13_15.q) - {vhigh})
bstart_array_xc14_0_q xarray.xc14_0.q 0 i = (1 - u(time))*(v(xarray.xc14_0.q) - {vhigh})
bstart_array_xc14_1_qb xarray.xc14_1.qb 0 i = (1 - u(time))*(v(xarray.xc14_1.qb) - {vhigh})
bstart_array_xc14_2_q xarray.xc14_2.q 0 i = (1 - u(time))*(v(xarray.xc14_2.q) - {vhigh})
bstart_array_xc14_3_qb xarray.xc14_3.qb 0 i = (1 - u(time))*(v(xarray.xc14_3.qb) - {vhigh})
bstart_array_xc14_4_q xarray.xc14_4.q 0 i = (1 - u(time))*(v(xarray.xc14_4.q) - {vhigh})
bstart_array_xc14_5_qb xarray.xc14_5.qb 0 i = (1 - u(time))*(v(xarray.xc14_5.qb) - {vhigh})
bstart_array_xc14_6_q xarray.xc14_6.q 0 i = (1 - u(time))*(v(xarray.xc14_6.q) - {vhigh})
bstart_array_xc14_7_qb xarray.xc14_7.qb 0 i = (1 - u(time))*(v(xarray.xc14_7.qb) - {vhigh})
bstart_array_xc14_8_q xarray.xc14_8.q 0 i = (1 - u(time))*(v(xarray.xc14_8.q) - {vhigh})
bstart_array_xc14_9_qb xarray.xc14_9.qb 0 i = (1 - u(time))*(v(xarray.xc14_9.qb) - {vhigh})
bstart_array_xc14_10_q xarray.xc14_10.q 0 i = (1 - u(time))*(v(xarray.xc14_10.q) - {vhigh})
bstart_array_xc14_11_qb xarray.xc14_11.qb 0 i = (1 - u(time))*(v(xarray.xc14_11.qb) - {vhigh})
bstart_array_xc14_12_q xarray.xc14_12.q 0 i = (1 - u(time))*(v(xarray.xc14_12.q) - {vhigh})
bstart_array_xc14_13_qb xarray.xc14_13.qb 0 i = (1 - u(time))*(v(xarray.xc14_13.qb) - {vhigh})
bstart_array_xc14_14_q xarray.xc14_14.q 0 i = (1 - u(time))*(v(xarray.xc14_14.q) - {vhigh})
bstart_array_xc14_15_qb xarray.xc14_15.qb 0 i = (1 - u(time))*(v(xarray.xc14_15.qb) - {vhigh})
bstart_array_xc15_0_qb xarray.xc15_0.qb 0 i = (1 - u(time))*(v(xarray.xc15_0.qb) - {vhigh})
bstart_array_xc15_1_q xarray.xc15_1.q 0 i = (1 - u(time))*(v(xarray.xc15_1.q) - {vhigh})
bstart_array_xc15_2_qb xarray.xc15_2.qb 0 i = (1 - u(time))*(v(xarray.xc15_2.qb) - {vhigh})
bstart_array_xc15_3_q xarray.xc15_3.q 0 i = (1 - u(time))*(v(xarray.xc15_3.q) - {vhigh})
bstart_array_xc15_4_qb xarray.xc15_4.qb 0 i = (1 - u(time))*(v(xarray.xc15_4.qb) - {vhigh})
bstart_array_xc15_5_q xarray.xc15_5.q 0 i = (1 - u(time))*(v(xarray.xc15_5.q) - {vhigh})
bstart_array_xc15_6_qb xarray.xc15_6.qb 0 i = (1 - u(time))*(v(xarray.xc15_6.qb) - {vhigh})
bstart_array_xc15_7_q xarray.xc15_7.q 0 i = (1 - u(time))*(v(xarray.xc15_7.q) - {vhigh})
bstart_array_xc15_8_qb xarray.xc15_8.qb 0 i = (1 - u(time))*(v(xarray.xc15_8.qb) - {vhigh})
bstart_array_xc15_9_q xarray.xc15_9.q 0 i = (1 - u(time))*(v(xarray.xc15_9.q) - {vhigh})
bstart_array_xc15_10_qb xarray.xc15_10.qb 0 i = (1 - u(time))*(v(xarray.xc15_10.qb) - {vhigh})
bstart_array_xc15_11_q xarray.xc15_11.q 0 i = (1 - u(time))*(v(xarray.xc15_11.q) - {vhigh})
bstart_array_xc15_12_qb xarray.xc15_12.qb 0 i = (1 - u(time))*(v(xarray.xc15_12.qb) - {vhigh})
bstart_array_xc15_13_q xarray.xc15_13.q 0 i = (1 - u(time))*(v(xarray.xc15_13.q) - {vhigh})
bstart_array_xc15_14_qb xarray.xc15_14.qb 0 i = (1 - u(time))*(v(xarray.xc15_14.qb) - {vhigh})
bstart_array_xc15_15_q xarray.xc15_15.q 0 i = (1 - u(time))*(v(xarray.xc15_15.q) - {vhigh})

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

* ----------------------------------------------------------------------------
* hb_array.spice  16 x 16 bit cells and tails
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.

.subckt hb_array WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2
+ WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1
+ RWL0 BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0 BLB15 BLB14 BLB13
+ BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0 RBL15 RBL14 RBL13 RBL12
+ RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 ACT VDD VSS

* word 0
xc0_0 WWL0 RWL0 BL0 BLB0 RBL0 VGND0 VDD VSS hb_bitcell
xc0_1 WWL0 RWL0 BL1 BLB1 RBL1 VGND0 VDD VSS hb_bitcell
xc0_2 WWL0 RWL0 BL2 BLB2 RBL2 VGND0 VDD VSS hb_bitcell
xc0_3 WWL0 RWL0 BL3 BLB3 RBL3 VGND0 VDD VSS hb_bitcell
xc0_4 WWL0 RWL0 BL4 BLB4 RBL4 VGND0 VDD VSS hb_bitcell
xc0_5 WWL0 RWL0 BL5 BLB5 RBL5 VGND0 VDD VSS hb_bitcell
xc0_6 WWL0 RWL0 BL6 BLB6 RBL6 VGND0 VDD VSS hb_bitcell
xc0_7 WWL0 RWL0 BL7 BLB7 RBL7 VGND0 VDD VSS hb_bitcell
xc0_8 WWL0 RWL0 BL8 BLB8 RBL8 VGND0 VDD VSS hb_bitcell
xc0_9 WWL0 RWL0 BL9 BLB9 RBL9 VGND0 VDD VSS hb_bitcell
xc0_10 WWL0 RWL0 BL10 BLB10 RBL10 VGND0 VDD VSS hb_bitcell
xc0_11 WWL0 RWL0 BL11 BLB11 RBL11 VGND0 VDD VSS hb_bitcell
xc0_12 WWL0 RWL0 BL12 BLB12 RBL12 VGND0 VDD VSS hb_bitcell
xc0_13 WWL0 RWL0 BL13 BLB13 RBL13 VGND0 VDD VSS hb_bitcell
xc0_14 WWL0 RWL0 BL14 BLB14 RBL14 VGND0 VDD VSS hb_bitcell
xc0_15 WWL0 RWL0 BL15 BLB15 RBL15 VGND0 VDD VSS hb_bitcell
xt0 VGND0 ACT VSS hb_tail

* word 1
xc1_0 WWL1 RWL1 BL0 BLB0 RBL0 VGND1 VDD VSS hb_bitcell
xc1_1 WWL1 RWL1 BL1 BLB1 RBL1 VGND1 VDD VSS hb_bitcell
xc1_2 WWL1 RWL1 BL2 BLB2 RBL2 VGND1 VDD VSS hb_bitcell
xc1_3 WWL1 RWL1 BL3 BLB3 RBL3 VGND1 VDD VSS hb_bitcell
xc1_4 WWL1 RWL1 BL4 BLB4 RBL4 VGND1 VDD VSS hb_bitcell
xc1_5 WWL1 RWL1 BL5 BLB5 RBL5 VGND1 VDD VSS hb_bitcell
xc1_6 WWL1 RWL1 BL6 BLB6 RBL6 VGND1 VDD VSS hb_bitcell
xc1_7 WWL1 RWL1 BL7 BLB7 RBL7 VGND1 VDD VSS hb_bitcell
xc1_8 WWL1 RWL1 BL8 BLB8 RBL8 VGND1 VDD VSS hb_bitcell
xc1_9 WWL1 RWL1 BL9 BLB9 RBL9 VGND1 VDD VSS hb_bitcell
xc1_10 WWL1 RWL1 BL10 BLB10 RBL10 VGND1 VDD VSS hb_bitcell
xc1_11 WWL1 RWL1 BL11 BLB11 RBL11 VGND1 VDD VSS hb_bitcell
xc1_12 WWL1 RWL1 BL12 BLB12 RBL12 VGND1 VDD VSS hb_bitcell
xc1_13 WWL1 RWL1 BL13 BLB13 RBL13 VGND1 VDD VSS hb_bitcell
xc1_14 WWL1 RWL1 BL14 BLB14 RBL14 VGND1 VDD VSS hb_bitcell
xc1_15 WWL1 RWL1 BL15 BLB15 RBL15 VGND1 VDD VSS hb_bitcell
xt1 VGND1 ACT VSS hb_tail

* word 2
xc2_0 WWL2 RWL2 BL0 BLB0 RBL0 VGND2 VDD VSS hb_bitcell
xc2_1 WWL2 RWL2 BL1 BLB1 RBL1 VGND2 VDD VSS hb_bitcell
xc2_2 WWL2 RWL2 BL2 BLB2 RBL2 VGND2 VDD VSS hb_bitcell
xc2_3 WWL2 RWL2 BL3 BLB3 RBL3 VGND2 VDD VSS hb_bitcell
xc2_4 WWL2 RWL2 BL4 BLB4 RBL4 VGND2 VDD VSS hb_bitcell
xc2_5 WWL2 RWL2 BL5 BLB5 RBL5 VGND2 VDD VSS hb_bitcell
xc2_6 WWL2 RWL2 BL6 BLB6 RBL6 VGND2 VDD VSS hb_bitcell
xc2_7 WWL2 RWL2 BL7 BLB7 RBL7 VGND2 VDD VSS hb_bitcell
xc2_8 WWL2 RWL2 BL8 BLB8 RBL8 VGND2 VDD VSS hb_bitcell
xc2_9 WWL2 RWL2 BL9 BLB9 RBL9 VGND2 VDD VSS hb_bitcell
xc2_10 WWL2 RWL2 BL10 BLB10 RBL10 VGND2 VDD VSS hb_bitcell
xc2_11 WWL2 RWL2 BL11 BLB11 RBL11 VGND2 VDD VSS hb_bitcell
xc2_12 WWL2 RWL2 BL12 BLB12 RBL12 VGND2 VDD VSS hb_bitcell
xc2_13 WWL2 RWL2 BL13 BLB13 RBL13 VGND2 VDD VSS hb_bitcell
xc2_14 WWL2 RWL2 BL14 BLB14 RBL14 VGND2 VDD VSS hb_bitcell
xc2_15 WWL2 RWL2 BL15 BLB15 RBL15 VGND2 VDD VSS hb_bitcell
xt2 VGND2 ACT VSS hb_tail

* word 3
xc3_0 WWL3 RWL3 BL0 BLB0 RBL0 VGND3 VDD VSS hb_bitcell
xc3_1 WWL3 RWL3 BL1 BLB1 RBL1 VGND3 VDD VSS hb_bitcell
xc3_2 WWL3 RWL3 BL2 BLB2 RBL2 VGND3 VDD VSS hb_bitcell
xc3_3 WWL3 RWL3 BL3 BLB3 RBL3 VGND3 VDD VSS hb_bitcell
xc3_4 WWL3 RWL3 BL4 BLB4 RBL4 VGND3 VDD VSS hb_bitcell
xc3_5 WWL3 RWL3 BL5 BLB5 RBL5 VGND3 VDD VSS hb_bitcell
xc3_6 WWL3 RWL3 BL6 BLB6 RBL6 VGND3 VDD VSS hb_bitcell
xc3_7 WWL3 RWL3 BL7 BLB7 RBL7 VGND3 VDD VSS hb_bitcell
xc3_8 WWL3 RWL3 BL8 BLB8 RBL8 VGND3 VDD VSS hb_bitcell
xc3_9 WWL3 RWL3 BL9 BLB9 RBL9 VGND3 VDD VSS hb_bitcell
xc3_10 WWL3 RWL3 BL10 BLB10 RBL10 VGND3 VDD VSS hb_bitcell
xc3_11 WWL3 RWL3 BL11 BLB11 RBL11 VGND3 VDD VSS hb_bitcell
xc3_12 WWL3 RWL3 BL12 BLB12 RBL12 VGND3 VDD VSS hb_bitcell
xc3_13 WWL3 RWL3 BL13 BLB13 RBL13 VGND3 VDD VSS hb_bitcell
xc3_14 WWL3 RWL3 BL14 BLB14 RBL14 VGND3 VDD VSS hb_bitcell
xc3_15 WWL3 RWL3 BL15 BLB15 RBL15 VGND3 VDD VSS hb_bitcell
xt3 VGND3 ACT VSS hb_tail

* word 4
xc4_0 WWL4 RWL4 BL0 BLB0 RBL0 VGND4 VDD VSS hb_bitcell
xc4_1 WWL4 RWL4 BL1 BLB1 RBL1 VGND4 VDD VSS hb_bitcell
xc4_2 WWL4 RWL4 BL2 BLB2 RBL2 VGND4 VDD VSS hb_bitcell
xc4_3 WWL4 RWL4 BL3 BLB3 RBL3 VGND4 VDD VSS hb_bitcell
xc4_4 WWL4 RWL4 BL4 BLB4 RBL4 VGND4 VDD VSS hb_bitcell
xc4_5 WWL4 RWL4 BL5 BLB5 RBL5 VGND4 VDD VSS hb_bitcell
xc4_6 WWL4 RWL4 BL6 BLB6 RBL6 VGND4 VDD VSS hb_bitcell
xc4_7 WWL4 RWL4 BL7 BLB7 RBL7 VGND4 VDD VSS hb_bitcell
xc4_8 WWL4 RWL4 BL8 BLB8 RBL8 VGND4 VDD VSS hb_bitcell
xc4_9 WWL4 RWL4 BL9 BLB9 RBL9 VGND4 VDD VSS hb_bitcell
xc4_10 WWL4 RWL4 BL10 BLB10 RBL10 VGND4 VDD VSS hb_bitcell
xc4_11 WWL4 RWL4 BL11 BLB11 RBL11 VGND4 VDD VSS hb_bitcell
xc4_12 WWL4 RWL4 BL12 BLB12 RBL12 VGND4 VDD VSS hb_bitcell
xc4_13 WWL4 RWL4 BL13 BLB13 RBL13 VGND4 VDD VSS hb_bitcell
xc4_14 WWL4 RWL4 BL14 BLB14 RBL14 VGND4 VDD VSS hb_bitcell
xc4_15 WWL4 RWL4 BL15 BLB15 RBL15 VGND4 VDD VSS hb_bitcell
xt4 VGND4 ACT VSS hb_tail

* word 5
xc5_0 WWL5 RWL5 BL0 BLB0 RBL0 VGND5 VDD VSS hb_bitcell
xc5_1 WWL5 RWL5 BL1 BLB1 RBL1 VGND5 VDD VSS hb_bitcell
xc5_2 WWL5 RWL5 BL2 BLB2 RBL2 VGND5 VDD VSS hb_bitcell
xc5_3 WWL5 RWL5 BL3 BLB3 RBL3 VGND5 VDD VSS hb_bitcell
xc5_4 WWL5 RWL5 BL4 BLB4 RBL4 VGND5 VDD VSS hb_bitcell
xc5_5 WWL5 RWL5 BL5 BLB5 RBL5 VGND5 VDD VSS hb_bitcell
xc5_6 WWL5 RWL5 BL6 BLB6 RBL6 VGND5 VDD VSS hb_bitcell
xc5_7 WWL5 RWL5 BL7 BLB7 RBL7 VGND5 VDD VSS hb_bitcell
xc5_8 WWL5 RWL5 BL8 BLB8 RBL8 VGND5 VDD VSS hb_bitcell
xc5_9 WWL5 RWL5 BL9 BLB9 RBL9 VGND5 VDD VSS hb_bitcell
xc5_10 WWL5 RWL5 BL10 BLB10 RBL10 VGND5 VDD VSS hb_bitcell
xc5_11 WWL5 RWL5 BL11 BLB11 RBL11 VGND5 VDD VSS hb_bitcell
xc5_12 WWL5 RWL5 BL12 BLB12 RBL12 VGND5 VDD VSS hb_bitcell
xc5_13 WWL5 RWL5 BL13 BLB13 RBL13 VGND5 VDD VSS hb_bitcell
xc5_14 WWL5 RWL5 BL14 BLB14 RBL14 VGND5 VDD VSS hb_bitcell
xc5_15 WWL5 RWL5 BL15 BLB15 RBL15 VGND5 VDD VSS hb_bitcell
xt5 VGND5 ACT VSS hb_tail

* word 6
xc6_0 WWL6 RWL6 BL0 BLB0 RBL0 VGND6 VDD VSS hb_bitcell
xc6_1 WWL6 RWL6 BL1 BLB1 RBL1 VGND6 VDD VSS hb_bitcell
xc6_2 WWL6 RWL6 BL2 BLB2 RBL2 VGND6 VDD VSS hb_bitcell
xc6_3 WWL6 RWL6 BL3 BLB3 RBL3 VGND6 VDD VSS hb_bitcell
xc6_4 WWL6 RWL6 BL4 BLB4 RBL4 VGND6 VDD VSS hb_bitcell
xc6_5 WWL6 RWL6 BL5 BLB5 RBL5 VGND6 VDD VSS hb_bitcell
xc6_6 WWL6 RWL6 BL6 BLB6 RBL6 VGND6 VDD VSS hb_bitcell
xc6_7 WWL6 RWL6 BL7 BLB7 RBL7 VGND6 VDD VSS hb_bitcell
xc6_8 WWL6 RWL6 BL8 BLB8 RBL8 VGND6 VDD VSS hb_bitcell
xc6_9 WWL6 RWL6 BL9 BLB9 RBL9 VGND6 VDD VSS hb_bitcell
xc6_10 WWL6 RWL6 BL10 BLB10 RBL10 VGND6 VDD VSS hb_bitcell
xc6_11 WWL6 RWL6 BL11 BLB11 RBL11 VGND6 VDD VSS hb_bitcell
xc6_12 WWL6 RWL6 BL12 BLB12 RBL12 VGND6 VDD VSS hb_bitcell
xc6_13 WWL6 RWL6 BL13 BLB13 RBL13 VGND6 VDD VSS hb_bitcell
xc6_14 WWL6 RWL6 BL14 BLB14 RBL14 VGND6 VDD VSS hb_bitcell
xc6_15 WWL6 RWL6 BL15 BLB15 RBL15 VGND6 VDD VSS hb_bitcell
xt6 VGND6 ACT VSS hb_tail

* word 7
xc7_0 WWL7 RWL7 BL0 BLB0 RBL0 VGND7 VDD VSS hb_bitcell
xc7_1 WWL7 RWL7 BL1 BLB1 RBL1 VGND7 VDD VSS hb_bitcell
xc7_2 WWL7 RWL7 BL2 BLB2 RBL2 VGND7 VDD VSS hb_bitcell
xc7_3 WWL7 RWL7 BL3 BLB3 RBL3 VGND7 VDD VSS hb_bitcell
xc7_4 WWL7 RWL7 BL4 BLB4 RBL4 VGND7 VDD VSS hb_bitcell
xc7_5 WWL7 RWL7 BL5 BLB5 RBL5 VGND7 VDD VSS hb_bitcell
xc7_6 WWL7 RWL7 BL6 BLB6 RBL6 VGND7 VDD VSS hb_bitcell
xc7_7 WWL7 RWL7 BL7 BLB7 RBL7 VGND7 VDD VSS hb_bitcell
xc7_8 WWL7 RWL7 BL8 BLB8 RBL8 VGND7 VDD VSS hb_bitcell
xc7_9 WWL7 RWL7 BL9 BLB9 RBL9 VGND7 VDD VSS hb_bitcell
xc7_10 WWL7 RWL7 BL10 BLB10 RBL10 VGND7 VDD VSS hb_bitcell
xc7_11 WWL7 RWL7 BL11 BLB11 RBL11 VGND7 VDD VSS hb_bitcell
xc7_12 WWL7 RWL7 BL12 BLB12 RBL12 VGND7 VDD VSS hb_bitcell
xc7_13 WWL7 RWL7 BL13 BLB13 RBL13 VGND7 VDD VSS hb_bitcell
xc7_14 WWL7 RWL7 BL14 BLB14 RBL14 VGND7 VDD VSS hb_bitcell
xc7_15 WWL7 RWL7 BL15 BLB15 RBL15 VGND7 VDD VSS hb_bitcell
xt7 VGND7 ACT VSS hb_tail

* word 8
xc8_0 WWL8 RWL8 BL0 BLB0 RBL0 VGND8 VDD VSS hb_bitcell
xc8_1 WWL8 RWL8 BL1 BLB1 RBL1 VGND8 VDD VSS hb_bitcell
xc8_2 WWL8 RWL8 BL2 BLB2 RBL2 VGND8 VDD VSS hb_bitcell
xc8_3 WWL8 RWL8 BL3 BLB3 RBL3 VGND8 VDD VSS hb_bitcell
xc8_4 WWL8 RWL8 BL4 BLB4 RBL4 VGND8 VDD VSS hb_bitcell
xc8_5 WWL8 RWL8 BL5 BLB5 RBL5 VGND8 VDD VSS hb_bitcell
xc8_6 WWL8 RWL8 BL6 BLB6 RBL6 VGND8 VDD VSS hb_bitcell
xc8_7 WWL8 RWL8 BL7 BLB7 RBL7 VGND8 VDD VSS hb_bitcell
xc8_8 WWL8 RWL8 BL8 BLB8 RBL8 VGND8 VDD VSS hb_bitcell
xc8_9 WWL8 RWL8 BL9 BLB9 RBL9 VGND8 VDD VSS hb_bitcell
xc8_10 WWL8 RWL8 BL10 BLB10 RBL10 VGND8 VDD VSS hb_bitcell
xc8_11 WWL8 RWL8 BL11 BLB11 RBL11 VGND8 VDD VSS hb_bitcell
xc8_12 WWL8 RWL8 BL12 BLB12 RBL12 VGND8 VDD VSS hb_bitcell
xc8_13 WWL8 RWL8 BL13 BLB13 RBL13 VGND8 VDD VSS hb_bitcell
xc8_14 WWL8 RWL8 BL14 BLB14 RBL14 VGND8 VDD VSS hb_bitcell
xc8_15 WWL8 RWL8 BL15 BLB15 RBL15 VGND8 VDD VSS hb_bitcell
xt8 VGND8 ACT VSS hb_tail

* word 9
xc9_0 WWL9 RWL9 BL0 BLB0 RBL0 VGND9 VDD VSS hb_bitcell
xc9_1 WWL9 RWL9 BL1 BLB1 RBL1 VGND9 VDD VSS hb_bitcell
xc9_2 WWL9 RWL9 BL2 BLB2 RBL2 VGND9 VDD VSS hb_bitcell
xc9_3 WWL9 RWL9 BL3 BLB3 RBL3 VGND9 VDD VSS hb_bitcell
xc9_4 WWL9 RWL9 BL4 BLB4 RBL4 VGND9 VDD VSS hb_bitcell
xc9_5 WWL9 RWL9 BL5 BLB5 RBL5 VGND9 VDD VSS hb_bitcell
xc9_6 WWL9 RWL9 BL6 BLB6 RBL6 VGND9 VDD VSS hb_bitcell
xc9_7 WWL9 RWL9 BL7 BLB7 RBL7 VGND9 VDD VSS hb_bitcell
xc9_8 WWL9 RWL9 BL8 BLB8 RBL8 VGND9 VDD VSS hb_bitcell
xc9_9 WWL9 RWL9 BL9 BLB9 RBL9 VGND9 VDD VSS hb_bitcell
xc9_10 WWL9 RWL9 BL10 BLB10 RBL10 VGND9 VDD VSS hb_bitcell
xc9_11 WWL9 RWL9 BL11 BLB11 RBL11 VGND9 VDD VSS hb_bitcell
xc9_12 WWL9 RWL9 BL12 BLB12 RBL12 VGND9 VDD VSS hb_bitcell
xc9_13 WWL9 RWL9 BL13 BLB13 RBL13 VGND9 VDD VSS hb_bitcell
xc9_14 WWL9 RWL9 BL14 BLB14 RBL14 VGND9 VDD VSS hb_bitcell
xc9_15 WWL9 RWL9 BL15 BLB15 RBL15 VGND9 VDD VSS hb_bitcell
xt9 VGND9 ACT VSS hb_tail

* word 10
xc10_0 WWL10 RWL10 BL0 BLB0 RBL0 VGND10 VDD VSS hb_bitcell
xc10_1 WWL10 RWL10 BL1 BLB1 RBL1 VGND10 VDD VSS hb_bitcell
xc10_2 WWL10 RWL10 BL2 BLB2 RBL2 VGND10 VDD VSS hb_bitcell
xc10_3 WWL10 RWL10 BL3 BLB3 RBL3 VGND10 VDD VSS hb_bitcell
xc10_4 WWL10 RWL10 BL4 BLB4 RBL4 VGND10 VDD VSS hb_bitcell
xc10_5 WWL10 RWL10 BL5 BLB5 RBL5 VGND10 VDD VSS hb_bitcell
xc10_6 WWL10 RWL10 BL6 BLB6 RBL6 VGND10 VDD VSS hb_bitcell
xc10_7 WWL10 RWL10 BL7 BLB7 RBL7 VGND10 VDD VSS hb_bitcell
xc10_8 WWL10 RWL10 BL8 BLB8 RBL8 VGND10 VDD VSS hb_bitcell
xc10_9 WWL10 RWL10 BL9 BLB9 RBL9 VGND10 VDD VSS hb_bitcell
xc10_10 WWL10 RWL10 BL10 BLB10 RBL10 VGND10 VDD VSS hb_bitcell
xc10_11 WWL10 RWL10 BL11 BLB11 RBL11 VGND10 VDD VSS hb_bitcell
xc10_12 WWL10 RWL10 BL12 BLB12 RBL12 VGND10 VDD VSS hb_bitcell
xc10_13 WWL10 RWL10 BL13 BLB13 RBL13 VGND10 VDD VSS hb_bitcell
xc10_14 WWL10 RWL10 BL14 BLB14 RBL14 VGND10 VDD VSS hb_bitcell
xc10_15 WWL10 RWL10 BL15 BLB15 RBL15 VGND10 VDD VSS hb_bitcell
xt10 VGND10 ACT VSS hb_tail

* word 11
xc11_0 WWL11 RWL11 BL0 BLB0 RBL0 VGND11 VDD VSS hb_bitcell
xc11_1 WWL11 RWL11 BL1 BLB1 RBL1 VGND11 VDD VSS hb_bitcell
xc11_2 WWL11 RWL11 BL2 BLB2 RBL2 VGND11 VDD VSS hb_bitcell
xc11_3 WWL11 RWL11 BL3 BLB3 RBL3 VGND11 VDD VSS hb_bitcell
xc11_4 WWL11 RWL11 BL4 BLB4 RBL4 VGND11 VDD VSS hb_bitcell
xc11_5 WWL11 RWL11 BL5 BLB5 RBL5 VGND11 VDD VSS hb_bitcell
xc11_6 WWL11 RWL11 BL6 BLB6 RBL6 VGND11 VDD VSS hb_bitcell
xc11_7 WWL11 RWL11 BL7 BLB7 RBL7 VGND11 VDD VSS hb_bitcell
xc11_8 WWL11 RWL11 BL8 BLB8 RBL8 VGND11 VDD VSS hb_bitcell
xc11_9 WWL11 RWL11 BL9 BLB9 RBL9 VGND11 VDD VSS hb_bitcell
xc11_10 WWL11 RWL11 BL10 BLB10 RBL10 VGND11 VDD VSS hb_bitcell
xc11_11 WWL11 RWL11 BL11 BLB11 RBL11 VGND11 VDD VSS hb_bitcell
xc11_12 WWL11 RWL11 BL12 BLB12 RBL12 VGND11 VDD VSS hb_bitcell
xc11_13 WWL11 RWL11 BL13 BLB13 RBL13 VGND11 VDD VSS hb_bitcell
xc11_14 WWL11 RWL11 BL14 BLB14 RBL14 VGND11 VDD VSS hb_bitcell
xc11_15 WWL11 RWL11 BL15 BLB15 RBL15 VGND11 VDD VSS hb_bitcell
xt11 VGND11 ACT VSS hb_tail

* word 12
xc12_0 WWL12 RWL12 BL0 BLB0 RBL0 VGND12 VDD VSS hb_bitcell
xc12_1 WWL12 RWL12 BL1 BLB1 RBL1 VGND12 VDD VSS hb_bitcell
xc12_2 WWL12 RWL12 BL2 BLB2 RBL2 VGND12 VDD VSS hb_bitcell
xc12_3 WWL12 RWL12 BL3 BLB3 RBL3 VGND12 VDD VSS hb_bitcell
xc12_4 WWL12 RWL12 BL4 BLB4 RBL4 VGND12 VDD VSS hb_bitcell
xc12_5 WWL12 RWL12 BL5 BLB5 RBL5 VGND12 VDD VSS hb_bitcell
xc12_6 WWL12 RWL12 BL6 BLB6 RBL6 VGND12 VDD VSS hb_bitcell
xc12_7 WWL12 RWL12 BL7 BLB7 RBL7 VGND12 VDD VSS hb_bitcell
xc12_8 WWL12 RWL12 BL8 BLB8 RBL8 VGND12 VDD VSS hb_bitcell
xc12_9 WWL12 RWL12 BL9 BLB9 RBL9 VGND12 VDD VSS hb_bitcell
xc12_10 WWL12 RWL12 BL10 BLB10 RBL10 VGND12 VDD VSS hb_bitcell
xc12_11 WWL12 RWL12 BL11 BLB11 RBL11 VGND12 VDD VSS hb_bitcell
xc12_12 WWL12 RWL12 BL12 BLB12 RBL12 VGND12 VDD VSS hb_bitcell
xc12_13 WWL12 RWL12 BL13 BLB13 RBL13 VGND12 VDD VSS hb_bitcell
xc12_14 WWL12 RWL12 BL14 BLB14 RBL14 VGND12 VDD VSS hb_bitcell
xc12_15 WWL12 RWL12 BL15 BLB15 RBL15 VGND12 VDD VSS hb_bitcell
xt12 VGND12 ACT VSS hb_tail

* word 13
xc13_0 WWL13 RWL13 BL0 BLB0 RBL0 VGND13 VDD VSS hb_bitcell
xc13_1 WWL13 RWL13 BL1 BLB1 RBL1 VGND13 VDD VSS hb_bitcell
xc13_2 WWL13 RWL13 BL2 BLB2 RBL2 VGND13 VDD VSS hb_bitcell
xc13_3 WWL13 RWL13 BL3 BLB3 RBL3 VGND13 VDD VSS hb_bitcell
xc13_4 WWL13 RWL13 BL4 BLB4 RBL4 VGND13 VDD VSS hb_bitcell
xc13_5 WWL13 RWL13 BL5 BLB5 RBL5 VGND13 VDD VSS hb_bitcell
xc13_6 WWL13 RWL13 BL6 BLB6 RBL6 VGND13 VDD VSS hb_bitcell
xc13_7 WWL13 RWL13 BL7 BLB7 RBL7 VGND13 VDD VSS hb_bitcell
xc13_8 WWL13 RWL13 BL8 BLB8 RBL8 VGND13 VDD VSS hb_bitcell
xc13_9 WWL13 RWL13 BL9 BLB9 RBL9 VGND13 VDD VSS hb_bitcell
xc13_10 WWL13 RWL13 BL10 BLB10 RBL10 VGND13 VDD VSS hb_bitcell
xc13_11 WWL13 RWL13 BL11 BLB11 RBL11 VGND13 VDD VSS hb_bitcell
xc13_12 WWL13 RWL13 BL12 BLB12 RBL12 VGND13 VDD VSS hb_bitcell
xc13_13 WWL13 RWL13 BL13 BLB13 RBL13 VGND13 VDD VSS hb_bitcell
xc13_14 WWL13 RWL13 BL14 BLB14 RBL14 VGND13 VDD VSS hb_bitcell
xc13_15 WWL13 RWL13 BL15 BLB15 RBL15 VGND13 VDD VSS hb_bitcell
xt13 VGND13 ACT VSS hb_tail

* word 14
xc14_0 WWL14 RWL14 BL0 BLB0 RBL0 VGND14 VDD VSS hb_bitcell
xc14_1 WWL14 RWL14 BL1 BLB1 RBL1 VGND14 VDD VSS hb_bitcell
xc14_2 WWL14 RWL14 BL2 BLB2 RBL2 VGND14 VDD VSS hb_bitcell
xc14_3 WWL14 RWL14 BL3 BLB3 RBL3 VGND14 VDD VSS hb_bitcell
xc14_4 WWL14 RWL14 BL4 BLB4 RBL4 VGND14 VDD VSS hb_bitcell
xc14_5 WWL14 RWL14 BL5 BLB5 RBL5 VGND14 VDD VSS hb_bitcell
xc14_6 WWL14 RWL14 BL6 BLB6 RBL6 VGND14 VDD VSS hb_bitcell
xc14_7 WWL14 RWL14 BL7 BLB7 RBL7 VGND14 VDD VSS hb_bitcell
xc14_8 WWL14 RWL14 BL8 BLB8 RBL8 VGND14 VDD VSS hb_bitcell
xc14_9 WWL14 RWL14 BL9 BLB9 RBL9 VGND14 VDD VSS hb_bitcell
xc14_10 WWL14 RWL14 BL10 BLB10 RBL10 VGND14 VDD VSS hb_bitcell
xc14_11 WWL14 RWL14 BL11 BLB11 RBL11 VGND14 VDD VSS hb_bitcell
xc14_12 WWL14 RWL14 BL12 BLB12 RBL12 VGND14 VDD VSS hb_bitcell
xc14_13 WWL14 RWL14 BL13 BLB13 RBL13 VGND14 VDD VSS hb_bitcell
xc14_14 WWL14 RWL14 BL14 BLB14 RBL14 VGND14 VDD VSS hb_bitcell
xc14_15 WWL14 RWL14 BL15 BLB15 RBL15 VGND14 VDD VSS hb_bitcell
xt14 VGND14 ACT VSS hb_tail

* word 15
xc15_0 WWL15 RWL15 BL0 BLB0 RBL0 VGND15 VDD VSS hb_bitcell
xc15_1 WWL15 RWL15 BL1 BLB1 RBL1 VGND15 VDD VSS hb_bitcell
xc15_2 WWL15 RWL15 BL2 BLB2 RBL2 VGND15 VDD VSS hb_bitcell
xc15_3 WWL15 RWL15 BL3 BLB3 RBL3 VGND15 VDD VSS hb_bitcell
xc15_4 WWL15 RWL15 BL4 BLB4 RBL4 VGND15 VDD VSS hb_bitcell
xc15_5 WWL15 RWL15 BL5 BLB5 RBL5 VGND15 VDD VSS hb_bitcell
xc15_6 WWL15 RWL15 BL6 BLB6 RBL6 VGND15 VDD VSS hb_bitcell
xc15_7 WWL15 RWL15 BL7 BLB7 RBL7 VGND15 VDD VSS hb_bitcell
xc15_8 WWL15 RWL15 BL8 BLB8 RBL8 VGND15 VDD VSS hb_bitcell
xc15_9 WWL15 RWL15 BL9 BLB9 RBL9 VGND15 VDD VSS hb_bitcell
xc15_10 WWL15 RWL15 BL10 BLB10 RBL10 VGND15 VDD VSS hb_bitcell
xc15_11 WWL15 RWL15 BL11 BLB11 RBL11 VGND15 VDD VSS hb_bitcell
xc15_12 WWL15 RWL15 BL12 BLB12 RBL12 VGND15 VDD VSS hb_bitcell
xc15_13 WWL15 RWL15 BL13 BLB13 RBL13 VGND15 VDD VSS hb_bitcell
xc15_14 WWL15 RWL15 BL14 BLB14 RBL14 VGND15 VDD VSS hb_bitcell
xc15_15 WWL15 RWL15 BL15 BLB15 RBL15 VGND15 VDD VSS hb_bitcell
xt15 VGND15 ACT VSS hb_tail
.ends hb_array

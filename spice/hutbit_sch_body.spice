* ----------------------------------------------------------------------------
* hutbit_sch_body.spice  Hutbit top-level instances on the schematic array
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.

.include hutbit_test.spice

* core
xperiph VDD VSS CLK CORE_WE CORE_HOLD CORE_A3 CORE_A2 CORE_A1 CORE_A0
+ CORE_D15 CORE_D14 CORE_D13 CORE_D12 CORE_D11 CORE_D10 CORE_D9 CORE_D8
+ CORE_D7 CORE_D6 CORE_D5 CORE_D4 CORE_D3 CORE_D2 CORE_D1 CORE_D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ ACT
+ hb_periphery

xarray
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ ACT VDD VSS
+ hb_array_sch

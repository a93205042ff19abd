* ----------------------------------------------------------------------------
* hb_periphery.spice  Hutbit columns, decoder, control and tail control
* ----------------------------------------------------------------------------
* VDD and VSS lead the port list. On an instance line of a hundred nodes or more,
* ngspice renames a later node that shares its name with a parameter, and vdd is one.
.include ../build/xschem/hb_ctrl.spice
.include ../build/xschem/hb_tailctl.spice
.include ../build/xschem/hb_predec.spice
.include ../build/xschem/hb_wldrv.spice
.include ../build/xschem/hb_pre.spice
.include ../build/xschem/hb_sense.spice
.include ../build/xschem/hb_olatch.spice
.include ../build/xschem/hb_wdrv.spice

.subckt hb_periphery VDD VSS CLK WE HOLD A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ BLB15 BLB14 BLB13 BLB12 BLB11 BLB10 BLB9 BLB8 BLB7 BLB6 BLB5 BLB4 BLB3 BLB2 BLB1 BLB0
+ RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0
+ ACT

* control
xctrl    CLK WE HOLD PRE_N WPRE_N REN WEN LE HOLDI VDD VSS  hb_ctrl
xtailctl HOLDI ACT VDD VSS                                  hb_tailctl

* predecoders
xpredlo A1 A0 PL0_N PL1_N PL2_N PL3_N VDD VSS  hb_predec
xpredhi A3 A2 PH0_N PH1_N PH2_N PH3_N VDD VSS  hb_predec

* word drivers
xwl0  PL0_N PH0_N REN WEN RWL0  WWL0  VDD VSS  hb_wldrv
xwl1  PL1_N PH0_N REN WEN RWL1  WWL1  VDD VSS  hb_wldrv
xwl2  PL2_N PH0_N REN WEN RWL2  WWL2  VDD VSS  hb_wldrv
xwl3  PL3_N PH0_N REN WEN RWL3  WWL3  VDD VSS  hb_wldrv
xwl4  PL0_N PH1_N REN WEN RWL4  WWL4  VDD VSS  hb_wldrv
xwl5  PL1_N PH1_N REN WEN RWL5  WWL5  VDD VSS  hb_wldrv
xwl6  PL2_N PH1_N REN WEN RWL6  WWL6  VDD VSS  hb_wldrv
xwl7  PL3_N PH1_N REN WEN RWL7  WWL7  VDD VSS  hb_wldrv
xwl8  PL0_N PH2_N REN WEN RWL8  WWL8  VDD VSS  hb_wldrv
xwl9  PL1_N PH2_N REN WEN RWL9  WWL9  VDD VSS  hb_wldrv
xwl10 PL2_N PH2_N REN WEN RWL10 WWL10 VDD VSS  hb_wldrv
xwl11 PL3_N PH2_N REN WEN RWL11 WWL11 VDD VSS  hb_wldrv
xwl12 PL0_N PH3_N REN WEN RWL12 WWL12 VDD VSS  hb_wldrv
xwl13 PL1_N PH3_N REN WEN RWL13 WWL13 VDD VSS  hb_wldrv
xwl14 PL2_N PH3_N REN WEN RWL14 WWL14 VDD VSS  hb_wldrv
xwl15 PL3_N PH3_N REN WEN RWL15 WWL15 VDD VSS  hb_wldrv

* read columns
xpre0  PRE_N RBL0  VDD  hb_pre
xpre1  PRE_N RBL1  VDD  hb_pre
xpre2  PRE_N RBL2  VDD  hb_pre
xpre3  PRE_N RBL3  VDD  hb_pre
xpre4  PRE_N RBL4  VDD  hb_pre
xpre5  PRE_N RBL5  VDD  hb_pre
xpre6  PRE_N RBL6  VDD  hb_pre
xpre7  PRE_N RBL7  VDD  hb_pre
xpre8  PRE_N RBL8  VDD  hb_pre
xpre9  PRE_N RBL9  VDD  hb_pre
xpre10 PRE_N RBL10 VDD  hb_pre
xpre11 PRE_N RBL11 VDD  hb_pre
xpre12 PRE_N RBL12 VDD  hb_pre
xpre13 PRE_N RBL13 VDD  hb_pre
xpre14 PRE_N RBL14 VDD  hb_pre
xpre15 PRE_N RBL15 VDD  hb_pre

xsense0  RBL0  SO0  VDD VSS  hb_sense
xsense1  RBL1  SO1  VDD VSS  hb_sense
xsense2  RBL2  SO2  VDD VSS  hb_sense
xsense3  RBL3  SO3  VDD VSS  hb_sense
xsense4  RBL4  SO4  VDD VSS  hb_sense
xsense5  RBL5  SO5  VDD VSS  hb_sense
xsense6  RBL6  SO6  VDD VSS  hb_sense
xsense7  RBL7  SO7  VDD VSS  hb_sense
xsense8  RBL8  SO8  VDD VSS  hb_sense
xsense9  RBL9  SO9  VDD VSS  hb_sense
xsense10 RBL10 SO10 VDD VSS  hb_sense
xsense11 RBL11 SO11 VDD VSS  hb_sense
xsense12 RBL12 SO12 VDD VSS  hb_sense
xsense13 RBL13 SO13 VDD VSS  hb_sense
xsense14 RBL14 SO14 VDD VSS  hb_sense
xsense15 RBL15 SO15 VDD VSS  hb_sense

xlatch0  SO0  LE Q0  VDD VSS  hb_olatch
xlatch1  SO1  LE Q1  VDD VSS  hb_olatch
xlatch2  SO2  LE Q2  VDD VSS  hb_olatch
xlatch3  SO3  LE Q3  VDD VSS  hb_olatch
xlatch4  SO4  LE Q4  VDD VSS  hb_olatch
xlatch5  SO5  LE Q5  VDD VSS  hb_olatch
xlatch6  SO6  LE Q6  VDD VSS  hb_olatch
xlatch7  SO7  LE Q7  VDD VSS  hb_olatch
xlatch8  SO8  LE Q8  VDD VSS  hb_olatch
xlatch9  SO9  LE Q9  VDD VSS  hb_olatch
xlatch10 SO10 LE Q10 VDD VSS  hb_olatch
xlatch11 SO11 LE Q11 VDD VSS  hb_olatch
xlatch12 SO12 LE Q12 VDD VSS  hb_olatch
xlatch13 SO13 LE Q13 VDD VSS  hb_olatch
xlatch14 SO14 LE Q14 VDD VSS  hb_olatch
xlatch15 SO15 LE Q15 VDD VSS  hb_olatch

* write columns
xwdrv0  D0  WEN WPRE_N BL0  BLB0  VDD VSS  hb_wdrv
xwdrv1  D1  WEN WPRE_N BL1  BLB1  VDD VSS  hb_wdrv
xwdrv2  D2  WEN WPRE_N BL2  BLB2  VDD VSS  hb_wdrv
xwdrv3  D3  WEN WPRE_N BL3  BLB3  VDD VSS  hb_wdrv
xwdrv4  D4  WEN WPRE_N BL4  BLB4  VDD VSS  hb_wdrv
xwdrv5  D5  WEN WPRE_N BL5  BLB5  VDD VSS  hb_wdrv
xwdrv6  D6  WEN WPRE_N BL6  BLB6  VDD VSS  hb_wdrv
xwdrv7  D7  WEN WPRE_N BL7  BLB7  VDD VSS  hb_wdrv
xwdrv8  D8  WEN WPRE_N BL8  BLB8  VDD VSS  hb_wdrv
xwdrv9  D9  WEN WPRE_N BL9  BLB9  VDD VSS  hb_wdrv
xwdrv10 D10 WEN WPRE_N BL10 BLB10 VDD VSS  hb_wdrv
xwdrv11 D11 WEN WPRE_N BL11 BLB11 VDD VSS  hb_wdrv
xwdrv12 D12 WEN WPRE_N BL12 BLB12 VDD VSS  hb_wdrv
xwdrv13 D13 WEN WPRE_N BL13 BLB13 VDD VSS  hb_wdrv
xwdrv14 D14 WEN WPRE_N BL14 BLB14 VDD VSS  hb_wdrv
xwdrv15 D15 WEN WPRE_N BL15 BLB15 VDD VSS  hb_wdrv

* estimated wire loads
* Column-wide controls run about 70 um across the 16 columns, word-wide ones about 50 um
* down the 16 rows, at 0.2 fF/um; sw_fox_cap moves them with the kit's capacitance corner.
cwpre  WPRE_N VSS {14f*sw_fox_cap}
cpre   PRE_N  VSS {14f*sw_fox_cap}
cle    LE     VSS {14f*sw_fox_cap}
cwen   WEN    VSS {24f*sw_fox_cap}
cren   REN    VSS {10f*sw_fox_cap}
cact   ACT    VSS {10f*sw_fox_cap}
cpl0   PL0_N  VSS {10f*sw_fox_cap}
cpl1   PL1_N  VSS {10f*sw_fox_cap}
cpl2   PL2_N  VSS {10f*sw_fox_cap}
cpl3   PL3_N  VSS {10f*sw_fox_cap}
cph0   PH0_N  VSS {10f*sw_fox_cap}
cph1   PH1_N  VSS {10f*sw_fox_cap}
cph2   PH2_N  VSS {10f*sw_fox_cap}
cph3   PH3_N  VSS {10f*sw_fox_cap}
.ends hb_periphery

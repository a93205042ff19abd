* ----------------------------------------------------------------------------
* hb_ctl.spice  Hutbit control block: predecoders, control and tail control
* ----------------------------------------------------------------------------
.include ../build/xschem/hb_ctrl.spice
.include ../build/xschem/hb_tailctl.spice
.include ../build/xschem/hb_predec.spice

.subckt hb_ctl CLK WE HOLD A3 A2 A1 A0 PRE_N WPRE_N REN WEN LE ACT
+ PL0_N PL1_N PL2_N PL3_N PH0_N PH1_N PH2_N PH3_N VDD VSS
xctrl    CLK WE HOLD PRE_N WPRE_N REN WEN LE HOLDI VDD VSS  hb_ctrl
xtailctl HOLDI ACT VDD VSS                                  hb_tailctl
xpredlo  A1 A0 PL0_N PL1_N PL2_N PL3_N VDD VSS              hb_predec
xpredhi  A3 A2 PH0_N PH1_N PH2_N PH3_N VDD VSS              hb_predec
.ends hb_ctl

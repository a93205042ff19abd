* ----------------------------------------------------------------------------
* hb_col.spice  Hutbit column slice: one bit's read and write periphery
* ----------------------------------------------------------------------------
.include ../build/xschem/hb_pre.spice
.include ../build/xschem/hb_sense.spice
.include ../build/xschem/hb_olatch.spice
.include ../build/xschem/hb_wdrv.spice

.subckt hb_col D Q PRE_N WPRE_N WEN LE RBL BL BLB VDD VSS
xpre   PRE_N RBL VDD               hb_pre
xsense RBL SO VDD VSS              hb_sense
xlatch SO LE Q VDD VSS             hb_olatch
xwdrv  D WEN WPRE_N BL BLB VDD VSS hb_wdrv
.ends hb_col

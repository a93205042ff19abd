* ----------------------------------------------------------------------------
* hb_row.spice  Hutbit row slice: one word's wordline drivers
* ----------------------------------------------------------------------------
.include ../build/xschem/hb_wldrv.spice

.subckt hb_row PA_N PB_N REN WEN RWL WWL VDD VSS
xwl PA_N PB_N REN WEN RWL WWL VDD VSS hb_wldrv
.ends hb_row

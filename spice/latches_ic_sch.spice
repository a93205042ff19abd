* ----------------------------------------------------------------------------
* latches_ic_sch.spice  read latches at 0, schematic names
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
bstart_periph_xcol0_xlatch_x xperiph.xcol0.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol0.xlatch.x) - 0)
bstart_periph_xcol0_xlatch_y xperiph.xcol0.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol0.xlatch.y) - {vhigh})
bstart_periph_xcol1_xlatch_x xperiph.xcol1.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol1.xlatch.x) - 0)
bstart_periph_xcol1_xlatch_y xperiph.xcol1.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol1.xlatch.y) - {vhigh})
bstart_periph_xcol2_xlatch_x xperiph.xcol2.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol2.xlatch.x) - 0)
bstart_periph_xcol2_xlatch_y xperiph.xcol2.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol2.xlatch.y) - {vhigh})
bstart_periph_xcol3_xlatch_x xperiph.xcol3.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol3.xlatch.x) - 0)
bstart_periph_xcol3_xlatch_y xperiph.xcol3.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol3.xlatch.y) - {vhigh})
bstart_periph_xcol4_xlatch_x xperiph.xcol4.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol4.xlatch.x) - 0)
bstart_periph_xcol4_xlatch_y xperiph.xcol4.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol4.xlatch.y) - {vhigh})
bstart_periph_xcol5_xlatch_x xperiph.xcol5.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol5.xlatch.x) - 0)
bstart_periph_xcol5_xlatch_y xperiph.xcol5.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol5.xlatch.y) - {vhigh})
bstart_periph_xcol6_xlatch_x xperiph.xcol6.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol6.xlatch.x) - 0)
bstart_periph_xcol6_xlatch_y xperiph.xcol6.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol6.xlatch.y) - {vhigh})
bstart_periph_xcol7_xlatch_x xperiph.xcol7.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol7.xlatch.x) - 0)
bstart_periph_xcol7_xlatch_y xperiph.xcol7.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol7.xlatch.y) - {vhigh})
bstart_periph_xcol8_xlatch_x xperiph.xcol8.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol8.xlatch.x) - 0)
bstart_periph_xcol8_xlatch_y xperiph.xcol8.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol8.xlatch.y) - {vhigh})
bstart_periph_xcol9_xlatch_x xperiph.xcol9.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol9.xlatch.x) - 0)
bstart_periph_xcol9_xlatch_y xperiph.xcol9.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol9.xlatch.y) - {vhigh})
bstart_periph_xcol10_xlatch_x xperiph.xcol10.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol10.xlatch.x) - 0)
bstart_periph_xcol10_xlatch_y xperiph.xcol10.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol10.xlatch.y) - {vhigh})
bstart_periph_xcol11_xlatch_x xperiph.xcol11.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol11.xlatch.x) - 0)
bstart_periph_xcol11_xlatch_y xperiph.xcol11.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol11.xlatch.y) - {vhigh})
bstart_periph_xcol12_xlatch_x xperiph.xcol12.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol12.xlatch.x) - 0)
bstart_periph_xcol12_xlatch_y xperiph.xcol12.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol12.xlatch.y) - {vhigh})
bstart_periph_xcol13_xlatch_x xperiph.xcol13.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol13.xlatch.x) - 0)
bstart_periph_xcol13_xlatch_y xperiph.xcol13.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol13.xlatch.y) - {vhigh})
bstart_periph_xcol14_xlatch_x xperiph.xcol14.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol14.xlatch.x) - 0)
bstart_periph_xcol14_xlatch_y xperiph.xcol14.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol14.xlatch.y) - {vhigh})
bstart_periph_xcol15_xlatch_x xperiph.xcol15.xlatch.x 0 i = (1 - u(time))*(v(xperiph.xcol15.xlatch.x) - 0)
bstart_periph_xcol15_xlatch_y xperiph.xcol15.xlatch.y 0 i = (1 - u(time))*(v(xperiph.xcol15.xlatch.y) - {vhigh})

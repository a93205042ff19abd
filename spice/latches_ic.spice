* ----------------------------------------------------------------------------
* latches_ic.spice  read latches at 0
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
.ic v(xperiph.xcol0.xlatch_x)=0 v(xperiph.xcol0.xlatch_y)={vhigh}
.ic v(xperiph.xcol1.xlatch_x)=0 v(xperiph.xcol1.xlatch_y)={vhigh}
.ic v(xperiph.xcol2.xlatch_x)=0 v(xperiph.xcol2.xlatch_y)={vhigh}
.ic v(xperiph.xcol3.xlatch_x)=0 v(xperiph.xcol3.xlatch_y)={vhigh}
.ic v(xperiph.xcol4.xlatch_x)=0 v(xperiph.xcol4.xlatch_y)={vhigh}
.ic v(xperiph.xcol5.xlatch_x)=0 v(xperiph.xcol5.xlatch_y)={vhigh}
.ic v(xperiph.xcol6.xlatch_x)=0 v(xperiph.xcol6.xlatch_y)={vhigh}
.ic v(xperiph.xcol7.xlatch_x)=0 v(xperiph.xcol7.xlatch_y)={vhigh}
.ic v(xperiph.xcol8.xlatch_x)=0 v(xperiph.xcol8.xlatch_y)={vhigh}
.ic v(xperiph.xcol9.xlatch_x)=0 v(xperiph.xcol9.xlatch_y)={vhigh}
.ic v(xperiph.xcol10.xlatch_x)=0 v(xperiph.xcol10.xlatch_y)={vhigh}
.ic v(xperiph.xcol11.xlatch_x)=0 v(xperiph.xcol11.xlatch_y)={vhigh}
.ic v(xperiph.xcol12.xlatch_x)=0 v(xperiph.xcol12.xlatch_y)={vhigh}
.ic v(xperiph.xcol13.xlatch_x)=0 v(xperiph.xcol13.xlatch_y)={vhigh}
.ic v(xperiph.xcol14.xlatch_x)=0 v(xperiph.xcol14.xlatch_y)={vhigh}
.ic v(xperiph.xcol15.xlatch_x)=0 v(xperiph.xcol15.xlatch_y)={vhigh}

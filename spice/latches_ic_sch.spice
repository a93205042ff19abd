* ----------------------------------------------------------------------------
* latches_ic_sch.spice  read latches at 0, schematic names
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
.ic v(xperiph.xcol0.xlatch.x)=0 v(xperiph.xcol0.xlatch.y)={vhigh}
.ic v(xperiph.xcol1.xlatch.x)=0 v(xperiph.xcol1.xlatch.y)={vhigh}
.ic v(xperiph.xcol2.xlatch.x)=0 v(xperiph.xcol2.xlatch.y)={vhigh}
.ic v(xperiph.xcol3.xlatch.x)=0 v(xperiph.xcol3.xlatch.y)={vhigh}
.ic v(xperiph.xcol4.xlatch.x)=0 v(xperiph.xcol4.xlatch.y)={vhigh}
.ic v(xperiph.xcol5.xlatch.x)=0 v(xperiph.xcol5.xlatch.y)={vhigh}
.ic v(xperiph.xcol6.xlatch.x)=0 v(xperiph.xcol6.xlatch.y)={vhigh}
.ic v(xperiph.xcol7.xlatch.x)=0 v(xperiph.xcol7.xlatch.y)={vhigh}
.ic v(xperiph.xcol8.xlatch.x)=0 v(xperiph.xcol8.xlatch.y)={vhigh}
.ic v(xperiph.xcol9.xlatch.x)=0 v(xperiph.xcol9.xlatch.y)={vhigh}
.ic v(xperiph.xcol10.xlatch.x)=0 v(xperiph.xcol10.xlatch.y)={vhigh}
.ic v(xperiph.xcol11.xlatch.x)=0 v(xperiph.xcol11.xlatch.y)={vhigh}
.ic v(xperiph.xcol12.xlatch.x)=0 v(xperiph.xcol12.xlatch.y)={vhigh}
.ic v(xperiph.xcol13.xlatch.x)=0 v(xperiph.xcol13.xlatch.y)={vhigh}
.ic v(xperiph.xcol14.xlatch.x)=0 v(xperiph.xcol14.xlatch.y)={vhigh}
.ic v(xperiph.xcol15.xlatch.x)=0 v(xperiph.xcol15.xlatch.y)={vhigh}

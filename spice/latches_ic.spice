* ----------------------------------------------------------------------------
* latches_ic.spice  read latches at 0
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
.ic v(xperiph.xlatch0.x)=0 v(xperiph.xlatch0.y)={vhigh}
.ic v(xperiph.xlatch1.x)=0 v(xperiph.xlatch1.y)={vhigh}
.ic v(xperiph.xlatch2.x)=0 v(xperiph.xlatch2.y)={vhigh}
.ic v(xperiph.xlatch3.x)=0 v(xperiph.xlatch3.y)={vhigh}
.ic v(xperiph.xlatch4.x)=0 v(xperiph.xlatch4.y)={vhigh}
.ic v(xperiph.xlatch5.x)=0 v(xperiph.xlatch5.y)={vhigh}
.ic v(xperiph.xlatch6.x)=0 v(xperiph.xlatch6.y)={vhigh}
.ic v(xperiph.xlatch7.x)=0 v(xperiph.xlatch7.y)={vhigh}
.ic v(xperiph.xlatch8.x)=0 v(xperiph.xlatch8.y)={vhigh}
.ic v(xperiph.xlatch9.x)=0 v(xperiph.xlatch9.y)={vhigh}
.ic v(xperiph.xlatch10.x)=0 v(xperiph.xlatch10.y)={vhigh}
.ic v(xperiph.xlatch11.x)=0 v(xperiph.xlatch11.y)={vhigh}
.ic v(xperiph.xlatch12.x)=0 v(xperiph.xlatch12.y)={vhigh}
.ic v(xperiph.xlatch13.x)=0 v(xperiph.xlatch13.y)={vhigh}
.ic v(xperiph.xlatch14.x)=0 v(xperiph.xlatch14.y)={vhigh}
.ic v(xperiph.xlatch15.x)=0 v(xperiph.xlatch15.y)={vhigh}

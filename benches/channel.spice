* Channel fixture on the transistors
.include ../cells/ortblend.spice
.include fixture.spice
.include codes.spice

* Start the operating point from its design levels. Without them ngspice reaches it only by
* gmin stepping, in about 25 times the Newton iterations. The guess at iref matters most.
.nodeset v(iref)=0.8
.nodeset v(xdut.vcm)=1 v(xdut.gp)=1 v(xdut.gn)=1 v(xdut.vhp)=1 v(xdut.vhn)=1
+ v(xdut.vcp)=1 v(xdut.vcn)=1 v(outp)=1 v(outn)=1

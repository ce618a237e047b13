* Two-axis fixture on the transistors
.include ../cells/ortblend_xy.spice
.include fixture_xy.spice
.include codes_xy.spice

* Start the operating point from its design levels. Without them ngspice reaches it only by
* gmin stepping, which takes several times as long. The guess at iref matters most.
.nodeset v(iref)=0.8
.nodeset v(xdut.vcm_x)=1 v(xdut.gp_x)=1 v(xdut.gn_x)=1 v(xdut.vhp_x)=1 v(xdut.vhn_x)=1
+ v(xdut.vcp_x)=1 v(xdut.vcn_x)=1 v(outp_x)=1 v(outn_x)=1
.nodeset v(xdut.vcm_y)=1 v(xdut.gp_y)=1 v(xdut.gn_y)=1 v(xdut.vhp_y)=1 v(xdut.vhn_y)=1
+ v(xdut.vcp_y)=1 v(xdut.vcn_y)=1 v(outp_y)=1 v(outn_y)=1

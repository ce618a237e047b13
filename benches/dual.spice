* Two-axis fixture on the transistors
.include ../cells/ortblend_xy.spice
.include fixture_xy.spice
.include codes_xy.spice

* Start the operating point from the typical one, which benches/nodesets.py writes.
.nodeset v(iref)=0.8 v(outp_x)=1 v(outn_x)=1 v(outp_y)=1 v(outn_y)=1
.include dual_nodesets.spice

* Channel fixture on the transistors
.include ../cells/ortblend.spice
.include fixture.spice
.include codes.spice

* Start the operating point from the typical one, which benches/nodesets.py writes.
.nodeset v(iref)=0.8 v(outp)=1 v(outn)=1
.include channel_nodesets.spice

* Offset current DAC

.subckt offdac vdd vss ib sump sumn oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7

* code inverters
xmpi0 ob0 oc0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni0 ob0 oc0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi1 ob1 oc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni1 ob1 oc1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi2 ob2 oc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni2 ob2 oc2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi3 ob3 oc3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni3 ob3 oc3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi4 ob4 oc4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni4 ob4 oc4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi5 ob5 oc5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni5 ob5 oc5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi6 ob6 oc6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni6 ob6 oc6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi7 ob7 oc7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni7 ob7 oc7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* reference, 625 nA from a 10 uA input on iref alone
* The ratios are set by whole units (m), because the kit's narrow-width effect moves a
* 2 um device's current by about a factor of two against a wide one.
xmpi ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input diode, 10 uA
xmpr nd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy, 10 uA
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 16 units
xmnm vg nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 625 nA
xmne nd vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row ends, off
xmnx vg vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shares the copy's drain, off

* The stage offsets grow with the share over temperature while part of the offset (the Hall
* plate's, and threshold mismatch) stays flat, so the step is set to drift between the two.
* The diode's source resistor lifts each unit's current by exp(I R / n kT/q), about 1.3 at
* 27 C and less as the part warms, which cancels about half of the feedback resistors' rise.
xmpd vg vg vgs vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=160 mult=160 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 160 LSB units, ten rows
xmpde vg vdd vgs vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row ends, off
xrpd0 vdd ra vss sky130_fd_pr__res_high_po w=1 l=15.09 $ three segments, 15.6 kOhm with heads, 9.6 mV at 625 nA
xrpd1 ra rb vss sky130_fd_pr__res_high_po w=1 l=15.09
xrpd2 rb vgs vss sky130_fd_pr__res_high_po w=1 l=15.09

* binary sources, about 5 nA a unit
* Regular-threshold sources are switched at the gate and tied to the bus for good. An off
* bit then sits at zero gate drive and leaks nothing at 125 C, where a drain switch on the
* lvt device leaked tens of nA into the summing node.
xms0 bus g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LSB unit
xms1 bus g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 bus g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 bus g3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 bus g4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5 bus g5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6 bus g6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmse bus vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=17 mult=17 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row ends and centre, off

* gate switches, to vg for a set bit and to vdd for a clear one
xmtn0 vg oc0 g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate node only
xmtp0 vg ob0 g0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff0 g0 oc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn1 vg oc1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp1 vg ob1 g1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff1 g1 oc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn2 vg oc2 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp2 vg ob2 g2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff2 g2 oc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn3 vg oc3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp3 vg ob3 g3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff3 g3 oc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn4 vg oc4 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp4 vg ob4 g4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff4 g4 oc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn5 vg oc5 g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp5 vg ob5 g5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff5 g5 oc5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn6 vg oc6 g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp6 vg ob6 g6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff6 g6 oc6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sign, into sump for a positive code
* Current into sump pulls outn down through its feedback resistor, so outp - outn rises.
* The off switch sees no drain-source voltage, so lvt devices leak nothing here.
xmgp bus oc7 sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ nA, drop negligible
xmgn bus ob7 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68

* junction leakage balance
* The 144 source drains on the bus leak about 2.5 nA from the well at 125 C. An off copy of
* the array's drains leaks the same into the other summing node, so the leak is common mode.
xmdummy lbus vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=144 mult=144 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drains of every unit on the bus
xmlp lbus ob7 sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmln lbus oc7 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68

* antenna diodes on the code inputs
xdoc0 vss oc0 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdoc1 vss oc1 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdoc2 vss oc2 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdoc3 vss oc3 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdoc4 vss oc4 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdoc5 vss oc5 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdoc6 vss oc6 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdoc7 vss oc7 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

.ends offdac

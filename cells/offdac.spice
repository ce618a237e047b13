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

* reference, 625 nA from a 10 uA input on ib
* The ratios are set by whole units (m), because the kit's narrow-width effect moves a
* 2 um device's current by about a factor of two against a wide one.
xmpi ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode, 16 units
xmpr vg ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 625 nA
xmpe ib vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row ends, off
xmpx vg vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shares the copy's drain, off

* The sinks and their diode sit on vss, which the supply's ripple does not move, so a set
* bit's weak-inversion sink keeps its current when vdd moves. The gate wiring runs beside
* vss and itself, and the decap holds vg against what is left of its coupling to vdd.
* The stage offsets grow with the share over temperature while part of the offset (the Hall
* plate's, and threshold mismatch) stays flat, so the step is set to drift between the two.
* The diode's source resistor lifts each unit's current above the diode's by
* exp(I R / n kT/q), a factor that falls as the part warms and so cancels part of the
* feedback resistors' rise. The segment's length sets how fast the unit falls as it warms.
xmnd vg vg vgs vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=160 mult=160 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 160 LSB units, ten rows
xmnde vg vss vgs vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row ends, off
xrpd0 vss vgs vss sky130_fd_pr__res_high_po w=1 l=20 $ 7.1 kOhm with heads, 4.4 mV at 625 nA
xmdc vss vg vss vss sky130_fd_pr__pfet_01v8 w=10 l=8 m=36 mult=36 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ decap, about 20 pF: accumulation under the gate in an n-well tied to vss

* binary sinks, about 5 nA a unit
* Regular-threshold sinks are switched at the gate and tied to the bus for good. An off
* bit then sits at zero gate drive and leaks nothing at 125 C.
xms0 bus g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LSB unit
xms1 bus g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 bus g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 bus g3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 bus g4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5 bus g5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6 bus g6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmse bus vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=17 mult=17 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row ends and centre, off

* gate switches, to vg for a set bit and to vss for a clear one
* nfets alone: vg sits about 0.4 V above vss, and a pfet's junctions in the vdd well would
* couple the supply into the gate line.
xmtn0 vg oc0 g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate node only
xmoff0 g0 ob0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn1 vg oc1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff1 g1 ob1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn2 vg oc2 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff2 g2 ob2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn3 vg oc3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff3 g3 ob3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn4 vg oc4 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff4 g4 ob4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn5 vg oc5 g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff5 g5 ob5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn6 vg oc6 g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff6 g6 ob6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sign, out of sumn for a positive code
* Current drawn from sumn lifts outp through its feedback resistor, so outp - outn rises.
* The off switch sees no drain-source voltage, so lvt devices leak nothing here.
xmgp bus oc7 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ nA, drop negligible
xmgn bus ob7 sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68

* junction leakage balance
* The 144 sink drains on the bus leak into the substrate at 125 C. An off copy of the
* array's drains leaks the same from the other summing node, so the leak is common mode.
xmdummy lbus vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=144 mult=144 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drains of every unit on the bus
xmlp lbus ob7 sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmln lbus oc7 sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68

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

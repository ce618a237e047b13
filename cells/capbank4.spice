* Corner trim capacitor bank

.subckt capbank4 vdd vss fc0 fc1 fc2 fc3 outp outn

* Give each side its own bottom plate and switch. A plate shared by both sides
* would sit at the differential virtual ground, and its switch would then not
* change the differential load.

* bit 0, 1 unit a side
xc0p0 outp bp0 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38 $ unit, 0.026 of the code-8 node capacitance
xms0p bp0 fc0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well below 0.3% of the unit
xc0n0 outn bn0 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38 $ unit, 0.026 of the code-8 node capacitance
xms0n bn0 fc0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well below 0.3% of the unit

* bit 1, 2 units a side
xc1p0 outp bp1 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc1p1 outp bp1 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xms1p bp1 fc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit
xc1n0 outn bn1 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc1n1 outn bn1 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xms1n bn1 fc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit

* bit 2, 4 units a side
xc2p0 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc2p1 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc2p2 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc2p3 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xms2p bp2 fc2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit
xc2n0 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc2n1 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc2n2 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc2n3 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xms2n bn2 fc2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit

* bit 3, 8 units a side
xc3p0 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3p1 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3p2 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3p3 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3p4 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3p5 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3p6 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3p7 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xms3p bp3 fc3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit
xc3n0 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3n1 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3n2 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3n3 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3n4 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3n5 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3n6 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xc3n7 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xms3n bn3 fc3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit


.ends capbank4

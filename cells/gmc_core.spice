* Hall and coil gm-C stages

.include ota_hall.spice
.include ota_deg.spice
.include capbank4.spice

.subckt gmc_core vdd vss ib_hall ib_cin ib_loss vcm hp hn cp cn fc0 fc1 fc2 fc3 vhp vhn vcp vcn
+ cmo_hall cmi_hall cmo_cin cmi_cin cmo_loss cmi_loss

* Hall low-pass
xhall vdd vss ib_hall vcm hp hn vhp vhn cmo_hall cmi_hall ota_hall
xbank_hall vdd vss fc0 fc1 fc2 fc3 vhp vhn capbank4

* Hall capacitor, 15 bank units across the outputs
* Alternate the bottom plate between the sides so both see the same plate parasitic.
xch0 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch1 vhn vhp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch2 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch3 vhn vhp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch4 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch5 vhn vhp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch6 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch7 vhn vhp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch8 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch9 vhn vhp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch10 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch11 vhn vhp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch12 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch13 vhn vhp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch14 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38

* coil integrator
xcin vdd vss ib_cin vcm cp cn vcp vcn cmo_cin cmi_cin ota_deg
xloss vdd vss ib_loss vcm vcn vcp vcp vcn cmo_loss cmi_loss ota_deg_loss
* coil copy of the bank at code 8
* Only bit 3 is drawn, switched on for good. The off bits of a code-8 bank add
* about 0.1% of the node capacitance, so they are left out.
xcbp0 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbp1 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbp2 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbp3 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbp4 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbp5 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbp6 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbp7 vcp cbp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xmcbp cbp vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the bank's bit-3 switch, held on
xcbn0 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbn1 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbn2 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbn3 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbn4 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbn5 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbn6 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcbn7 vcn cbn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xmcbn cbn vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the bank's bit-3 switch, held on

* coil capacitor, 15 bank units across the outputs, plates alternated
xcc0 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc1 vcn vcp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc2 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc3 vcn vcp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc4 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc5 vcn vcp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc6 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc7 vcn vcp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc8 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc9 vcn vcp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc10 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc11 vcn vcp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc12 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc13 vcn vcp sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc14 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38

* coil input bias
xrbp vcm cp vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kOhm, no DC current
xrbn vcm cn vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kOhm, no DC current


* antenna diodes on the trim code inputs
xdfc0 vss fc0 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdfc1 vss fc1 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdfc2 vss fc2 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdfc3 vss fc3 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2

.ends gmc_core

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
xch0 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch1 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch2 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch3 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch4 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch5 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch6 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch7 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch8 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch9 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch10 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch11 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch12 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch13 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xch14 vhp vhn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38

* coil integrator
xcin vdd vss ib_cin vcm cp cn vcp vcn cmo_cin cmi_cin ota_deg
xloss vdd vss ib_loss vcm vcn vcp vcp vcn cmo_loss cmi_loss ota_deg_loss
* Tie the coil bank to code 8 so the coil node carries the Hall node's load.
xbank_coil vdd vss vss vss vss vdd vcp vcn capbank4

* coil capacitor, 15 bank units across the outputs
xcc0 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc1 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc2 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc3 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc4 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc5 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc6 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc7 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc8 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc9 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc10 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc11 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc12 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc13 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38
xcc14 vcp vcn sky130_fd_pr__cap_mim_m3_1 w=39.38 l=39.38

* coil input bias
xrbp vcm cp vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kOhm, no DC current
xrbn vcm cn vss sky130_fd_pr__res_high_po w=0.35 l=250 $ about 250 kOhm, no DC current

* estimated wire loads
cwire_vhp vhp vss 50f
cwire_vhn vhn vss 50f
cwire_vcp vcp vss 50f
cwire_vcn vcn vss 50f

.ends gmc_core

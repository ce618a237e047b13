* Ortblend top level
.include ../cells/bias.spice
.include ../cells/coil_clamp.spice
.include ../cells/gmc_core.spice
.include ../cells/outamp.spice

.subckt ortblend vdd vss iref hp hn cp cn outp outn fc0 fc1 fc2 fc3 gc0 gc1 gc2 gc3 gc4 gc5
+ oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en
* The second branch set is off with en_y at vss. Its outputs are held at vdd inside the bias.
xbias vdd vss iref en vss vcm ib_hall ib_cin ib_loss ib_out ib_dac vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y ib_dac_y
+ bias
xclamp vdd vss cp cn gp gn coil_clamp
xcore vdd vss ib_hall ib_cin ib_loss vcm hp hn gp gn fc0 fc1 fc2 fc3 vhp vhn vcp vcn
+ cm_hall cm_hall cm_cin cm_cin cm_loss cm_loss gmc_core
xout vdd vss ib_out ib_dac vcm vhp vhn vcp vcn gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en
+ outp outn outp outn cm_out cm_out outamp
.ends ortblend

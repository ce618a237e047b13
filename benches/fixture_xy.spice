* Two-axis fixture around the ortblend_xy subcircuit
.include sensors.spice

* supply network of the chip, shared by both channels
* The bench source is vsupply and the bench ground is node 0. The macro sees vdd and vss.
rsupply_vdd vsupply vdd_wire 1
lsupply_vdd vdd_wire vdd 1n
rsupply_vss vss vss_wire 1
lsupply_vss vss_wire 0 1n

* reference current from the chip's own supply
.include reference.spice

* sensors, each channel on its own primary current
xhall_x ip_x mid_x hp_x hn_x hall_plate
xcoil_x mid_x 0 cp_x cn_x pickup_coil spread={spread_x}
xhall_y ip_y mid_y hp_y hn_y hall_plate
xcoil_y mid_y 0 cp_y cn_y pickup_coil spread={spread_y}

xdut vdd vss iref
+ hp_x hn_x cp_x cn_x outp_x outn_x fc0_x fc1_x fc2_x fc3_x gc0_x gc1_x gc2_x gc3_x gc4_x gc5_x
+ oc0_x oc1_x oc2_x oc3_x oc4_x oc5_x oc6_x oc7_x en_x
+ hp_y hn_y cp_y cn_y outp_y outn_y fc0_y fc1_y fc2_y fc3_y gc0_y gc1_y gc2_y gc3_y gc4_y gc5_y
+ oc0_y oc1_y oc2_y oc3_y oc4_y oc5_y oc6_y oc7_y en_y
+ ortblend_xy

* output loads
cloadp_x outp_x 0 5p
cloadn_x outn_x 0 5p
rload_x outp_x outn_x 50k
cloadp_y outp_y 0 5p
cloadn_y outn_y 0 5p
rload_y outp_y outn_y 50k

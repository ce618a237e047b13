* Ortblend two-axis top level
.include ../cells/bias.spice
.include ../cells/coil_clamp.spice
.include ../cells/gmc_core.spice
.include ../cells/outamp.spice

.subckt ortblend_xy vdd vss iref
+ hp_x hn_x cp_x cn_x outp_x outn_x fc0_x fc1_x fc2_x fc3_x gc0_x gc1_x gc2_x gc3_x gc4_x gc5_x
+ oc0_x oc1_x oc2_x oc3_x oc4_x oc5_x oc6_x oc7_x en_x
+ hp_y hn_y cp_y cn_y outp_y outn_y fc0_y fc1_y fc2_y fc3_y gc0_y gc1_y gc2_y gc3_y gc4_y gc5_y
+ oc0_y oc1_y oc2_y oc3_y oc4_y oc5_y oc6_y oc7_y en_y
xbias vdd vss iref en_x en_y vcm_x ib_hall_x ib_cin_x ib_loss_x ib_out_x ib_dac_x vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y ib_dac_y
+ bias

* channel x
xclamp_x vdd vss cp_x cn_x gp_x gn_x coil_clamp
xcore_x vdd vss ib_hall_x ib_cin_x ib_loss_x vcm_x hp_x hn_x gp_x gn_x fc0_x fc1_x fc2_x fc3_x vhp_x vhn_x vcp_x vcn_x
+ cm_hall_x cm_hall_x cm_cin_x cm_cin_x cm_loss_x cm_loss_x gmc_core
xout_x vdd vss ib_out_x ib_dac_x vcm_x vhp_x vhn_x vcp_x vcn_x gc0_x gc1_x gc2_x gc3_x gc4_x gc5_x
+ oc0_x oc1_x oc2_x oc3_x oc4_x oc5_x oc6_x oc7_x en_x outp_x outn_x outp_x outn_x cm_out_x cm_out_x outamp

* channel y
xclamp_y vdd vss cp_y cn_y gp_y gn_y coil_clamp
xcore_y vdd vss ib_hall_y ib_cin_y ib_loss_y vcm_y hp_y hn_y gp_y gn_y fc0_y fc1_y fc2_y fc3_y vhp_y vhn_y vcp_y vcn_y
+ cm_hall_y cm_hall_y cm_cin_y cm_cin_y cm_loss_y cm_loss_y gmc_core
xout_y vdd vss ib_out_y ib_dac_y vcm_y vhp_y vhn_y vcp_y vcn_y gc0_y gc1_y gc2_y gc3_y gc4_y gc5_y
+ oc0_y oc1_y oc2_y oc3_y oc4_y oc5_y oc6_y oc7_y en_y outp_y outn_y outp_y outn_y cm_out_y cm_out_y outamp
.ends ortblend_xy

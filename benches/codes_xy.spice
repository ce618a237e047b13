* Trim code fixture of both channels

* nominal codes
.param gcode_x=24 fcode_x=7 gcode_y=24 fcode_y=7 ocode_x=0 ocode_y=0 spread_x=1 spread_y=1

* code supply, the level that the trim register drives the code pins to
* A bench that ramps vdd sets code_start = 0 and code_rise to its ramp time.
.param code_start=1 code_rise=10u
vcode vcode 0 pwl(0 {vdd*code_start} {code_rise} {vdd})

* channel x codes, each through a register output's 1 kOhm
vgcode_x gcode_x_set 0 {gcode_x}
bgc0_x gc0_x_drive 0 v=v(vcode)*(floor((v(gcode_x_set)+0.5)/1)-2*floor((v(gcode_x_set)+0.5)/2))
rgc0_x gc0_x_drive gc0_x 1k
bgc1_x gc1_x_drive 0 v=v(vcode)*(floor((v(gcode_x_set)+0.5)/2)-2*floor((v(gcode_x_set)+0.5)/4))
rgc1_x gc1_x_drive gc1_x 1k
bgc2_x gc2_x_drive 0 v=v(vcode)*(floor((v(gcode_x_set)+0.5)/4)-2*floor((v(gcode_x_set)+0.5)/8))
rgc2_x gc2_x_drive gc2_x 1k
bgc3_x gc3_x_drive 0 v=v(vcode)*(floor((v(gcode_x_set)+0.5)/8)-2*floor((v(gcode_x_set)+0.5)/16))
rgc3_x gc3_x_drive gc3_x 1k
bgc4_x gc4_x_drive 0 v=v(vcode)*(floor((v(gcode_x_set)+0.5)/16)-2*floor((v(gcode_x_set)+0.5)/32))
rgc4_x gc4_x_drive gc4_x 1k
bgc5_x gc5_x_drive 0 v=v(vcode)*(floor((v(gcode_x_set)+0.5)/32)-2*floor((v(gcode_x_set)+0.5)/64))
rgc5_x gc5_x_drive gc5_x 1k
vfcode_x fcode_x_set 0 {fcode_x}
bfc0_x fc0_x_drive 0 v=v(vcode)*(floor((v(fcode_x_set)+0.5)/1)-2*floor((v(fcode_x_set)+0.5)/2))
rfc0_x fc0_x_drive fc0_x 1k
bfc1_x fc1_x_drive 0 v=v(vcode)*(floor((v(fcode_x_set)+0.5)/2)-2*floor((v(fcode_x_set)+0.5)/4))
rfc1_x fc1_x_drive fc1_x 1k
bfc2_x fc2_x_drive 0 v=v(vcode)*(floor((v(fcode_x_set)+0.5)/4)-2*floor((v(fcode_x_set)+0.5)/8))
rfc2_x fc2_x_drive fc2_x 1k
bfc3_x fc3_x_drive 0 v=v(vcode)*(floor((v(fcode_x_set)+0.5)/8)-2*floor((v(fcode_x_set)+0.5)/16))
rfc3_x fc3_x_drive fc3_x 1k

* channel y codes, each through a register output's 1 kOhm
vgcode_y gcode_y_set 0 {gcode_y}
bgc0_y gc0_y_drive 0 v=v(vcode)*(floor((v(gcode_y_set)+0.5)/1)-2*floor((v(gcode_y_set)+0.5)/2))
rgc0_y gc0_y_drive gc0_y 1k
bgc1_y gc1_y_drive 0 v=v(vcode)*(floor((v(gcode_y_set)+0.5)/2)-2*floor((v(gcode_y_set)+0.5)/4))
rgc1_y gc1_y_drive gc1_y 1k
bgc2_y gc2_y_drive 0 v=v(vcode)*(floor((v(gcode_y_set)+0.5)/4)-2*floor((v(gcode_y_set)+0.5)/8))
rgc2_y gc2_y_drive gc2_y 1k
bgc3_y gc3_y_drive 0 v=v(vcode)*(floor((v(gcode_y_set)+0.5)/8)-2*floor((v(gcode_y_set)+0.5)/16))
rgc3_y gc3_y_drive gc3_y 1k
bgc4_y gc4_y_drive 0 v=v(vcode)*(floor((v(gcode_y_set)+0.5)/16)-2*floor((v(gcode_y_set)+0.5)/32))
rgc4_y gc4_y_drive gc4_y 1k
bgc5_y gc5_y_drive 0 v=v(vcode)*(floor((v(gcode_y_set)+0.5)/32)-2*floor((v(gcode_y_set)+0.5)/64))
rgc5_y gc5_y_drive gc5_y 1k
vfcode_y fcode_y_set 0 {fcode_y}
bfc0_y fc0_y_drive 0 v=v(vcode)*(floor((v(fcode_y_set)+0.5)/1)-2*floor((v(fcode_y_set)+0.5)/2))
rfc0_y fc0_y_drive fc0_y 1k
bfc1_y fc1_y_drive 0 v=v(vcode)*(floor((v(fcode_y_set)+0.5)/2)-2*floor((v(fcode_y_set)+0.5)/4))
rfc1_y fc1_y_drive fc1_y 1k
bfc2_y fc2_y_drive 0 v=v(vcode)*(floor((v(fcode_y_set)+0.5)/4)-2*floor((v(fcode_y_set)+0.5)/8))
rfc2_y fc2_y_drive fc2_y 1k
bfc3_y fc3_y_drive 0 v=v(vcode)*(floor((v(fcode_y_set)+0.5)/8)-2*floor((v(fcode_y_set)+0.5)/16))
rfc3_y fc3_y_drive fc3_y 1k

* offset code, sign and magnitude, oc7 set for a negative code
vocode_x ocode_x_set 0 {ocode_x}
boc0_x oc0_x_drive 0 v=v(vcode)*(floor((abs(v(ocode_x_set))+0.5)/1)-2*floor((abs(v(ocode_x_set))+0.5)/2))
roc0_x oc0_x_drive oc0_x 1k
boc1_x oc1_x_drive 0 v=v(vcode)*(floor((abs(v(ocode_x_set))+0.5)/2)-2*floor((abs(v(ocode_x_set))+0.5)/4))
roc1_x oc1_x_drive oc1_x 1k
boc2_x oc2_x_drive 0 v=v(vcode)*(floor((abs(v(ocode_x_set))+0.5)/4)-2*floor((abs(v(ocode_x_set))+0.5)/8))
roc2_x oc2_x_drive oc2_x 1k
boc3_x oc3_x_drive 0 v=v(vcode)*(floor((abs(v(ocode_x_set))+0.5)/8)-2*floor((abs(v(ocode_x_set))+0.5)/16))
roc3_x oc3_x_drive oc3_x 1k
boc4_x oc4_x_drive 0 v=v(vcode)*(floor((abs(v(ocode_x_set))+0.5)/16)-2*floor((abs(v(ocode_x_set))+0.5)/32))
roc4_x oc4_x_drive oc4_x 1k
boc5_x oc5_x_drive 0 v=v(vcode)*(floor((abs(v(ocode_x_set))+0.5)/32)-2*floor((abs(v(ocode_x_set))+0.5)/64))
roc5_x oc5_x_drive oc5_x 1k
boc6_x oc6_x_drive 0 v=v(vcode)*(floor((abs(v(ocode_x_set))+0.5)/64)-2*floor((abs(v(ocode_x_set))+0.5)/128))
roc6_x oc6_x_drive oc6_x 1k
boc7_x oc7_x_drive 0 v=v(vcode)*(v(ocode_x_set) < -0.5 ? 1 : 0)
roc7_x oc7_x_drive oc7_x 1k
vocode_y ocode_y_set 0 {ocode_y}
boc0_y oc0_y_drive 0 v=v(vcode)*(floor((abs(v(ocode_y_set))+0.5)/1)-2*floor((abs(v(ocode_y_set))+0.5)/2))
roc0_y oc0_y_drive oc0_y 1k
boc1_y oc1_y_drive 0 v=v(vcode)*(floor((abs(v(ocode_y_set))+0.5)/2)-2*floor((abs(v(ocode_y_set))+0.5)/4))
roc1_y oc1_y_drive oc1_y 1k
boc2_y oc2_y_drive 0 v=v(vcode)*(floor((abs(v(ocode_y_set))+0.5)/4)-2*floor((abs(v(ocode_y_set))+0.5)/8))
roc2_y oc2_y_drive oc2_y 1k
boc3_y oc3_y_drive 0 v=v(vcode)*(floor((abs(v(ocode_y_set))+0.5)/8)-2*floor((abs(v(ocode_y_set))+0.5)/16))
roc3_y oc3_y_drive oc3_y 1k
boc4_y oc4_y_drive 0 v=v(vcode)*(floor((abs(v(ocode_y_set))+0.5)/16)-2*floor((abs(v(ocode_y_set))+0.5)/32))
roc4_y oc4_y_drive oc4_y 1k
boc5_y oc5_y_drive 0 v=v(vcode)*(floor((abs(v(ocode_y_set))+0.5)/32)-2*floor((abs(v(ocode_y_set))+0.5)/64))
roc5_y oc5_y_drive oc5_y 1k
boc6_y oc6_y_drive 0 v=v(vcode)*(floor((abs(v(ocode_y_set))+0.5)/64)-2*floor((abs(v(ocode_y_set))+0.5)/128))
roc6_y oc6_y_drive oc6_y 1k
boc7_y oc7_y_drive 0 v=v(vcode)*(v(ocode_y_set) < -0.5 ? 1 : 0)
roc7_y oc7_y_drive oc7_y 1k

* enables, channel y off from off_y until on_y
.param enable_x=1 enable_y=1 off_y=1 on_y=2
ben_x en_x_drive 0 v={enable_x}*v(vcode)
ren_x en_x_drive en_x 1k
ven_y_edge en_y_edge 0 pwl(0 1 {off_y} 1 {off_y + 10n} 0 {on_y} 0 {on_y + 10n} 1)
ben_y en_y_drive 0 v={enable_y}*v(vcode)*v(en_y_edge)
ren_y en_y_drive en_y 1k

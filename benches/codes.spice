* Trim code fixture

* nominal codes
.param gcode=24 fcode=7 ocode=0 spread=1

* code supply, the level that the trim register drives the code pins to
* A bench that ramps vdd sets code_start = 0 and code_rise to its ramp time, so the
* pins rise with the supply as the register's outputs would.
.param code_start=1 code_rise=10u
vcode vcode 0 pwl(0 {vdd*code_start} {code_rise} {vdd})

* trim codes, each through a register output's 1 kOhm
* Each code is a node voltage, so alter on its source moves the code without a new parse.
vgcode gcode_set 0 {gcode}
bgc0 gc0_drive 0 v=v(vcode)*(floor((v(gcode_set)+0.5)/1)-2*floor((v(gcode_set)+0.5)/2))
rgc0 gc0_drive gc0 1k
bgc1 gc1_drive 0 v=v(vcode)*(floor((v(gcode_set)+0.5)/2)-2*floor((v(gcode_set)+0.5)/4))
rgc1 gc1_drive gc1 1k
bgc2 gc2_drive 0 v=v(vcode)*(floor((v(gcode_set)+0.5)/4)-2*floor((v(gcode_set)+0.5)/8))
rgc2 gc2_drive gc2 1k
bgc3 gc3_drive 0 v=v(vcode)*(floor((v(gcode_set)+0.5)/8)-2*floor((v(gcode_set)+0.5)/16))
rgc3 gc3_drive gc3 1k
bgc4 gc4_drive 0 v=v(vcode)*(floor((v(gcode_set)+0.5)/16)-2*floor((v(gcode_set)+0.5)/32))
rgc4 gc4_drive gc4 1k
bgc5 gc5_drive 0 v=v(vcode)*(floor((v(gcode_set)+0.5)/32)-2*floor((v(gcode_set)+0.5)/64))
rgc5 gc5_drive gc5 1k
vfcode fcode_set 0 {fcode}
bfc0 fc0_drive 0 v=v(vcode)*(floor((v(fcode_set)+0.5)/1)-2*floor((v(fcode_set)+0.5)/2))
rfc0 fc0_drive fc0 1k
bfc1 fc1_drive 0 v=v(vcode)*(floor((v(fcode_set)+0.5)/2)-2*floor((v(fcode_set)+0.5)/4))
rfc1 fc1_drive fc1 1k
bfc2 fc2_drive 0 v=v(vcode)*(floor((v(fcode_set)+0.5)/4)-2*floor((v(fcode_set)+0.5)/8))
rfc2 fc2_drive fc2 1k
bfc3 fc3_drive 0 v=v(vcode)*(floor((v(fcode_set)+0.5)/8)-2*floor((v(fcode_set)+0.5)/16))
rfc3 fc3_drive fc3 1k

* offset code, sign and magnitude, oc7 set for a negative code
vocode ocode_set 0 {ocode}
boc0 oc0_drive 0 v=v(vcode)*(floor((abs(v(ocode_set))+0.5)/1)-2*floor((abs(v(ocode_set))+0.5)/2))
roc0 oc0_drive oc0 1k
boc1 oc1_drive 0 v=v(vcode)*(floor((abs(v(ocode_set))+0.5)/2)-2*floor((abs(v(ocode_set))+0.5)/4))
roc1 oc1_drive oc1 1k
boc2 oc2_drive 0 v=v(vcode)*(floor((abs(v(ocode_set))+0.5)/4)-2*floor((abs(v(ocode_set))+0.5)/8))
roc2 oc2_drive oc2 1k
boc3 oc3_drive 0 v=v(vcode)*(floor((abs(v(ocode_set))+0.5)/8)-2*floor((abs(v(ocode_set))+0.5)/16))
roc3 oc3_drive oc3 1k
boc4 oc4_drive 0 v=v(vcode)*(floor((abs(v(ocode_set))+0.5)/16)-2*floor((abs(v(ocode_set))+0.5)/32))
roc4 oc4_drive oc4 1k
boc5 oc5_drive 0 v=v(vcode)*(floor((abs(v(ocode_set))+0.5)/32)-2*floor((abs(v(ocode_set))+0.5)/64))
roc5 oc5_drive oc5 1k
boc6 oc6_drive 0 v=v(vcode)*(floor((abs(v(ocode_set))+0.5)/64)-2*floor((abs(v(ocode_set))+0.5)/128))
roc6 oc6_drive oc6 1k
boc7 oc7_drive 0 v=v(vcode)*(v(ocode_set) < -0.5 ? 1 : 0)
roc7 oc7_drive oc7 1k

* enable, rising at enable_at for a wake-up
* The edge is a PWL source, not a function of time, because a DC sweep hands time its own
* sweep value.
.param enable=1 enable_at=-1 enable_from={enable_at > 0 ? 0 : 1}
ven_edge en_edge 0 pwl(0 {enable_from} {abs(enable_at)} {enable_from} {abs(enable_at) + 10n} 1)
ben en_drive 0 v={enable}*v(vcode)*v(en_edge)
ren en_drive en 1k

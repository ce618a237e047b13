* Trim code fixture of both channels

* nominal codes
.param gcode_x=24 fcode_x=7 gcode_y=24 fcode_y=7 spread_x=1 spread_y=1

* code supply, the level that the trim register drives the code pins to
* A bench that ramps vdd sets code_start = 0 and code_rise to its ramp time.
.param code_start=1 code_rise=10u
vcode vcode 0 pwl(0 {vdd*code_start} {code_rise} {vdd})

* channel x codes, each through a register output's 1 kOhm
egc0_x gc0_x_drive 0 vcode 0 {floor(gcode_x/1)-2*floor(gcode_x/2)}
rgc0_x gc0_x_drive gc0_x 1k
egc1_x gc1_x_drive 0 vcode 0 {floor(gcode_x/2)-2*floor(gcode_x/4)}
rgc1_x gc1_x_drive gc1_x 1k
egc2_x gc2_x_drive 0 vcode 0 {floor(gcode_x/4)-2*floor(gcode_x/8)}
rgc2_x gc2_x_drive gc2_x 1k
egc3_x gc3_x_drive 0 vcode 0 {floor(gcode_x/8)-2*floor(gcode_x/16)}
rgc3_x gc3_x_drive gc3_x 1k
egc4_x gc4_x_drive 0 vcode 0 {floor(gcode_x/16)-2*floor(gcode_x/32)}
rgc4_x gc4_x_drive gc4_x 1k
egc5_x gc5_x_drive 0 vcode 0 {floor(gcode_x/32)-2*floor(gcode_x/64)}
rgc5_x gc5_x_drive gc5_x 1k
efc0_x fc0_x_drive 0 vcode 0 {floor(fcode_x/1)-2*floor(fcode_x/2)}
rfc0_x fc0_x_drive fc0_x 1k
efc1_x fc1_x_drive 0 vcode 0 {floor(fcode_x/2)-2*floor(fcode_x/4)}
rfc1_x fc1_x_drive fc1_x 1k
efc2_x fc2_x_drive 0 vcode 0 {floor(fcode_x/4)-2*floor(fcode_x/8)}
rfc2_x fc2_x_drive fc2_x 1k
efc3_x fc3_x_drive 0 vcode 0 {floor(fcode_x/8)-2*floor(fcode_x/16)}
rfc3_x fc3_x_drive fc3_x 1k

* channel y codes, each through a register output's 1 kOhm
egc0_y gc0_y_drive 0 vcode 0 {floor(gcode_y/1)-2*floor(gcode_y/2)}
rgc0_y gc0_y_drive gc0_y 1k
egc1_y gc1_y_drive 0 vcode 0 {floor(gcode_y/2)-2*floor(gcode_y/4)}
rgc1_y gc1_y_drive gc1_y 1k
egc2_y gc2_y_drive 0 vcode 0 {floor(gcode_y/4)-2*floor(gcode_y/8)}
rgc2_y gc2_y_drive gc2_y 1k
egc3_y gc3_y_drive 0 vcode 0 {floor(gcode_y/8)-2*floor(gcode_y/16)}
rgc3_y gc3_y_drive gc3_y 1k
egc4_y gc4_y_drive 0 vcode 0 {floor(gcode_y/16)-2*floor(gcode_y/32)}
rgc4_y gc4_y_drive gc4_y 1k
egc5_y gc5_y_drive 0 vcode 0 {floor(gcode_y/32)-2*floor(gcode_y/64)}
rgc5_y gc5_y_drive gc5_y 1k
efc0_y fc0_y_drive 0 vcode 0 {floor(fcode_y/1)-2*floor(fcode_y/2)}
rfc0_y fc0_y_drive fc0_y 1k
efc1_y fc1_y_drive 0 vcode 0 {floor(fcode_y/2)-2*floor(fcode_y/4)}
rfc1_y fc1_y_drive fc1_y 1k
efc2_y fc2_y_drive 0 vcode 0 {floor(fcode_y/4)-2*floor(fcode_y/8)}
rfc2_y fc2_y_drive fc2_y 1k
efc3_y fc3_y_drive 0 vcode 0 {floor(fcode_y/8)-2*floor(fcode_y/16)}
rfc3_y fc3_y_drive fc3_y 1k

* Trim code fixture

* nominal codes
.param gcode=24 fcode=7 spread=1

* code supply, the level that the trim register drives the code pins to
* A bench that ramps vdd sets code_start = 0 and code_rise to its ramp time, so the
* pins rise with the supply as the register's outputs would.
.param code_start=1 code_rise=10u
vcode vcode 0 pwl(0 {vdd*code_start} {code_rise} {vdd})

* trim codes, each through a register output's 1 kOhm
egc0 gc0_drive 0 vcode 0 {floor(gcode/1)-2*floor(gcode/2)}
rgc0 gc0_drive gc0 1k
egc1 gc1_drive 0 vcode 0 {floor(gcode/2)-2*floor(gcode/4)}
rgc1 gc1_drive gc1 1k
egc2 gc2_drive 0 vcode 0 {floor(gcode/4)-2*floor(gcode/8)}
rgc2 gc2_drive gc2 1k
egc3 gc3_drive 0 vcode 0 {floor(gcode/8)-2*floor(gcode/16)}
rgc3 gc3_drive gc3 1k
egc4 gc4_drive 0 vcode 0 {floor(gcode/16)-2*floor(gcode/32)}
rgc4 gc4_drive gc4 1k
egc5 gc5_drive 0 vcode 0 {floor(gcode/32)-2*floor(gcode/64)}
rgc5 gc5_drive gc5 1k
efc0 fc0_drive 0 vcode 0 {floor(fcode/1)-2*floor(fcode/2)}
rfc0 fc0_drive fc0 1k
efc1 fc1_drive 0 vcode 0 {floor(fcode/2)-2*floor(fcode/4)}
rfc1 fc1_drive fc1 1k
efc2 fc2_drive 0 vcode 0 {floor(fcode/4)-2*floor(fcode/8)}
rfc2 fc2_drive fc2 1k
efc3 fc3_drive 0 vcode 0 {floor(fcode/8)-2*floor(fcode/16)}
rfc3 fc3_drive fc3 1k

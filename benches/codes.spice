* Trim code and reference fixture

* nominal codes
.param gcode=24 fcode=7 spread=1

* reference current
iref vdd iref 10u

* trim codes
vgc0 gc0 0 {vdd*(floor(gcode/1)-2*floor(gcode/2))}
vgc1 gc1 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
vgc2 gc2 0 {vdd*(floor(gcode/4)-2*floor(gcode/8))}
vgc3 gc3 0 {vdd*(floor(gcode/8)-2*floor(gcode/16))}
vgc4 gc4 0 {vdd*(floor(gcode/16)-2*floor(gcode/32))}
vgc5 gc5 0 {vdd*(floor(gcode/32)-2*floor(gcode/64))}
vfc0 fc0 0 {vdd*(floor(fcode/1)-2*floor(fcode/2))}
vfc1 fc1 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vfc2 fc2 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vfc3 fc3 0 {vdd*(floor(fcode/8)-2*floor(fcode/16))}

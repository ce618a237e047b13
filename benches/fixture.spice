* Channel fixture around the ortblend subcircuit
.include sensors.spice
.include reference.spice

* sensors on one primary current
xhall ip mid hp hn hall_plate
xcoil mid 0 cp cn pickup_coil spread={spread}

xdut vdd 0 iref hp hn cp cn outp outn fc0 fc1 fc2 fc3 gc0 gc1 gc2 gc3 gc4 gc5
+ oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en ortblend

* output load
cloadp outp 0 5p
cloadn outn 0 5p
rload outp outn 50k

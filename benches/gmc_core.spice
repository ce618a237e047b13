* gm-C core corners and gains at fc = 8
.include ../cells/gmc_core.spice
.include ../cells/bias.spice
.include ../cells/garray6.spice
.include reference.spice

vdd vdd 0 {vdd}
xbias vdd 0 iref vdd 0 vcm ib_hall ib_cin ib_loss ib_out ib_dac vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y
+ ib_dac_y bias

* Hall source, 1 kOhm a side at the bridge's 1.0 V common mode
vhcm hcm 0 1.0
vhsp hsp hcm dc 0 ac 0.5
vhsn hcm hsn dc 0 ac 0.5
rhsp hsp hp 1k
rhsn hsn hn 1k

* coil source in series with the winding
rcoil cp na 10
lcoil na nb 1u
vcs nb cn dc 0 ac 1
ccoil cp cn 10p

* corner code 8
vfc0 fc0 0 0
vfc1 fc1 0 0
vfc2 fc2 0 0
vfc3 fc3 0 {vdd}

xdut vdd 0 ib_hall ib_cin ib_loss vcm hp hn cp cn fc0 fc1 fc2 fc3 vhp vhn vcp vcn
+ cm_hall cm_hall cm_cin cm_cin cm_loss cm_loss gmc_core

* next stage: Hall array at its tied code 20, coil array at the nominal gain code 24
* The summing nodes are held at the amplifier's common mode, as its loop holds them.
esump sump 0 vcm 0 1
esumn sumn 0 vcm 0 1
xhall_array vdd 0 vhp vhn sump sumn 0 0 vdd 0 vdd 0 garray6
xcoil_array vdd 0 vcp vcn sump sumn 0 0 0 vdd vdd 0 garray6

.control
ac dec 100 10 10meg
let hall = abs(v(vhp)-v(vhn))
let coil = abs(v(vcp)-v(vcn))
meas ac hall_dc_gain find hall at=10
meas ac coil_dc_gain find coil at=10
let hall_edge = hall_dc_gain/sqrt(2)
let coil_edge = coil_dc_gain/sqrt(2)
meas ac hall_corner when hall=$&hall_edge
meas ac coil_corner when coil=$&coil_edge
meas ac coil_1meg find coil at=1meg
let hall_corner_khz = hall_corner/1000
let coil_corner_khz = coil_corner/1000
let corner_ratio = coil_corner/hall_corner
let coil_unity_khz = coil_1meg*1000
print hall_dc_gain hall_corner_khz coil_dc_gain coil_corner_khz corner_ratio coil_unity_khz
.endc

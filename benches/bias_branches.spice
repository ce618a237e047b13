* Bias branch currents of both channels
.include ../cells/bias.spice
.include reference.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
veny en_y 0 {vdd}
xdut vdd 0 iref en en_y vcm ib_hall ib_cin ib_loss ib_out ib_dac vcm_y ib_hall_y ib_cin_y ib_loss_y
+ ib_out_y ib_dac_y bias

* Hold each output where the PMOS diode of its block sits, 0.8 V below vdd
vhx ib_hall 0 {vdd-0.8}
vcx ib_cin 0 {vdd-0.8}
vlx ib_loss 0 {vdd-0.8}
vox ib_out 0 {vdd-0.8}
vdx ib_dac 0 {vdd-0.8}
vhy ib_hall_y 0 {vdd-0.8}
vcy ib_cin_y 0 {vdd-0.8}
vly ib_loss_y 0 {vdd-0.8}
voy ib_out_y 0 {vdd-0.8}
vdy ib_dac_y 0 {vdd-0.8}

.control
op
let i_hall_x = -i(vhx)
let i_cin_x = -i(vcx)
let i_loss_x = -i(vlx)
let i_out_x = -i(vox)
let i_dac_x = -i(vdx)
let i_hall_y = -i(vhy)
let i_cin_y = -i(vcy)
let i_loss_y = -i(vly)
let i_out_y = -i(voy)
let i_dac_y = -i(vdy)
print i_hall_x i_cin_x i_loss_x i_out_x i_dac_x i_hall_y i_cin_y i_loss_y i_out_y i_dac_y
.endc

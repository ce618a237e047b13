* Output amplifier alone, coil-input gain at codes 0 and 63 and its resistor units
.include ../cells/outamp.spice
.include ../cells/bias.spice
.include reference.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 iref en 0 vcm ib_hall ib_cin ib_loss ib_out ib_dac vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y
+ ib_dac_y bias
vibh ib_hall 0 1.0
vibc ib_cin 0 1.0
vibl ib_loss 0 1.0

* stage outputs held at the common mode, the coil input driven
ehc hc 0 vcm 0 1
vhp vhp hc 0
vhn vhn hc 0
vcp vcp hc dc 0 ac 0.5
vcn hc vcn dc 0 ac 0.5

vgc0 gc0 0 0
vgc1 gc1 0 0
vgc2 gc2 0 0
vgc3 gc3 0 0
vgc4 gc4 0 0
vgc5 gc5 0 0
voc0 oc0 0 0
voc1 oc1 0 0
voc2 oc2 0 0
voc3 oc3 0 0
voc4 oc4 0 0
voc5 oc5 0 0
voc6 oc6 0 0
voc7 oc7 0 0

xdut vdd 0 ib_out ib_dac vcm vhp vhn vcp vcn gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en
+ outp outn outp outn cm_out cm_out outamp
cloadp outp 0 5p
cloadn outn 0 5p
rload outp outn 50k

* resistor units as drawn, 0.1 V across each about the common mode
vrtop rtop 0 1.05
vrbot rbot 0 0.95
xrfb rtop nfb 0 sky130_fd_pr__res_high_po w=1 l=152.77
vmfb nfb rbot 0
xrfix rtop nfix 0 sky130_fd_pr__res_high_po w=1 l=172.02
vmfix nfix rbot 0
xrarm rtop narm 0 sky130_fd_pr__res_high_po w=1 l=170.63
vmarm narm rbot 0
xrleg rtop nleg 0 sky130_fd_pr__res_high_po w=1 l=170.17
vmleg nleg rbot 0

.nodeset v(iref)=0.8 v(vcm)=1 v(outp)=1 v(outn)=1

.control
option numdgt=8
op
let high = v(vdd)
set high = "$&high"
let ohm = 0.1 / i(vmfb)
echo "r_fb_ohm = $&ohm"
let ohm = 0.1 / i(vmfix)
echo "r_fix_ohm = $&ohm"
let ohm = 0.1 / i(vmarm)
echo "r_arm_ohm = $&ohm"
let ohm = 0.1 / i(vmleg)
echo "r_leg_ohm = $&ohm"

* gain of outp - outn over vcp - vcn at 1 kHz, code 0 then code 63
ac lin 1 1k 1k
let gain = real(v(outp) - v(outn))
echo "gain_gc0 = $&gain"
foreach bit 0 1 2 3 4 5
  alter vgc$bit dc = $high
end
ac lin 1 1k 1k
let gain = real(v(outp) - v(outn))
echo "gain_gc63 = $&gain"
.endc

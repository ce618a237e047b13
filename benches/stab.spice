* Ortblend loop stability by double injection
.include ../cells/ortblend.spice
.include sensors.spice
.include codes.spice
.include reference.spice

vdd vdd 0 {vdd}
iprim 0 ip 0
xhall ip mid hp hn hall_plate
xcoil mid 0 cp cn pickup_coil

* top level with every loop opened at its break ports
xbias vdd 0 iref en 0 vcm ib_hall ib_cin ib_loss ib_out ib_dac vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y
+ ib_dac_y bias
xcore vdd 0 ib_hall ib_cin ib_loss vcm hp hn cp cn fc0 fc1 fc2 fc3 vhp vhn vcp vcn
+ cmo_hall cmi_hall cmo_cin cmi_cin cmo_loss cmi_loss gmc_core
xout vdd 0 ib_out ib_dac vcm vhp vhn vcp vcn gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en
+ outp outn fbp fbn cmo_out cmi_out outamp

* output load
cloadp outp 0 5p
cloadn outn 0 5p
rload outp outn 50k

* differential injection between each output and its feedback resistor
vinj_dmp fbp outp dc 0 ac 0
vinj_dmn fbn outn dc 0 ac 0
iinj_dmp 0 fbp dc 0 ac 0
iinj_dmn 0 fbn dc 0 ac 0

* Start the operating point from its design levels, as the channel fixture does.
.nodeset v(iref)=0.8
.nodeset v(vcm)=1 v(cp)=1 v(cn)=1 v(vhp)=1 v(vhn)=1 v(vcp)=1 v(vcn)=1 v(outp)=1 v(outn)=1

* common-mode injections between each loop's driver and its gates
vinj_out cmi_out cmo_out dc 0 ac 0
iinj_out 0 cmi_out dc 0 ac 0
vinj_hall cmi_hall cmo_hall dc 0 ac 0
iinj_hall 0 cmi_hall dc 0 ac 0
vinj_cin cmi_cin cmo_cin dc 0 ac 0
iinj_cin 0 cmi_cin dc 0 ac 0
vinj_loss cmi_loss cmo_loss dc 0 ac 0
iinj_loss 0 cmi_loss dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach code 0 63
  alter vgcode dc=$code

  * differential loop, voltage then current injection
  alter @vinj_dmp[acmag] = 0.5
  alter @vinj_dmn[acmag] = -0.5
  ac dec 20 1k 200meg
  let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
  wrdata tv_out_dm_{$code}.txt tv
  alter @vinj_dmp[acmag] = 0
  alter @vinj_dmn[acmag] = 0
  alter @iinj_dmp[acmag] = 0.5u
  alter @iinj_dmn[acmag] = -0.5u
  ac dec 20 1k 200meg
  let ti = (i(vinj_dmp)-i(vinj_dmn))/(1e-6-(i(vinj_dmp)-i(vinj_dmn)))
  wrdata ti_out_dm_{$code}.txt ti
  alter @iinj_dmp[acmag] = 0
  alter @iinj_dmn[acmag] = 0

  * common-mode loops, one at a time
  foreach loop out hall cin loss
    alter @vinj_{$loop}[acmag] = 1
    ac dec 20 1k 200meg
    let tv = -v(cmo_{$loop})/v(cmi_{$loop})
    wrdata tv_{$loop}_cm_{$code}.txt tv
    alter @vinj_{$loop}[acmag] = 0
    alter @iinj_{$loop}[acmag] = 1u
    ac dec 20 1k 200meg
    let ti = i(vinj_{$loop})/(1e-6-i(vinj_{$loop}))
    wrdata ti_{$loop}_cm_{$code}.txt ti
    alter @iinj_{$loop}[acmag] = 0
  end
end
.endc

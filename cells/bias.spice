* Bias distribution
.subckt bias vdd vss iref vcm ib_hall ib_cin ib_loss ib_out
+ vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y
* The second set (_y) serves the second channel of ortblend_xy. The single channel ties the
* four _y sinks to vss, where they carry no current, and leaves vcm_y unloaded on its own
* leg, which still draws its 10 uA.

* reference mirror, wide-swing cascode
xm0 nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at 0.2 V overdrive
xmc0 iref vcasn nref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* channel x outputs, 10 uA each
xm1 n1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc1 ib_hall vcasn n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 n2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc2 ib_cin vcasn n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 n3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc3 ib_loss vcasn n3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 n4 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc4 ib_out vcasn n4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* channel y outputs, 10 uA each
xm6 n6 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc6 ib_hall_y vcasn n6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 n7 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc7 ib_cin_y vcasn n7 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 n8 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc8 ib_loss_y vcasn n8 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 n9 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc9 ib_out_y vcasn n9 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference from a diode at vdd
xm5 n5 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm0
xmc5 vpb vcasn n5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, gate follows vdd

* cascode gate
xmp1 vcasn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xmcb vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter width, one overdrive above xm0

* common-mode reference of each channel, one lvt threshold plus a resistor drop
xmp2 vcm vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xrv vcm nvd vss sky130_fd_pr__res_high_po w=1 l=120 $ 39 kOhm, centres vcm at 1.0 V
xmv nvd nvd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracks the input pairs
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF decoupling
xmp2y vcm_y vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmp2
xrvy vcm_y nvdy vss sky130_fd_pr__res_high_po w=1 l=120 $ as xrv
xmvy nvdy nvdy vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmv
xcvy vcm_y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as xcv

* estimated wire loads
cwire_vcm vcm vss 50f
cwire_vcm_y vcm_y vss 50f
cwire_iref iref vss 20f
cwire_vcasn vcasn vss 20f
* start-up
* The loop through vpb and vcasn also rests with no current, so a weak pull-up holds
* vsu high and draws the PMOS diode on until the cascode gate rises and pulls vsu down.
xmsu vsu vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, about 2 uA
xmsd vsu vcasn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ many times the pull-up once vcasn is up
xmsk vpb vsu vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, off with vsu near vss

.ends bias

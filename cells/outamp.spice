* Summing output amplifier

.include garray6.spice
.include offdac.spice

.subckt outamp_core vdd vss ib vcm inp inn outp outn cmo cmi en enb

* bias diodes
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10u reference, wide for a low load overdrive
xmpn nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10u to nmos diode
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10u reference

* input stage
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 200u tail, gm for noise
* Each pair device is two halves, placed as a cross-coupled quad
xm1a xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ weak inversion, area for flicker
xm1b xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2a xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2b xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* loads and cm mirror as interdigitated units
xmlp0 xp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60u fixed load in four units, saturated at ff 125 C 1.62 V
xmlp1 xp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmlp2 xp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmlp3 xp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmln0 xn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmln1 xn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmln2 xn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmln3 xn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcp0 xp cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 45u from cmfb in two units, short for a fast cm mirror
xmcp1 xp cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmcn0 xn cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmcn1 xn cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* output stage
xm5p0 outp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm for second pole, four units
xm5p1 outp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5p2 outp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5p3 outp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5n0 outn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5n1 outn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5n2 outn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5n3 outn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7p0 outp nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100u sink, two units
xm7p1 outp nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7n0 outn nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7n1 outn nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* miller compensation
xrzp xp zp vss sky130_fd_pr__res_high_po w=1 l=5 $ 2k, zero to left half plane
xrzn xn zn vss sky130_fd_pr__res_high_po w=1 l=5 $ 2k, zero to left half plane
* 7p a side sets gbw, in four units within the kit's largest MIM side
xccp0 zp outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xccp1 zp outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xccp2 zp outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xccp3 zp outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xccn0 zn outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xccn1 zn outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xccn2 zn outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xccn3 zn outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

* common-mode sense
xrsp1 outp sp1 vss sky130_fd_pr__res_high_po w=1 l=152.77 $ 200k in four units, light dm load
xrsp2 sp1 sp2 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrsp3 sp2 sp3 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrsp4 sp3 cm vss sky130_fd_pr__res_high_po w=1 l=152.77
xrsn1 outn sn1 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrsn2 sn1 sn2 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrsn3 sn2 sn3 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrsn4 sn3 cm vss sky130_fd_pr__res_high_po w=1 l=152.77
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bypass sense pole
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bypass sense pole

* common-mode amplifier
xmct tc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20u tail
xmc1 cmo cm tc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense side
xmc2 cmd vcm tc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side
xmco cmo cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10u, drives load gates
xmcd cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances pair

* power-down
* The first-stage outputs are pulled to vdd so the output PMOS stays off while the bias
* is gone, and the outputs are pulled to vss so the reading is zero.
xmxp xp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output PMOS off
xmxn xn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output PMOS off
xmop outp enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reading held at zero
xmon outn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reading held at zero


.ends outamp_core

.subckt outamp vdd vss ib ibd vcm vhp vhn vcp vcn gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en
+ outp outn fbp fbn cmo cmi

* enable inverter
xmpie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmnie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* antenna diodes on the gate-only inputs, as drawn at the pins
xdgc0 vss gc0 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 $ 1 um square of n+
xdgc1 vss gc1 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xdgc2 vss gc2 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xdgc3 vss gc3 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xdgc4 vss gc4 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xdgc5 vss gc5 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xden vss en sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4

xcore vdd vss ib vcm sump sumn outp outn cmo cmi en enb outamp_core

* feedback, 200k a side, from the output pins joined at the top level
xrfp1 fbn fp1 vss sky130_fd_pr__res_high_po w=1 l=152.77 $ 50k each
xrfp2 fp1 fp2 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrfp3 fp2 fp3 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrfp4 fp3 sump vss sky130_fd_pr__res_high_po w=1 l=152.77
xrfn1 fbp fn1 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrfn2 fn1 fn2 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrfn3 fn2 fn3 vss sky130_fd_pr__res_high_po w=1 l=152.77
xrfn4 fn3 sumn vss sky130_fd_pr__res_high_po w=1 l=152.77
xcfp fbn sump sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ cancels the summing node pole, with the drawn wiring's capacitance
xcfn fbp sumn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ cancels the summing node pole, with the drawn wiring's capacitance

* hall input at code 20, coil input by gain code
xhall vdd vss vhp vhn sump sumn vss vss vdd vss vdd vss garray6
xcoil vdd vss vcp vcn sump sumn gc0 gc1 gc2 gc3 gc4 gc5 garray6

* offset code
xoffset vdd vss ibd sump sumn oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 offdac

.ends outamp

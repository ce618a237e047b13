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
xm1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion, area for flicker
xm2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion, area for flicker
xmlp xp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 60u fixed load, saturated at ff 125 C 1.62 V
xmln xn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 60u fixed load, saturated at ff 125 C 1.62 V
xmcp xp cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 45u from cmfb, short for a fast cm mirror
xmcn xn cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 45u from cmfb, short for a fast cm mirror

* output stage
xm5p outp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm for second pole
xm5n outn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm for second pole
xm7p outp nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100u sink
xm7n outn nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100u sink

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
xrsp outp cm vss sky130_fd_pr__res_high_po w=1 l=614.6 $ 200k, light dm load
xrsn outn cm vss sky130_fd_pr__res_high_po w=1 l=614.6 $ 200k, light dm load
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

cwire_xp xp vss 10f $ estimated wire load
cwire_xn xn vss 10f $ estimated wire load
cwire_tail tail vss 10f $ estimated wire load
cwire_cm cm vss 10f $ estimated wire load
cwire_nb nb vss 20f $ estimated wire load

.ends outamp_core

.subckt outamp vdd vss ib ibd vcm vhp vhn vcp vcn gc0 gc1 gc2 gc3 gc4 gc5 oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 en
+ outp outn fbp fbn cmo cmi

* enable inverter
xmpie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmnie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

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
xcfp fbn sump sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ cancels summing node pole
xcfn fbp sumn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ cancels summing node pole

* hall input at code 20, coil input by gain code
xhall vdd vss vhp vhn sump sumn vss vss vdd vss vdd vss garray6
xcoil vdd vss vcp vcn sump sumn gc0 gc1 gc2 gc3 gc4 gc5 garray6

* offset code
xoffset vdd vss ibd sump sumn oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 offdac

cwire_sump sump vss 20f $ estimated wire load
cwire_sumn sumn vss 20f $ estimated wire load

.ends outamp

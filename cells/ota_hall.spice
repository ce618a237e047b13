* Hall low-pass OTA

.subckt ota_hall vdd vss ib vcm inp inn outp outn cmo cmi

* bias from ib
xmpib0 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, 2.5 uA a unit
xmpib1 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpib2 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpib3 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmpib vdd mpib_src vss sky130_fd_pr__res_high_po w=1 l=54.2 $ 18 kOhm, degeneration
xmpnb0 nbias ib mpnb_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA to the NMOS diode
xmpnb1 nbias ib mpnb_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmpnb vdd mpnb_src vss sky130_fd_pr__res_high_po w=1 l=109.6 $ 36 kOhm, degeneration
xmnb0 nbias nbias mnb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS unit, 2.5 uA
xmnb1 nbias nbias mnb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrmnb mnb_src vss vss sky130_fd_pr__res_high_po w=1 l=72.7 $ 24 kOhm, degeneration

* input pair, the same as the coil input pair
xmtp0 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, vdsat about 0.1 V
xmtp1 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp2 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp3 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp4 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp5 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp6 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtp7 sp nbias mtp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrmtp mtp_src vss vss sky130_fd_pr__res_high_po w=1 l=17.3 $ 6 kOhm, degeneration
xmtn0 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, vdsat about 0.1 V
xmtn1 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtn2 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtn3 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtn4 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtn5 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtn6 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtn7 sn nbias mtn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrmtn mtn_src vss vss sky130_fd_pr__res_high_po w=1 l=17.3 $ 6 kOhm, degeneration
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ weak inversion, low Vgs for tail headroom
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ weak inversion, low Vgs for tail headroom
xrdeg sp sn vss sky130_fd_pr__res_high_po w=1 l=83.6 $ sets Gm1 for a DC gain of 2

* feedback pair, the same as the coil loss pair
* Each device takes its gate from the output that its drain drives, so the pair
* loads each output with a conductance of about 5 uS.
xmtfp fp nbias mtfp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtfp mtfp_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtfn fn nbias mtfn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtfn mtfn_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xm3 outn outn fp vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion, gm R about 20
xm4 outp outp fn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion, gm R about 20
xrfb fp fn vss sky130_fd_pr__res_high_po w=0.35 l=364 $ Gm2 about 2.5 uS, 5 uS on each node

* loads set by the common-mode loop
* Split each load as in the two coil OTAs, so both nodes see the same drains.
xmlp0 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA, input pair share
xmlp1 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlp2 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlp3 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlp4 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlp5 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlp6 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlp7 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrmlp vdd mlp_src vss sky130_fd_pr__res_high_po w=1 l=26.5 $ 9 kOhm, degeneration
xmln0 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA, input pair share
xmln1 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmln2 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmln3 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmln4 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmln5 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmln6 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmln7 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrmln vdd mln_src vss sky130_fd_pr__res_high_po w=1 l=26.5 $ 9 kOhm, degeneration
xmlfp outp cmi mlfp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2.5 uA, feedback pair share
xrmlfp vdd mlfp_src vss sky130_fd_pr__res_high_po w=1 l=220.4 $ 72 kOhm, degeneration
xmlfn outn cmi mlfn_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2.5 uA, feedback pair share
xrmlfn vdd mlfn_src vss sky130_fd_pr__res_high_po w=1 l=220.4 $ 72 kOhm, degeneration

* common-mode sense, one degenerated pair per output
xmtsa sa nbias mtsa_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsa mtsa_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtra ra nbias mtra_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtra mtra_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmsa vdd outp sa vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ low Vgs for tail headroom
xmra cmo vcm ra vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the sense device
xrca sa ra vss sky130_fd_pr__res_high_po w=0.35 l=80 $ sets the loop gain near 2
xmtsb sb nbias mtsb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsb mtsb_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtrb rb nbias mtrb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtrb mtrb_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmsb vdd outn sb vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ low Vgs for tail headroom
xmrb cmo vcm rb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the sense device
xrcb sb rb vss sky130_fd_pr__res_high_po w=0.35 l=80 $ sets the loop gain near 2
xmcm0 cmo cmo mcm_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA, loads mirror 4.5 to 1
xmcm1 cmo cmo mcm_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmcm vdd mcm_src vss sky130_fd_pr__res_high_po w=1 l=109.6 $ 36 kOhm, degeneration


.ends ota_hall

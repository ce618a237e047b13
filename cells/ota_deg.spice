* Degenerated OTAs of the coil integrator

.subckt ota_deg vdd vss ib vcm inp inn outp outn cmo cmi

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

* input pair, degenerated between the sources
* Every current source has a source resistor, because in this kit a resistor
* drop makes less thermal and flicker noise than MOS overdrive.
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

* loads set by the common-mode loop
xmlp0 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA, vdsat 0.16 V at ss cold
xmlp1 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlp2 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlp3 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlp4 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlp5 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlp6 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlp7 outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmlp vdd mlp_src vss sky130_fd_pr__res_high_po w=1 l=26.5 $ 9 kOhm, degeneration
xmln0 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA, vdsat 0.16 V at ss cold
xmln1 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmln2 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmln3 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmln4 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmln5 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmln6 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmln7 outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmln vdd mln_src vss sky130_fd_pr__res_high_po w=1 l=26.5 $ 9 kOhm, degeneration

* common-mode sense, one degenerated pair per output
xmtsa sa nbias mtsa_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsa mtsa_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtra ra nbias mtra_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtra mtra_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmsa vdd outp sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vgs for tail headroom
xmra cmo vcm ra vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the sense device
xrca sa ra vss sky130_fd_pr__res_high_po w=0.35 l=80 $ sets the loop gain near 2
xmtsb sb nbias mtsb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsb mtsb_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtrb rb nbias mtrb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtrb mtrb_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmsb vdd outn sb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vgs for tail headroom
xmrb cmo vcm rb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the sense device
xrcb sb rb vss sky130_fd_pr__res_high_po w=0.35 l=80 $ sets the loop gain near 2
xmcm0 cmo cmo mcm_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA, loads mirror 4 to 1
xmcm1 cmo cmo mcm_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmcm vdd mcm_src vss sky130_fd_pr__res_high_po w=1 l=109.6 $ 36 kOhm, degeneration


.ends ota_deg

.subckt ota_deg_loss vdd vss ib vcm inp inn outp outn cmo cmi

* bias from ib
xmpib0 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, 2.5 uA a unit
xmpib1 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpib2 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpib3 ib ib mpib_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmpib vdd mpib_src vss sky130_fd_pr__res_high_po w=1 l=54.2 $ 18 kOhm, degeneration
xmpnb nbias ib mpnb_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA to the NMOS diode
xrmpnb vdd mpnb_src vss sky130_fd_pr__res_high_po w=1 l=220.4 $ 72 kOhm, degeneration
xmnb nbias nbias mnb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS unit, 2.5 uA
xrmnb mnb_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration

* loss pair, the same as the feedback pair of ota_hall
xmtsp sp nbias mtsp_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsp mtsp_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtsn sn nbias mtsn_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsn mtsn_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, gm R about 20
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, gm R about 20
xrdeg sp sn vss sky130_fd_pr__res_high_po w=0.35 l=364 $ Gm2 about 2.5 uS, 5 uS on each node

* loads set by the common-mode loop
xmlp outp cmi mlp_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA, the input load unit
xrmlp vdd mlp_src vss sky130_fd_pr__res_high_po w=1 l=220.4 $ 72 kOhm, degeneration
xmln outn cmi mln_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA, the input load unit
xrmln vdd mln_src vss sky130_fd_pr__res_high_po w=1 l=220.4 $ 72 kOhm, degeneration

* common-mode sense, weak on purpose
* Keep this loop gain near 0.1 so that the loss OTA cannot fight the input OTA's
* own common-mode control on the shared node.
xmtsa sa nbias mtsa_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsa mtsa_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtra ra nbias mtra_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtra mtra_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmsa vdd outp sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vgs for tail headroom
xmra cmo vcm ra vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the sense device
xrca sa ra vss sky130_fd_pr__res_high_po w=0.35 l=100 $ low common-mode gain
xmtsb sb nbias mtsb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtsb mtsb_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmtrb rb nbias mtrb_src vss sky130_fd_pr__nfet_01v8 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
xrmtrb mtrb_src vss vss sky130_fd_pr__res_high_po w=1 l=146.5 $ 48 kOhm, degeneration
xmsb vdd outn sb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vgs for tail headroom
xmrb cmo vcm rb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the sense device
xrcb sb rb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ low common-mode gain
xmcm0 cmo cmo mcm_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA, loads mirror 1 to 2
xmcm1 cmo cmo mcm_src vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrmcm vdd mcm_src vss sky130_fd_pr__res_high_po w=1 l=109.6 $ 36 kOhm, degeneration


.ends ota_deg_loss

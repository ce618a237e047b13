* Bias distribution
.subckt bias vdd vss iref en en_y vcm ib_hall ib_cin ib_loss ib_out ib_dac
+ vcm_y ib_hall_y ib_cin_y ib_loss_y ib_out_y ib_dac_y
* The second set (_y) serves the second channel of ortblend_xy. The single channel ties en_y
* to vss and leaves the _y outputs open, so the set and its VCM leg draw nothing.

* enable logic
xmpie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmnie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpiy enb_y en_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmniy enb_y en_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpo1 noro en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor of both enables
xmpo2 offall en_y noro vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno1 offall en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmno2 offall en_y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpia anyon offall vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmnia anyon offall vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* antenna diodes on the enable inputs, which reach gates alone
xdaen vss en sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 $ 1 um square, as drawn
xdaeny vss en_y sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4

* reference input, open once every channel is off
* The pin is let go rather than held, so the chip's reference source stops at its own
* compliance, and the mirror gate is held at vss behind it. The switch is a transmission
* gate, because the NMOS alone, with its source at the mirror's 0.8 V, starved the
* reference by a third at ss, -40 C and 1.62 V.
xmref iref anyon irefi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA at a few mV
xmrefp iref offall irefi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries it at ss, -40 C
xmrefoff irefi offall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off

* reference mirror, wide-swing cascode
* The mirror is built of 2.5 uA units. Each gm-C bias output takes three units from iref and
* a quarter of its current from the share, the most that keeps the offset drift of a held
* code within its row over the mismatch samples.
xm0a nref irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA unit, 0.2 V overdrive
xm0b nref irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0c nref irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0d nref irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc0 irefi vcasn nref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* channel x outputs, 10 uA each at 27 C
xm1 n1 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ iref part, three units
xm1b n1 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c n1 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1 n1 nsd ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ share part, 2.5 uA at 27 C
xrs1 ns1 vss vss sky130_fd_pr__res_high_po w=1 l=110.4 $ 36 kOhm, 90 mV at 27 C
xmc1 ib_hall vcasn_x n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 n2 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b n2 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c n2 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 n2 nsd ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs2 ns2 vss vss sky130_fd_pr__res_high_po w=1 l=110.4
xmc2 ib_cin vcasn_x n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 n3 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b n3 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c n3 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 n3 nsd ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs3 ns3 vss vss sky130_fd_pr__res_high_po w=1 l=110.4
xmc3 ib_loss vcasn_x n3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 n6 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset code bias, iref alone
xm6b n6 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6c n6 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6d n6 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc6 ib_dac vcasn_x n6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a n4 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ amplifier bias, iref alone
xm4b n4 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c n4 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4d n4 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 ib_out vcasn_x n4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* channel y outputs
xm1y n1y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1by n1y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1cy n1y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1y n1y nsd ns1y vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1y ns1y vss vss sky130_fd_pr__res_high_po w=1 l=110.4
xmc1y ib_hall_y vcasn_y n1y vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2y n2y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2by n2y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2cy n2y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2y n2y nsd ns2y vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs2y ns2y vss vss sky130_fd_pr__res_high_po w=1 l=110.4
xmc2y ib_cin_y vcasn_y n2y vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3y n3y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3by n3y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3cy n3y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3y n3y nsd ns3y vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs3y ns3y vss vss sky130_fd_pr__res_high_po w=1 l=110.4
xmc3y ib_loss_y vcasn_y n3y vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6y n6y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6by n6y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6cy n6y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6dy n6y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc6y ib_dac_y vcasn_y n6y vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4ay n4y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4by n4y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4cy n4y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4dy n4y irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4y ib_out_y vcasn_y n4y vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference from a diode at vdd
xm5a n5 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b n5 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c n5 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5d n5 irefi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5 vpb vcasn n5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, gate follows vdd

* cascode gate
xmp1 vcasn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xmcb vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ room for the share outputs below the cascodes

* common-mode reference of each channel, one lvt threshold plus a resistor drop
xmp2 vcm vpb_x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xrv vcm nvd vss sky130_fd_pr__res_high_po w=1 l=120 $ 39 kOhm, centres vcm at 1.0 V
xmv nvd nvd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracks the input pairs
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF decoupling
xmp2y vcm_y vpb_y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmp2
xrvy vcm_y nvdy vss sky130_fd_pr__res_high_po w=1 l=120 $ as xrv
xmvy nvdy nvdy vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmv
xcvy vcm_y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as xcv

* temperature-rising share
* A weak-inversion beta multiplier gives I = n kT/q ln 8 / Rb, with the lvt devices of the
* input pairs at their current density. Each pair's gm then follows 1/Rb, and gm R of its
* degeneration stays flat over temperature and the resistor's spread.
* Each output's share against the 10 uA that iref alone gave before: 0.25 at tt, 0.18 at
* ss_cold, 0.26 at ss_hot, 0.26 at ff_cold and 0.34 at ff_hot, for whole biases of 1.00, 0.93,
* 1.01, 1.01 and 1.09 times (operating points of the idd bench, extracted core).
xmna na na vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ input pair density
xmnb0 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ eight units
xmnb1 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb2 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb3 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb4 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb5 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb6 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnb7 pg na nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb nr vss vss sky130_fd_pr__res_high_po w=1 l=30 $ Rb, 10 kOhm for 7.5 uA
xmpa na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7.5 uA at 27 C
xmpb pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, gate follows vdd
xmpc nsd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy to the share diode
xmdsh nsd nsd nsds vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units matched to the outputs
xrdsh nsds vss vss sky130_fd_pr__res_high_po w=1 l=110.4 $ as each output
xmdsh1 nsd nsd nsds1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdsh1 nsds1 vss vss sky130_fd_pr__res_high_po w=1 l=110.4
xmdsh2 nsd nsd nsds2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdsh2 nsds2 vss vss sky130_fd_pr__res_high_po w=1 l=110.4

* share start-up
* The multiplier also rests with no current. A weak pull-up holds vks high and the kick pulls
* the PMOS gate down until the share diode conducts and pulls vks back to vss.
xmsu2 vks offall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, about 2 uA
xmsd2 vks nsd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ many times the pull-up once nsd is up
xmsk2 pg vks vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick

* start-up
* The loop through vpb and vcasn also rests with no current, so a weak pull-up holds
* vsu high and draws the PMOS diode on until the cascode gate rises and pulls vsu down.
xmsu vsu offall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, about 2 uA
xmsd vsu vcasn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ many times the pull-up once vcasn is up
xmsk vpb vsu vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, off with vsu near vss

* power-down of the shared part
* With every channel off the pull-up is turned off and the kick node held at vss, because
* an armed kick would pull vpb down against its hold and draw current. Enabling releases
* both, so the bias starts as it does from a supply ramp.
xmsh vsu offall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick node held
xmpbh vpb anyon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS gate held at vdd
xmcnh vcasn offall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate held at vss
xmsh2 vks offall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share kick node held
xmpgh pg anyon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share PMOS gate held at vdd
xmnah na offall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share diode held at vss

* channel x gates
* Each channel's cascode and VCM gates pass through a transmission gate, so a disabled channel
* stops with no switch in any current path. Its bias outputs are pulled to vdd, which
* turns off every mirror in its blocks. The gate holds are weak, because each conducts
* against its transmission gate for a moment at every edge of en and would otherwise kick
* the shared vcasn and vpb under the other channel.
xmtnx vcasn en vcasn_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no current, gate node only
xmtpx vcasn enb vcasn_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchx vcasn_x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascodes off, weak
xmvnx vpb en vpb_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no current, gate node only
xmvpx vpb enb vpb_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvhx vpb_x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ VCM leg off, weak
xmh1x ib_hall en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch held off
xmh2x ib_cin en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch held off
xmh3x ib_loss en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch held off
xmh4x ib_out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch held off
xmh6x ib_dac en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch held off

* channel y gates
xmtny vcasn en_y vcasn_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as channel x
xmtpy vcasn enb_y vcasn_y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchy vcasn_y enb_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvny vpb en_y vpb_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvpy vpb enb_y vpb_y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvhy vpb_y en_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh1y ib_hall_y en_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2y ib_cin_y en_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh3y ib_loss_y en_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh4y ib_out_y en_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh6y ib_dac_y en_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias

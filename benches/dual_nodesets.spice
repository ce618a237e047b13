* Operating point of the two-axis fixture at tt, as nodesets
* Written by benches/nodesets.py from the dual_idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* From these ngspice reaches the operating point in a few Newton iterations, where a
* few levels alone left it to gmin stepping at most corners and mismatch samples.
.nodeset v(xdut.cm_cin_x)=0.95789 v(xdut.cm_cin_y)=0.95789 v(xdut.cm_hall_x)=0.96052 v(xdut.cm_hall_y)=0.96052 v(xdut.cm_loss_x)=0.95854 v(xdut.cm_loss_y)=0.95854
+ v(xdut.cm_out_x)=1.0282 v(xdut.cm_out_y)=1.0282 v(xdut.gn_x)=1.0007 v(xdut.gn_y)=1.0007 v(xdut.gp_x)=1.0007 v(xdut.gp_y)=1.0007
+ v(xdut.ib_cin_x)=0.96059 v(xdut.ib_cin_y)=0.96059 v(xdut.ib_dac_x)=1.0156 v(xdut.ib_dac_y)=1.0156 v(xdut.ib_hall_x)=0.96059 v(xdut.ib_hall_y)=0.96059
+ v(xdut.ib_loss_x)=0.96059 v(xdut.ib_loss_y)=0.96059 v(xdut.ib_out_x)=1.0156 v(xdut.ib_out_y)=1.0156 v(xdut.vcm_x)=1.0007 v(xdut.vcm_y)=1.0007
+ v(xdut.vcn_x)=0.98799 v(xdut.vcn_y)=0.98799 v(xdut.vcp_x)=0.988 v(xdut.vcp_y)=0.988 v(xdut.vhn_x)=0.93319 v(xdut.vhn_y)=0.93319
+ v(xdut.vhp_x)=0.93718 v(xdut.vhp_y)=0.93718 v(xdut.xbias.anyon)=1.7986 v(xdut.xbias.enb)=0.0014057 v(xdut.xbias.enb_y)=0.0014057 v(xdut.xbias.irefi)=0.82303
+ v(xdut.xbias.n1)=0.44936 v(xdut.xbias.n1y)=0.44936 v(xdut.xbias.n2)=0.44936 v(xdut.xbias.n2y)=0.44936 v(xdut.xbias.n3)=0.44936 v(xdut.xbias.n3y)=0.44936
+ v(xdut.xbias.n4)=0.44967 v(xdut.xbias.n4y)=0.44967 v(xdut.xbias.n5)=0.44967 v(xdut.xbias.n6)=0.44967 v(xdut.xbias.n6y)=0.44967 v(xdut.xbias.na)=0.46119
+ v(xdut.xbias.noro)=1.6508 v(xdut.xbias.nr)=0.077322 v(xdut.xbias.nref)=0.44809 v(xdut.xbias.ns1)=0.091545 v(xdut.xbias.ns1y)=0.091545 v(xdut.xbias.ns2)=0.091545
+ v(xdut.xbias.ns2y)=0.091545 v(xdut.xbias.ns3)=0.091545 v(xdut.xbias.ns3y)=0.091545 v(xdut.xbias.nsd)=0.79482 v(xdut.xbias.nsds)=0.092239 v(xdut.xbias.nsds1)=0.092239
+ v(xdut.xbias.nsds2)=0.092239 v(xdut.xbias.nvd)=0.60681 v(xdut.xbias.nvdy)=0.60681 v(xdut.xbias.offall)=0.0014051 v(xdut.xbias.pg)=0.93666 v(xdut.xbias.vcasn)=1.2614
+ v(xdut.xbias.vcasn_x)=1.2614 v(xdut.xbias.vcasn_y)=1.2614 v(xdut.xbias.vks)=0.01506 v(xdut.xbias.vpb)=1.0156 v(xdut.xbias.vpb_x)=1.0156 v(xdut.xbias.vpb_y)=1.0156
+ v(xdut.xbias.vsu)=0.0054054 v(xdut.xbias.xrb.rb)=0.075077 v(xdut.xbias.xrdsh.rb)=0.091489 v(xdut.xbias.xrdsh1.rb)=0.091489 v(xdut.xbias.xrdsh2.rb)=0.091489 v(xdut.xbias.xrs1.rb)=0.0908
+ v(xdut.xbias.xrs1y.rb)=0.0908 v(xdut.xbias.xrs2.rb)=0.0908 v(xdut.xbias.xrs2y.rb)=0.0908 v(xdut.xbias.xrs3.rb)=0.0908 v(xdut.xbias.xrs3y.rb)=0.0908 v(xdut.xbias.xrv.rb)=0.99769
+ v(xdut.xbias.xrvy.rb)=0.99769 v(xdut.xclamp_x.an)=1.0007 v(xdut.xclamp_x.ap)=1.0007 v(xdut.xclamp_x.dfn)=1.0007 v(xdut.xclamp_x.dfp)=1.0007 v(xdut.xclamp_x.xdfn0.a1)=1.0007
+ v(xdut.xclamp_x.xdfn1.a1)=1.0007 v(xdut.xclamp_x.xdfp0.a1)=1.0007 v(xdut.xclamp_x.xdfp1.a1)=1.0007 v(xdut.xclamp_x.xdnn.a1)=0.0014051 v(xdut.xclamp_x.xdnp.a1)=0.0014051 v(xdut.xclamp_x.xdpn.a1)=1.0007
+ v(xdut.xclamp_x.xdpp.a1)=1.0007 v(xdut.xclamp_x.xr1n.rb)=1.0007 v(xdut.xclamp_x.xr1p.rb)=1.0007 v(xdut.xclamp_x.xr2n.rb)=1.0007 v(xdut.xclamp_x.xr2p.rb)=1.0007 v(xdut.xclamp_y.an)=1.0007
+ v(xdut.xclamp_y.ap)=1.0007 v(xdut.xclamp_y.dfn)=1.0007 v(xdut.xclamp_y.dfp)=1.0007 v(xdut.xclamp_y.xdfn0.a1)=1.0007 v(xdut.xclamp_y.xdfn1.a1)=1.0007 v(xdut.xclamp_y.xdfp0.a1)=1.0007
+ v(xdut.xclamp_y.xdfp1.a1)=1.0007 v(xdut.xclamp_y.xdnn.a1)=0.0014051 v(xdut.xclamp_y.xdnp.a1)=0.0014051 v(xdut.xclamp_y.xdpn.a1)=1.0007 v(xdut.xclamp_y.xdpp.a1)=1.0007 v(xdut.xclamp_y.xr1n.rb)=1.0007
+ v(xdut.xclamp_y.xr1p.rb)=1.0007 v(xdut.xclamp_y.xr2n.rb)=1.0007 v(xdut.xclamp_y.xr2p.rb)=1.0007 v(xdut.xcore_x.cbn)=0.0014051 v(xdut.xcore_x.cbp)=0.0014051 v(xdut.xcore_x.net_102_02_173_025)=1.7383
+ v(xdut.xcore_x.net_104_28_173_025)=1.678 v(xdut.xcore_x.net_110_2_173_025)=1.7383 v(xdut.xcore_x.net_112_46_173_025)=1.678 v(xdut.xcore_x.net_118_38_149_77)=0.47018 v(xdut.xcore_x.net_11_160_34)=0.493 v(xdut.xcore_x.net_123_149_77)=0.47017
+ v(xdut.xcore_x.net_127_62_172_875)=0.061308 v(xdut.xcore_x.net_12_61_160_34)=0.49315 v(xdut.xcore_x.net_133_54_172_875)=0.061044 v(xdut.xcore_x.net_139_46_172_875)=0.061047 v(xdut.xcore_x.net_145_38_172_875)=0.061044 v(xdut.xcore_x.net_151_3_172_875)=0.061047
+ v(xdut.xcore_x.net_160_88_173_025)=1.7386 v(xdut.xcore_x.net_163_14_173_025)=1.6785 v(xdut.xcore_x.net_169_06_154_525)=1.7081 v(xdut.xcore_x.net_174_98_162_16)=1.0007 v(xdut.xcore_x.net_176_59_162_16)=1.0007 v(xdut.xcore_x.net_178_2_162_16)=1.0007
+ v(xdut.xcore_x.net_182_82_162_16)=1.0007 v(xdut.xcore_x.net_184_43_162_16)=1.0007 v(xdut.xcore_x.net_186_04_162_16)=1.0007 v(xdut.xcore_x.net_1_34_160_34)=0.49315 v(xdut.xcore_x.net_23_46_139_86)=0.47015 v(xdut.xcore_x.net_28_08_139_86)=0.47015
+ v(xdut.xcore_x.net_2_95_160_34)=0.49137 v(xdut.xcore_x.net_43_68_172_875)=0.061074 v(xdut.xcore_x.net_49_6_172_875)=0.061076 v(xdut.xcore_x.net_4_56_160_34)=0.49191 v(xdut.xcore_x.net_55_52_172_875)=0.061074 v(xdut.xcore_x.net_61_44_172_875)=0.061076
+ v(xdut.xcore_x.net_67_36_172_875)=0.061068 v(xdut.xcore_x.net_6_17_160_34)=0.49315 v(xdut.xcore_x.net_73_28_172_875)=0.061068 v(xdut.xcore_x.net_7_78_160_34)=0.49315 v(xdut.xcore_x.net_90_18_154_525)=1.7086 v(xdut.xcore_x.net_96_1_154_525)=1.7079
+ v(xdut.xcore_x.net_9_39_160_34)=0.49246 v(xdut.xcore_x.net_n0_27_160_34)=0.49315 v(xdut.xcore_x.net_n105_28_98_22)=1.7402 v(xdut.xcore_x.net_n107_54_98_22)=1.6818 v(xdut.xcore_x.net_n113_46_98_22)=1.7402 v(xdut.xcore_x.net_n115_72_98_22)=1.6818
+ v(xdut.xcore_x.net_n13_93_141_645)=0.48416 v(xdut.xcore_x.net_n16_19_141_645)=0.48385 v(xdut.xcore_x.net_n1_88_160_34)=0.49083 v(xdut.xcore_x.net_n25_42_98_22)=0.47221 v(xdut.xcore_x.net_n30_04_98_22)=0.47047 v(xdut.xcore_x.net_n46_94_98_22)=0.061077
+ v(xdut.xcore_x.net_n52_86_98_22)=0.061076 v(xdut.xcore_x.net_n58_78_98_22)=0.061074 v(xdut.xcore_x.net_n64_7_98_22)=0.061076 v(xdut.xcore_x.net_n70_62_98_22)=0.061094 v(xdut.xcore_x.net_n76_54_98_22)=0.061097 v(xdut.xcore_x.net_n93_44_98_22)=1.7086
+ v(xdut.xcore_x.net_n99_36_98_22)=1.7087 v(xdut.xcore_x.x102.x0.rb)=0.47131 v(xdut.xcore_x.x114.x0.rb)=0.47181 v(xdut.xcore_x.x123.rb)=0.48416 v(xdut.xcore_x.x13.rb)=0.061789 v(xdut.xcore_x.x132.x0.rb)=0.0014051
+ v(xdut.xcore_x.x135.x0.rb)=0.49315 v(xdut.xcore_x.x137.rb)=0.061813 v(xdut.xcore_x.x138.x0.rb)=0.0014051 v(xdut.xcore_x.x153.rb)=1.7101 v(xdut.xcore_x.x167.x0.rb)=0.47013 v(xdut.xcore_x.x172.rb)=0.061822
+ v(xdut.xcore_x.x175.rb)=0.0021503 v(xdut.xcore_x.x177.rb)=0.061813 v(xdut.xcore_x.x18.rb)=0.48416 v(xdut.xcore_x.x184.rb)=1.622 v(xdut.xcore_x.x19.x0.rb)=1.0007 v(xdut.xcore_x.x190.x0.rb)=1.0007
+ v(xdut.xcore_x.x191.rb)=0.0073651 v(xdut.xcore_x.x194.rb)=1.6193 v(xdut.xcore_x.x195.rb)=0.0021503 v(xdut.xcore_x.x20.x0.rb)=0.49315 v(xdut.xcore_x.x201.rb)=0.0021502 v(xdut.xcore_x.x208.x0.rb)=1.0007
+ v(xdut.xcore_x.x213.rb)=0.0021503 v(xdut.xcore_x.x217.rb)=0.0021502 v(xdut.xcore_x.x218.rb)=0.061821 v(xdut.xcore_x.x222.rb)=1.6203 v(xdut.xcore_x.x224.x0.rb)=0.49315 v(xdut.xcore_x.x225.x0.rb)=0.49191
+ v(xdut.xcore_x.x227.x0.rb)=0.49137 v(xdut.xcore_x.x228.rb)=1.6788 v(xdut.xcore_x.x229.rb)=0.0073651 v(xdut.xcore_x.x234.x0.rb)=0.47122 v(xdut.xcore_x.x237.rb)=1.6192 v(xdut.xcore_x.x243.rb)=0.0021499
+ v(xdut.xcore_x.x244.rb)=1.6825 v(xdut.xcore_x.x247.rb)=0.061789 v(xdut.xcore_x.x25.rb)=0.0021503 v(xdut.xcore_x.x252.rb)=0.0021503 v(xdut.xcore_x.x253.rb)=1.6185 v(xdut.xcore_x.x255.x0.rb)=1.0007
+ v(xdut.xcore_x.x258.rb)=0.061821 v(xdut.xcore_x.x26.x0.rb)=0.49316 v(xdut.xcore_x.x260.rb)=0.061791 v(xdut.xcore_x.x262.x0.rb)=0.49315 v(xdut.xcore_x.x263.rb)=1.6241 v(xdut.xcore_x.x27.x0.rb)=0.47046
+ v(xdut.xcore_x.x270.x0.rb)=0.47016 v(xdut.xcore_x.x274.rb)=0.00215 v(xdut.xcore_x.x276.rb)=0.0014051 v(xdut.xcore_x.x284.rb)=1.6293 v(xdut.xcore_x.x292.x0.rb)=0.47014 v(xdut.xcore_x.x293.rb)=1.62
+ v(xdut.xcore_x.x298.x0.rb)=0.49353 v(xdut.xcore_x.x3.rb)=1.6788 v(xdut.xcore_x.x30.x0.rb)=0.47016 v(xdut.xcore_x.x301.rb)=0.0014051 v(xdut.xcore_x.x305.x0.rb)=0.49082 v(xdut.xcore_x.x307.rb)=1.7391
+ v(xdut.xcore_x.x312.rb)=0.0029014 v(xdut.xcore_x.x317.rb)=0.007365 v(xdut.xcore_x.x320.rb)=0.0021499 v(xdut.xcore_x.x322.rb)=0.0021503 v(xdut.xcore_x.x323.x0.rb)=1.0007 v(xdut.xcore_x.x331.rb)=0.061819
+ v(xdut.xcore_x.x332.rb)=0.061819 v(xdut.xcore_x.x340.x0.rb)=0.47222 v(xdut.xcore_x.x357.x0.rb)=0.47131 v(xdut.xcore_x.x36.x0.rb)=0.0014051 v(xdut.xcore_x.x367.x0.rb)=0.0014051 v(xdut.xcore_x.x369.rb)=0.06184
+ v(xdut.xcore_x.x374.rb)=0.061791 v(xdut.xcore_x.x376.rb)=1.7096 v(xdut.xcore_x.x377.rb)=1.7393 v(xdut.xcore_x.x378.x0.rb)=1.0007 v(xdut.xcore_x.x379.rb)=0.0021532 v(xdut.xcore_x.x385.rb)=1.7101
+ v(xdut.xcore_x.x391.x0.rb)=0.49299 v(xdut.xcore_x.x394.x0.rb)=1.0007 v(xdut.xcore_x.x395.rb)=0.0021505 v(xdut.xcore_x.x396.x0.rb)=0.0014051 v(xdut.xcore_x.x398.rb)=1.6293 v(xdut.xcore_x.x415.rb)=1.6825
+ v(xdut.xcore_x.x416.rb)=0.061843 v(xdut.xcore_x.x419.rb)=1.622 v(xdut.xcore_x.x424.rb)=1.622 v(xdut.xcore_x.x430.rb)=1.7102 v(xdut.xcore_x.x445.rb)=0.0021506 v(xdut.xcore_x.x448.x0.rb)=0.49315
+ v(xdut.xcore_x.x45.rb)=1.6235 v(xdut.xcore_x.x454.rb)=0.0021503 v(xdut.xcore_x.x459.rb)=0.061821 v(xdut.xcore_x.x46.rb)=0.48387 v(xdut.xcore_x.x460.rb)=0.0029014 v(xdut.xcore_x.x461.rb)=1.7409
+ v(xdut.xcore_x.x463.rb)=0.00215 v(xdut.xcore_x.x465.rb)=1.6793 v(xdut.xcore_x.x466.rb)=0.0014051 v(xdut.xcore_x.x472.rb)=1.6188 v(xdut.xcore_x.x473.rb)=0.062056 v(xdut.xcore_x.x474.x0.rb)=0.47133
+ v(xdut.xcore_x.x476.rb)=0.061822 v(xdut.xcore_x.x482.x0.rb)=0.47122 v(xdut.xcore_x.x488.rb)=0.0073651 v(xdut.xcore_x.x490.rb)=0.0021503 v(xdut.xcore_x.x493.rb)=1.6241 v(xdut.xcore_x.x51.rb)=1.62
+ v(xdut.xcore_x.x56.rb)=1.7095 v(xdut.xcore_x.x58.rb)=1.7409 v(xdut.xcore_x.x77.x0.rb)=1.0007 v(xdut.xcore_x.x83.rb)=1.6185 v(xdut.xcore_x.x88.rb)=0.061819 v(xdut.xcore_x.x90.x0.rb)=0.49245
+ v(xdut.xcore_x.x92.rb)=1.7391 v(xdut.xcore_x.x94.rb)=1.6235 v(xdut.xcore_x.x96.rb)=0.48312 v(xdut.xcore_x.xbank_hall_bn0)=0.0014051 v(xdut.xcore_x.xbank_hall_bn1)=0.0014051 v(xdut.xcore_x.xbank_hall_bn2)=0.0014051
+ v(xdut.xcore_x.xbank_hall_bn3)=0.0014051 v(xdut.xcore_x.xbank_hall_bp0)=0.0014051 v(xdut.xcore_x.xbank_hall_bp1)=0.0014051 v(xdut.xcore_x.xbank_hall_bp2)=0.0014051 v(xdut.xcore_x.xbank_hall_bp3)=0.0014051 v(xdut.xcore_x.xcin_mcm_src)=1.6173
+ v(xdut.xcore_x.xcin_mln_src)=1.6175 v(xdut.xcore_x.xcin_mlp_src)=1.6175 v(xdut.xcore_x.xcin_mnb_src)=0.12129 v(xdut.xcore_x.xcin_mpib_src)=1.619 v(xdut.xcore_x.xcin_mpnb_src)=1.6185 v(xdut.xcore_x.xcin_mtn_src)=0.1208
+ v(xdut.xcore_x.xcin_mtp_src)=0.1208 v(xdut.xcore_x.xcin_mtra_src)=0.12075 v(xdut.xcore_x.xcin_mtrb_src)=0.12075 v(xdut.xcore_x.xcin_mtsa_src)=0.12074 v(xdut.xcore_x.xcin_mtsb_src)=0.12074 v(xdut.xcore_x.xcin_nbias)=0.79682
+ v(xdut.xcore_x.xcin_ra)=0.47124 v(xdut.xcore_x.xcin_rb)=0.47124 v(xdut.xcore_x.xcin_sa)=0.46907 v(xdut.xcore_x.xcin_sb)=0.46907 v(xdut.xcore_x.xcin_sn)=0.48416 v(xdut.xcore_x.xcin_sp)=0.48416
+ v(xdut.xcore_x.xhall_fn)=0.49354 v(xdut.xcore_x.xhall_fp)=0.49029 v(xdut.xcore_x.xhall_mcm_src)=1.6188 v(xdut.xcore_x.xhall_mlfn_src)=1.6233 v(xdut.xcore_x.xhall_mlfp_src)=1.6233 v(xdut.xcore_x.xhall_mln_src)=1.6235
+ v(xdut.xcore_x.xhall_mlp_src)=1.6235 v(xdut.xcore_x.xhall_mnb_src)=0.12129 v(xdut.xcore_x.xhall_mpib_src)=1.619 v(xdut.xcore_x.xhall_mpnb_src)=1.6185 v(xdut.xcore_x.xhall_mtfn_src)=0.12079 v(xdut.xcore_x.xhall_mtfp_src)=0.12078
+ v(xdut.xcore_x.xhall_mtn_src)=0.1208 v(xdut.xcore_x.xhall_mtp_src)=0.1208 v(xdut.xcore_x.xhall_mtra_src)=0.12075 v(xdut.xcore_x.xhall_mtrb_src)=0.12075 v(xdut.xcore_x.xhall_mtsa_src)=0.12075 v(xdut.xcore_x.xhall_mtsb_src)=0.12074
+ v(xdut.xcore_x.xhall_nbias)=0.79682 v(xdut.xcore_x.xhall_ra)=0.47181 v(xdut.xcore_x.xhall_rb)=0.47135 v(xdut.xcore_x.xhall_sa)=0.47262 v(xdut.xcore_x.xhall_sb)=0.4696 v(xdut.xcore_x.xhall_sn)=0.48311
+ v(xdut.xcore_x.xhall_sp)=0.48459 v(xdut.xcore_x.xloss_mcm_src)=1.6177 v(xdut.xcore_x.xloss_mln_src)=1.6177 v(xdut.xcore_x.xloss_mlp_src)=1.6177 v(xdut.xcore_x.xloss_mnb_src)=0.12121 v(xdut.xcore_x.xloss_mpib_src)=1.619
+ v(xdut.xcore_x.xloss_mpnb_src)=1.6185 v(xdut.xcore_x.xloss_mtra_src)=0.12069 v(xdut.xcore_x.xloss_mtrb_src)=0.12069 v(xdut.xcore_x.xloss_mtsa_src)=0.12068 v(xdut.xcore_x.xloss_mtsb_src)=0.12068 v(xdut.xcore_x.xloss_mtsn_src)=0.12073
+ v(xdut.xcore_x.xloss_mtsp_src)=0.12073 v(xdut.xcore_x.xloss_nbias)=0.79672 v(xdut.xcore_x.xloss_ra)=0.47132 v(xdut.xcore_x.xloss_rb)=0.47132 v(xdut.xcore_x.xloss_sa)=0.46903 v(xdut.xcore_x.xloss_sb)=0.46902
+ v(xdut.xcore_x.xloss_sn)=0.49316 v(xdut.xcore_x.xloss_sp)=0.49315 v(xdut.xcore_y.cbn)=0.0014051 v(xdut.xcore_y.cbp)=0.0014051 v(xdut.xcore_y.net_102_02_173_025)=1.7383 v(xdut.xcore_y.net_104_28_173_025)=1.678
+ v(xdut.xcore_y.net_110_2_173_025)=1.7383 v(xdut.xcore_y.net_112_46_173_025)=1.678 v(xdut.xcore_y.net_118_38_149_77)=0.47018 v(xdut.xcore_y.net_11_160_34)=0.493 v(xdut.xcore_y.net_123_149_77)=0.47017 v(xdut.xcore_y.net_127_62_172_875)=0.061308
+ v(xdut.xcore_y.net_12_61_160_34)=0.49315 v(xdut.xcore_y.net_133_54_172_875)=0.061044 v(xdut.xcore_y.net_139_46_172_875)=0.061047 v(xdut.xcore_y.net_145_38_172_875)=0.061044 v(xdut.xcore_y.net_151_3_172_875)=0.061047 v(xdut.xcore_y.net_160_88_173_025)=1.7386
+ v(xdut.xcore_y.net_163_14_173_025)=1.6785 v(xdut.xcore_y.net_169_06_154_525)=1.7081 v(xdut.xcore_y.net_174_98_162_16)=1.0007 v(xdut.xcore_y.net_176_59_162_16)=1.0007 v(xdut.xcore_y.net_178_2_162_16)=1.0007 v(xdut.xcore_y.net_182_82_162_16)=1.0007
+ v(xdut.xcore_y.net_184_43_162_16)=1.0007 v(xdut.xcore_y.net_186_04_162_16)=1.0007 v(xdut.xcore_y.net_1_34_160_34)=0.49315 v(xdut.xcore_y.net_23_46_139_86)=0.47015 v(xdut.xcore_y.net_28_08_139_86)=0.47015 v(xdut.xcore_y.net_2_95_160_34)=0.49137
+ v(xdut.xcore_y.net_43_68_172_875)=0.061074 v(xdut.xcore_y.net_49_6_172_875)=0.061076 v(xdut.xcore_y.net_4_56_160_34)=0.49191 v(xdut.xcore_y.net_55_52_172_875)=0.061074 v(xdut.xcore_y.net_61_44_172_875)=0.061076 v(xdut.xcore_y.net_67_36_172_875)=0.061068
+ v(xdut.xcore_y.net_6_17_160_34)=0.49315 v(xdut.xcore_y.net_73_28_172_875)=0.061068 v(xdut.xcore_y.net_7_78_160_34)=0.49315 v(xdut.xcore_y.net_90_18_154_525)=1.7086 v(xdut.xcore_y.net_96_1_154_525)=1.7079 v(xdut.xcore_y.net_9_39_160_34)=0.49246
+ v(xdut.xcore_y.net_n0_27_160_34)=0.49315 v(xdut.xcore_y.net_n105_28_98_22)=1.7402 v(xdut.xcore_y.net_n107_54_98_22)=1.6818 v(xdut.xcore_y.net_n113_46_98_22)=1.7402 v(xdut.xcore_y.net_n115_72_98_22)=1.6818 v(xdut.xcore_y.net_n13_93_141_645)=0.48416
+ v(xdut.xcore_y.net_n16_19_141_645)=0.48385 v(xdut.xcore_y.net_n1_88_160_34)=0.49083 v(xdut.xcore_y.net_n25_42_98_22)=0.47221 v(xdut.xcore_y.net_n30_04_98_22)=0.47047 v(xdut.xcore_y.net_n46_94_98_22)=0.061077 v(xdut.xcore_y.net_n52_86_98_22)=0.061076
+ v(xdut.xcore_y.net_n58_78_98_22)=0.061074 v(xdut.xcore_y.net_n64_7_98_22)=0.061076 v(xdut.xcore_y.net_n70_62_98_22)=0.061094 v(xdut.xcore_y.net_n76_54_98_22)=0.061097 v(xdut.xcore_y.net_n93_44_98_22)=1.7086 v(xdut.xcore_y.net_n99_36_98_22)=1.7087
+ v(xdut.xcore_y.x102.x0.rb)=0.47131 v(xdut.xcore_y.x114.x0.rb)=0.47181 v(xdut.xcore_y.x123.rb)=0.48416 v(xdut.xcore_y.x13.rb)=0.061789 v(xdut.xcore_y.x132.x0.rb)=0.0014051 v(xdut.xcore_y.x135.x0.rb)=0.49315
+ v(xdut.xcore_y.x137.rb)=0.061813 v(xdut.xcore_y.x138.x0.rb)=0.0014051 v(xdut.xcore_y.x153.rb)=1.7101 v(xdut.xcore_y.x167.x0.rb)=0.47013 v(xdut.xcore_y.x172.rb)=0.061822 v(xdut.xcore_y.x175.rb)=0.0021503
+ v(xdut.xcore_y.x177.rb)=0.061813 v(xdut.xcore_y.x18.rb)=0.48416 v(xdut.xcore_y.x184.rb)=1.622 v(xdut.xcore_y.x19.x0.rb)=1.0007 v(xdut.xcore_y.x190.x0.rb)=1.0007 v(xdut.xcore_y.x191.rb)=0.0073651
+ v(xdut.xcore_y.x194.rb)=1.6193 v(xdut.xcore_y.x195.rb)=0.0021503 v(xdut.xcore_y.x20.x0.rb)=0.49315 v(xdut.xcore_y.x201.rb)=0.0021502 v(xdut.xcore_y.x208.x0.rb)=1.0007 v(xdut.xcore_y.x213.rb)=0.0021503
+ v(xdut.xcore_y.x217.rb)=0.0021502 v(xdut.xcore_y.x218.rb)=0.061821 v(xdut.xcore_y.x222.rb)=1.6203 v(xdut.xcore_y.x224.x0.rb)=0.49315 v(xdut.xcore_y.x225.x0.rb)=0.49191 v(xdut.xcore_y.x227.x0.rb)=0.49137
+ v(xdut.xcore_y.x228.rb)=1.6788 v(xdut.xcore_y.x229.rb)=0.0073651 v(xdut.xcore_y.x234.x0.rb)=0.47122 v(xdut.xcore_y.x237.rb)=1.6192 v(xdut.xcore_y.x243.rb)=0.0021499 v(xdut.xcore_y.x244.rb)=1.6825
+ v(xdut.xcore_y.x247.rb)=0.061789 v(xdut.xcore_y.x25.rb)=0.0021503 v(xdut.xcore_y.x252.rb)=0.0021503 v(xdut.xcore_y.x253.rb)=1.6185 v(xdut.xcore_y.x255.x0.rb)=1.0007 v(xdut.xcore_y.x258.rb)=0.061821
+ v(xdut.xcore_y.x26.x0.rb)=0.49316 v(xdut.xcore_y.x260.rb)=0.061791 v(xdut.xcore_y.x262.x0.rb)=0.49315 v(xdut.xcore_y.x263.rb)=1.6241 v(xdut.xcore_y.x27.x0.rb)=0.47046 v(xdut.xcore_y.x270.x0.rb)=0.47016
+ v(xdut.xcore_y.x274.rb)=0.00215 v(xdut.xcore_y.x276.rb)=0.0014051 v(xdut.xcore_y.x284.rb)=1.6293 v(xdut.xcore_y.x292.x0.rb)=0.47014 v(xdut.xcore_y.x293.rb)=1.62 v(xdut.xcore_y.x298.x0.rb)=0.49353
+ v(xdut.xcore_y.x3.rb)=1.6788 v(xdut.xcore_y.x30.x0.rb)=0.47016 v(xdut.xcore_y.x301.rb)=0.0014051 v(xdut.xcore_y.x305.x0.rb)=0.49082 v(xdut.xcore_y.x307.rb)=1.7391 v(xdut.xcore_y.x312.rb)=0.0029014
+ v(xdut.xcore_y.x317.rb)=0.007365 v(xdut.xcore_y.x320.rb)=0.0021499 v(xdut.xcore_y.x322.rb)=0.0021503 v(xdut.xcore_y.x323.x0.rb)=1.0007 v(xdut.xcore_y.x331.rb)=0.061819 v(xdut.xcore_y.x332.rb)=0.061819
+ v(xdut.xcore_y.x340.x0.rb)=0.47222 v(xdut.xcore_y.x357.x0.rb)=0.47131 v(xdut.xcore_y.x36.x0.rb)=0.0014051 v(xdut.xcore_y.x367.x0.rb)=0.0014051 v(xdut.xcore_y.x369.rb)=0.06184 v(xdut.xcore_y.x374.rb)=0.061791
+ v(xdut.xcore_y.x376.rb)=1.7096 v(xdut.xcore_y.x377.rb)=1.7393 v(xdut.xcore_y.x378.x0.rb)=1.0007 v(xdut.xcore_y.x379.rb)=0.0021532 v(xdut.xcore_y.x385.rb)=1.7101 v(xdut.xcore_y.x391.x0.rb)=0.49299
+ v(xdut.xcore_y.x394.x0.rb)=1.0007 v(xdut.xcore_y.x395.rb)=0.0021505 v(xdut.xcore_y.x396.x0.rb)=0.0014051 v(xdut.xcore_y.x398.rb)=1.6293 v(xdut.xcore_y.x415.rb)=1.6825 v(xdut.xcore_y.x416.rb)=0.061843
+ v(xdut.xcore_y.x419.rb)=1.622 v(xdut.xcore_y.x424.rb)=1.622 v(xdut.xcore_y.x430.rb)=1.7102 v(xdut.xcore_y.x445.rb)=0.0021506 v(xdut.xcore_y.x448.x0.rb)=0.49315 v(xdut.xcore_y.x45.rb)=1.6235
+ v(xdut.xcore_y.x454.rb)=0.0021503 v(xdut.xcore_y.x459.rb)=0.061821 v(xdut.xcore_y.x46.rb)=0.48387 v(xdut.xcore_y.x460.rb)=0.0029014 v(xdut.xcore_y.x461.rb)=1.7409 v(xdut.xcore_y.x463.rb)=0.00215
+ v(xdut.xcore_y.x465.rb)=1.6793 v(xdut.xcore_y.x466.rb)=0.0014051 v(xdut.xcore_y.x472.rb)=1.6188 v(xdut.xcore_y.x473.rb)=0.062056 v(xdut.xcore_y.x474.x0.rb)=0.47133 v(xdut.xcore_y.x476.rb)=0.061822
+ v(xdut.xcore_y.x482.x0.rb)=0.47122 v(xdut.xcore_y.x488.rb)=0.0073651 v(xdut.xcore_y.x490.rb)=0.0021503 v(xdut.xcore_y.x493.rb)=1.6241 v(xdut.xcore_y.x51.rb)=1.62 v(xdut.xcore_y.x56.rb)=1.7095
+ v(xdut.xcore_y.x58.rb)=1.7409 v(xdut.xcore_y.x77.x0.rb)=1.0007 v(xdut.xcore_y.x83.rb)=1.6185 v(xdut.xcore_y.x88.rb)=0.061819 v(xdut.xcore_y.x90.x0.rb)=0.49245 v(xdut.xcore_y.x92.rb)=1.7391
+ v(xdut.xcore_y.x94.rb)=1.6235 v(xdut.xcore_y.x96.rb)=0.48312 v(xdut.xcore_y.xbank_hall_bn0)=0.0014051 v(xdut.xcore_y.xbank_hall_bn1)=0.0014051 v(xdut.xcore_y.xbank_hall_bn2)=0.0014051 v(xdut.xcore_y.xbank_hall_bn3)=0.0014051
+ v(xdut.xcore_y.xbank_hall_bp0)=0.0014051 v(xdut.xcore_y.xbank_hall_bp1)=0.0014051 v(xdut.xcore_y.xbank_hall_bp2)=0.0014051 v(xdut.xcore_y.xbank_hall_bp3)=0.0014051 v(xdut.xcore_y.xcin_mcm_src)=1.6173 v(xdut.xcore_y.xcin_mln_src)=1.6175
+ v(xdut.xcore_y.xcin_mlp_src)=1.6175 v(xdut.xcore_y.xcin_mnb_src)=0.12129 v(xdut.xcore_y.xcin_mpib_src)=1.619 v(xdut.xcore_y.xcin_mpnb_src)=1.6185 v(xdut.xcore_y.xcin_mtn_src)=0.1208 v(xdut.xcore_y.xcin_mtp_src)=0.1208
+ v(xdut.xcore_y.xcin_mtra_src)=0.12075 v(xdut.xcore_y.xcin_mtrb_src)=0.12075 v(xdut.xcore_y.xcin_mtsa_src)=0.12074 v(xdut.xcore_y.xcin_mtsb_src)=0.12074 v(xdut.xcore_y.xcin_nbias)=0.79682 v(xdut.xcore_y.xcin_ra)=0.47124
+ v(xdut.xcore_y.xcin_rb)=0.47124 v(xdut.xcore_y.xcin_sa)=0.46907 v(xdut.xcore_y.xcin_sb)=0.46907 v(xdut.xcore_y.xcin_sn)=0.48416 v(xdut.xcore_y.xcin_sp)=0.48416 v(xdut.xcore_y.xhall_fn)=0.49354
+ v(xdut.xcore_y.xhall_fp)=0.49029 v(xdut.xcore_y.xhall_mcm_src)=1.6188 v(xdut.xcore_y.xhall_mlfn_src)=1.6233 v(xdut.xcore_y.xhall_mlfp_src)=1.6233 v(xdut.xcore_y.xhall_mln_src)=1.6235 v(xdut.xcore_y.xhall_mlp_src)=1.6235
+ v(xdut.xcore_y.xhall_mnb_src)=0.12129 v(xdut.xcore_y.xhall_mpib_src)=1.619 v(xdut.xcore_y.xhall_mpnb_src)=1.6185 v(xdut.xcore_y.xhall_mtfn_src)=0.12079 v(xdut.xcore_y.xhall_mtfp_src)=0.12078 v(xdut.xcore_y.xhall_mtn_src)=0.1208
+ v(xdut.xcore_y.xhall_mtp_src)=0.1208 v(xdut.xcore_y.xhall_mtra_src)=0.12075 v(xdut.xcore_y.xhall_mtrb_src)=0.12075 v(xdut.xcore_y.xhall_mtsa_src)=0.12075 v(xdut.xcore_y.xhall_mtsb_src)=0.12074 v(xdut.xcore_y.xhall_nbias)=0.79682
+ v(xdut.xcore_y.xhall_ra)=0.47181 v(xdut.xcore_y.xhall_rb)=0.47135 v(xdut.xcore_y.xhall_sa)=0.47262 v(xdut.xcore_y.xhall_sb)=0.4696 v(xdut.xcore_y.xhall_sn)=0.48311 v(xdut.xcore_y.xhall_sp)=0.48459
+ v(xdut.xcore_y.xloss_mcm_src)=1.6177 v(xdut.xcore_y.xloss_mln_src)=1.6177 v(xdut.xcore_y.xloss_mlp_src)=1.6177 v(xdut.xcore_y.xloss_mnb_src)=0.12121 v(xdut.xcore_y.xloss_mpib_src)=1.619 v(xdut.xcore_y.xloss_mpnb_src)=1.6185
+ v(xdut.xcore_y.xloss_mtra_src)=0.12069 v(xdut.xcore_y.xloss_mtrb_src)=0.12069 v(xdut.xcore_y.xloss_mtsa_src)=0.12068 v(xdut.xcore_y.xloss_mtsb_src)=0.12068 v(xdut.xcore_y.xloss_mtsn_src)=0.12073 v(xdut.xcore_y.xloss_mtsp_src)=0.12073
+ v(xdut.xcore_y.xloss_nbias)=0.79672 v(xdut.xcore_y.xloss_ra)=0.47132 v(xdut.xcore_y.xloss_rb)=0.47132 v(xdut.xcore_y.xloss_sa)=0.46903 v(xdut.xcore_y.xloss_sb)=0.46902 v(xdut.xcore_y.xloss_sn)=0.49316
+ v(xdut.xcore_y.xloss_sp)=0.49315 v(xdut.xout_x.enb)=0.0014057 v(xdut.xout_x.fn1)=1.0027 v(xdut.xout_x.fn2)=0.99146 v(xdut.xout_x.fn3)=0.98017 v(xdut.xout_x.fp1)=0.99678
+ v(xdut.xout_x.fp2)=0.98748 v(xdut.xout_x.fp3)=0.97819 v(xdut.xout_x.sumn)=0.96888 v(xdut.xout_x.sump)=0.96889 v(xdut.xout_x.xcoil.an0)=0.98242 v(xdut.xout_x.xcoil.an1)=0.9818
+ v(xdut.xout_x.xcoil.an2)=0.98056 v(xdut.xout_x.xcoil.an3)=0.97809 v(xdut.xout_x.xcoil.an4)=0.98021 v(xdut.xout_x.xcoil.ap0)=0.98242 v(xdut.xout_x.xcoil.ap1)=0.9818 v(xdut.xout_x.xcoil.ap2)=0.98057
+ v(xdut.xout_x.xcoil.ap3)=0.97809 v(xdut.xout_x.xcoil.ap4)=0.98021 v(xdut.xout_x.xcoil.dump)=0.98304 v(xdut.xout_x.xcoil.fn1)=0.98322 v(xdut.xout_x.xcoil.fn2)=0.97844 v(xdut.xout_x.xcoil.fn3)=0.97366
+ v(xdut.xout_x.xcoil.fp1)=0.98322 v(xdut.xout_x.xcoil.fp2)=0.97844 v(xdut.xout_x.xcoil.fp3)=0.97367 v(xdut.xout_x.xcoil.gb0)=1.7986 v(xdut.xout_x.xcoil.gb1)=1.7986 v(xdut.xout_x.xcoil.gb2)=1.7986
+ v(xdut.xout_x.xcoil.gb3)=0.0014057 v(xdut.xout_x.xcoil.gb4)=0.0014057 v(xdut.xout_x.xcoil.gb5)=1.7986 v(xdut.xout_x.xcoil.ln0)=0.98304 v(xdut.xout_x.xcoil.ln1)=0.98304 v(xdut.xout_x.xcoil.ln2)=0.98304
+ v(xdut.xout_x.xcoil.ln3)=0.96891 v(xdut.xout_x.xcoil.ln4)=0.96892 v(xdut.xout_x.xcoil.ln5)=0.98306 v(xdut.xout_x.xcoil.lp0)=0.98304 v(xdut.xout_x.xcoil.lp1)=0.98304 v(xdut.xout_x.xcoil.lp2)=0.98304
+ v(xdut.xout_x.xcoil.lp3)=0.96892 v(xdut.xout_x.xcoil.lp4)=0.96893 v(xdut.xout_x.xcoil.lp5)=0.98306 v(xdut.xout_x.xcoil.ltn)=0.98304 v(xdut.xout_x.xcoil.ltp)=0.98304 v(xdut.xout_x.xcoil.mn0)=0.98273
+ v(xdut.xout_x.xcoil.mn1)=0.98242 v(xdut.xout_x.xcoil.mn2)=0.9818 v(xdut.xout_x.xcoil.mn3)=0.9735 v(xdut.xout_x.xcoil.mn4)=0.97456 v(xdut.xout_x.xcoil.mn5)=0.98553 v(xdut.xout_x.xcoil.mp0)=0.98273
+ v(xdut.xout_x.xcoil.mp1)=0.98242 v(xdut.xout_x.xcoil.mp2)=0.9818 v(xdut.xout_x.xcoil.mp3)=0.97351 v(xdut.xout_x.xcoil.mp4)=0.97457 v(xdut.xout_x.xcoil.mp5)=0.98553 v(xdut.xout_x.xcoil.mtn)=0.98273
+ v(xdut.xout_x.xcoil.mtp)=0.98273 v(xdut.xout_x.xcoil.xrfn1.rb)=0.98797 v(xdut.xout_x.xcoil.xrfn2.rb)=0.98319 v(xdut.xout_x.xcoil.xrfn3.rb)=0.97841 v(xdut.xout_x.xcoil.xrfn4.rb)=0.97364 v(xdut.xout_x.xcoil.xrfp1.rb)=0.98797
+ v(xdut.xout_x.xcoil.xrfp2.rb)=0.9832 v(xdut.xout_x.xcoil.xrfp3.rb)=0.97842 v(xdut.xout_x.xcoil.xrfp4.rb)=0.97364 v(xdut.xout_x.xcoil.xrln0a.rb)=0.98242 v(xdut.xout_x.xcoil.xrln0b.rb)=0.98273 v(xdut.xout_x.xcoil.xrln1a.rb)=0.98181
+ v(xdut.xout_x.xcoil.xrln1b.rb)=0.98242 v(xdut.xout_x.xcoil.xrln2a.rb)=0.98057 v(xdut.xout_x.xcoil.xrln2b.rb)=0.98181 v(xdut.xout_x.xcoil.xrln3a.rb)=0.97806 v(xdut.xout_x.xcoil.xrln3b.rb)=0.97347 v(xdut.xout_x.xcoil.xrln4a.rb)=0.98018
+ v(xdut.xout_x.xcoil.xrln4b.rb)=0.97453 v(xdut.xout_x.xcoil.xrln5a.rb)=0.98798 v(xdut.xout_x.xcoil.xrln5b.rb)=0.98551 v(xdut.xout_x.xcoil.xrlp0a.rb)=0.98243 v(xdut.xout_x.xcoil.xrlp0b.rb)=0.98273 v(xdut.xout_x.xcoil.xrlp1a.rb)=0.98181
+ v(xdut.xout_x.xcoil.xrlp1b.rb)=0.98243 v(xdut.xout_x.xcoil.xrlp2a.rb)=0.98057 v(xdut.xout_x.xcoil.xrlp2b.rb)=0.98181 v(xdut.xout_x.xcoil.xrlp3a.rb)=0.97807 v(xdut.xout_x.xcoil.xrlp3b.rb)=0.97348 v(xdut.xout_x.xcoil.xrlp4a.rb)=0.98018
+ v(xdut.xout_x.xcoil.xrlp4b.rb)=0.97454 v(xdut.xout_x.xcoil.xrlp5a.rb)=0.98798 v(xdut.xout_x.xcoil.xrlp5b.rb)=0.98551 v(xdut.xout_x.xcoil.xrsn1.rb)=0.98181 v(xdut.xout_x.xcoil.xrsn2.rb)=0.98057 v(xdut.xout_x.xcoil.xrsn3.rb)=0.9781
+ v(xdut.xout_x.xcoil.xrsn4.rb)=0.9802 v(xdut.xout_x.xcoil.xrsn5.rb)=0.98795 v(xdut.xout_x.xcoil.xrsp1.rb)=0.98181 v(xdut.xout_x.xcoil.xrsp2.rb)=0.98057 v(xdut.xout_x.xcoil.xrsp3.rb)=0.9781 v(xdut.xout_x.xcoil.xrsp4.rb)=0.9802
+ v(xdut.xout_x.xcoil.xrsp5.rb)=0.98796 v(xdut.xout_x.xcoil.xrtna.rb)=0.98242 v(xdut.xout_x.xcoil.xrtnb.rb)=0.98273 v(xdut.xout_x.xcoil.xrtpa.rb)=0.98243 v(xdut.xout_x.xcoil.xrtpb.rb)=0.98273 v(xdut.xout_x.xcore.cm)=1.0101
+ v(xdut.xout_x.xcore.cmd)=1.0466 v(xdut.xout_x.xcore.nb)=0.75808 v(xdut.xout_x.xcore.tail)=0.38168 v(xdut.xout_x.xcore.tc)=0.34171 v(xdut.xout_x.xcore.xn)=1.1155 v(xdut.xout_x.xcore.xp)=1.1149
+ v(xdut.xout_x.xcore.xrsn.rb)=1.0061 v(xdut.xout_x.xcore.xrsp.rb)=1.014 v(xdut.xout_x.xcore.xrzn.rb)=1.1155 v(xdut.xout_x.xcore.xrzp.rb)=1.1149 v(xdut.xout_x.xcore.zn)=1.1155 v(xdut.xout_x.xcore.zp)=1.1149
+ v(xdut.xout_x.xhall.an0)=0.94805 v(xdut.xout_x.xhall.an1)=0.94985 v(xdut.xout_x.xhall.an2)=0.95346 v(xdut.xout_x.xhall.an3)=0.94935 v(xdut.xout_x.xhall.an4)=0.94679 v(xdut.xout_x.xhall.ap0)=0.94818
+ v(xdut.xout_x.xhall.ap1)=0.95011 v(xdut.xout_x.xhall.ap2)=0.95396 v(xdut.xout_x.xhall.ap3)=0.95035 v(xdut.xout_x.xhall.ap4)=0.94879 v(xdut.xout_x.xhall.dump)=0.94625 v(xdut.xout_x.xhall.fn1)=0.94211
+ v(xdut.xout_x.xhall.fn2)=0.95104 v(xdut.xout_x.xhall.fn3)=0.95996 v(xdut.xout_x.xhall.fp1)=0.94511 v(xdut.xout_x.xhall.fp2)=0.95304 v(xdut.xout_x.xhall.fp3)=0.96096 v(xdut.xout_x.xhall.gb0)=1.7986
+ v(xdut.xout_x.xhall.gb1)=1.7986 v(xdut.xout_x.xhall.gb2)=0.0014057 v(xdut.xout_x.xhall.gb3)=1.7986 v(xdut.xout_x.xhall.gb4)=0.0014057 v(xdut.xout_x.xhall.gb5)=1.7986 v(xdut.xout_x.xhall.ln0)=0.94626
+ v(xdut.xout_x.xhall.ln1)=0.94626 v(xdut.xout_x.xhall.ln2)=0.96884 v(xdut.xout_x.xhall.ln3)=0.94626 v(xdut.xout_x.xhall.ln4)=0.96882 v(xdut.xout_x.xhall.ln5)=0.94621 v(xdut.xout_x.xhall.lp0)=0.94626
+ v(xdut.xout_x.xhall.lp1)=0.94626 v(xdut.xout_x.xhall.lp2)=0.96885 v(xdut.xout_x.xhall.lp3)=0.94626 v(xdut.xout_x.xhall.lp4)=0.96883 v(xdut.xout_x.xhall.lp5)=0.94622 v(xdut.xout_x.xhall.ltn)=0.94626
+ v(xdut.xout_x.xhall.ltp)=0.94626 v(xdut.xout_x.xhall.mn0)=0.94715 v(xdut.xout_x.xhall.mn1)=0.94806 v(xdut.xout_x.xhall.mn2)=0.96115 v(xdut.xout_x.xhall.mn3)=0.9478 v(xdut.xout_x.xhall.mn4)=0.95781
+ v(xdut.xout_x.xhall.mn5)=0.9397 v(xdut.xout_x.xhall.mp0)=0.94722 v(xdut.xout_x.xhall.mp1)=0.94818 v(xdut.xout_x.xhall.mp2)=0.9614 v(xdut.xout_x.xhall.mp3)=0.94831 v(xdut.xout_x.xhall.mp4)=0.95881
+ v(xdut.xout_x.xhall.mp5)=0.9417 v(xdut.xout_x.xhall.mtn)=0.94715 v(xdut.xout_x.xhall.mtp)=0.94722 v(xdut.xout_x.xhall.xrfn1.rb)=0.93324 v(xdut.xout_x.xhall.xrfn2.rb)=0.94216 v(xdut.xout_x.xhall.xrfn3.rb)=0.95108
+ v(xdut.xout_x.xhall.xrfn4.rb)=0.96001 v(xdut.xout_x.xhall.xrfp1.rb)=0.93722 v(xdut.xout_x.xhall.xrfp2.rb)=0.94515 v(xdut.xout_x.xhall.xrfp3.rb)=0.95308 v(xdut.xout_x.xhall.xrfp4.rb)=0.96101 v(xdut.xout_x.xhall.xrln0a.rb)=0.94805
+ v(xdut.xout_x.xhall.xrln0b.rb)=0.94715 v(xdut.xout_x.xhall.xrln1a.rb)=0.94984 v(xdut.xout_x.xhall.xrln1b.rb)=0.94805 v(xdut.xout_x.xhall.xrln2a.rb)=0.9535 v(xdut.xout_x.xhall.xrln2b.rb)=0.96119 v(xdut.xout_x.xhall.xrln3a.rb)=0.94934
+ v(xdut.xout_x.xhall.xrln3b.rb)=0.9478 v(xdut.xout_x.xhall.xrln4a.rb)=0.94685 v(xdut.xout_x.xhall.xrln4b.rb)=0.95786 v(xdut.xout_x.xhall.xrln5a.rb)=0.93323 v(xdut.xout_x.xhall.xrln5b.rb)=0.93973 v(xdut.xout_x.xhall.xrlp0a.rb)=0.94817
+ v(xdut.xout_x.xhall.xrlp0b.rb)=0.94721 v(xdut.xout_x.xhall.xrlp1a.rb)=0.9501 v(xdut.xout_x.xhall.xrlp1b.rb)=0.94817 v(xdut.xout_x.xhall.xrlp2a.rb)=0.954 v(xdut.xout_x.xhall.xrlp2b.rb)=0.96144 v(xdut.xout_x.xhall.xrlp3a.rb)=0.95034
+ v(xdut.xout_x.xhall.xrlp3b.rb)=0.9483 v(xdut.xout_x.xhall.xrlp4a.rb)=0.94884 v(xdut.xout_x.xhall.xrlp4b.rb)=0.95887 v(xdut.xout_x.xhall.xrlp5a.rb)=0.93721 v(xdut.xout_x.xhall.xrlp5b.rb)=0.94173 v(xdut.xout_x.xhall.xrsn1.rb)=0.94984
+ v(xdut.xout_x.xhall.xrsn2.rb)=0.95344 v(xdut.xout_x.xhall.xrsn3.rb)=0.94937 v(xdut.xout_x.xhall.xrsn4.rb)=0.94681 v(xdut.xout_x.xhall.xrsn5.rb)=0.93326 v(xdut.xout_x.xhall.xrsp1.rb)=0.9501 v(xdut.xout_x.xhall.xrsp2.rb)=0.95394
+ v(xdut.xout_x.xhall.xrsp3.rb)=0.95037 v(xdut.xout_x.xhall.xrsp4.rb)=0.9488 v(xdut.xout_x.xhall.xrsp5.rb)=0.93724 v(xdut.xout_x.xhall.xrtna.rb)=0.94805 v(xdut.xout_x.xhall.xrtnb.rb)=0.94715 v(xdut.xout_x.xhall.xrtpa.rb)=0.94817
+ v(xdut.xout_x.xhall.xrtpb.rb)=0.94721 v(xdut.xout_x.xoffset.bus)=0.96889 v(xdut.xout_x.xoffset.g0)=1.7986 v(xdut.xout_x.xoffset.g1)=1.7986 v(xdut.xout_x.xoffset.g2)=1.7986 v(xdut.xout_x.xoffset.g3)=1.7986
+ v(xdut.xout_x.xoffset.g4)=1.7986 v(xdut.xout_x.xoffset.g5)=1.7986 v(xdut.xout_x.xoffset.g6)=1.7986 v(xdut.xout_x.xoffset.lbus)=0.96889 v(xdut.xout_x.xoffset.nd)=0.68194 v(xdut.xout_x.xoffset.ob0)=1.7986
+ v(xdut.xout_x.xoffset.ob1)=1.7986 v(xdut.xout_x.xoffset.ob2)=1.7986 v(xdut.xout_x.xoffset.ob3)=1.7986 v(xdut.xout_x.xoffset.ob4)=1.7986 v(xdut.xout_x.xoffset.ob5)=1.7986 v(xdut.xout_x.xoffset.ob6)=1.7986
+ v(xdut.xout_x.xoffset.ob7)=1.7986 v(xdut.xout_x.xoffset.vg)=0.89827 v(xdut.xout_x.xoffset.vgs)=1.7886 v(xdut.xout_x.xoffset.xrpd.rb)=1.7984 v(xdut.xout_x.xrfn1.rb)=1.014 v(xdut.xout_x.xrfn2.rb)=1.0027
+ v(xdut.xout_x.xrfn3.rb)=0.99139 v(xdut.xout_x.xrfn4.rb)=0.9801 v(xdut.xout_x.xrfp1.rb)=1.006 v(xdut.xout_x.xrfp2.rb)=0.99672 v(xdut.xout_x.xrfp3.rb)=0.98743 v(xdut.xout_x.xrfp4.rb)=0.97813
+ v(xdut.xout_y.enb)=0.0014057 v(xdut.xout_y.fn1)=1.0027 v(xdut.xout_y.fn2)=0.99146 v(xdut.xout_y.fn3)=0.98017 v(xdut.xout_y.fp1)=0.99678 v(xdut.xout_y.fp2)=0.98748
+ v(xdut.xout_y.fp3)=0.97819 v(xdut.xout_y.sumn)=0.96888 v(xdut.xout_y.sump)=0.96889 v(xdut.xout_y.xcoil.an0)=0.98242 v(xdut.xout_y.xcoil.an1)=0.9818 v(xdut.xout_y.xcoil.an2)=0.98056
+ v(xdut.xout_y.xcoil.an3)=0.97809 v(xdut.xout_y.xcoil.an4)=0.98021 v(xdut.xout_y.xcoil.ap0)=0.98242 v(xdut.xout_y.xcoil.ap1)=0.9818 v(xdut.xout_y.xcoil.ap2)=0.98057 v(xdut.xout_y.xcoil.ap3)=0.97809
+ v(xdut.xout_y.xcoil.ap4)=0.98021 v(xdut.xout_y.xcoil.dump)=0.98304 v(xdut.xout_y.xcoil.fn1)=0.98322 v(xdut.xout_y.xcoil.fn2)=0.97844 v(xdut.xout_y.xcoil.fn3)=0.97366 v(xdut.xout_y.xcoil.fp1)=0.98322
+ v(xdut.xout_y.xcoil.fp2)=0.97844 v(xdut.xout_y.xcoil.fp3)=0.97367 v(xdut.xout_y.xcoil.gb0)=1.7986 v(xdut.xout_y.xcoil.gb1)=1.7986 v(xdut.xout_y.xcoil.gb2)=1.7986 v(xdut.xout_y.xcoil.gb3)=0.0014057
+ v(xdut.xout_y.xcoil.gb4)=0.0014057 v(xdut.xout_y.xcoil.gb5)=1.7986 v(xdut.xout_y.xcoil.ln0)=0.98304 v(xdut.xout_y.xcoil.ln1)=0.98304 v(xdut.xout_y.xcoil.ln2)=0.98304 v(xdut.xout_y.xcoil.ln3)=0.96891
+ v(xdut.xout_y.xcoil.ln4)=0.96892 v(xdut.xout_y.xcoil.ln5)=0.98306 v(xdut.xout_y.xcoil.lp0)=0.98304 v(xdut.xout_y.xcoil.lp1)=0.98304 v(xdut.xout_y.xcoil.lp2)=0.98304 v(xdut.xout_y.xcoil.lp3)=0.96892
+ v(xdut.xout_y.xcoil.lp4)=0.96893 v(xdut.xout_y.xcoil.lp5)=0.98306 v(xdut.xout_y.xcoil.ltn)=0.98304 v(xdut.xout_y.xcoil.ltp)=0.98304 v(xdut.xout_y.xcoil.mn0)=0.98273 v(xdut.xout_y.xcoil.mn1)=0.98242
+ v(xdut.xout_y.xcoil.mn2)=0.9818 v(xdut.xout_y.xcoil.mn3)=0.9735 v(xdut.xout_y.xcoil.mn4)=0.97456 v(xdut.xout_y.xcoil.mn5)=0.98553 v(xdut.xout_y.xcoil.mp0)=0.98273 v(xdut.xout_y.xcoil.mp1)=0.98242
+ v(xdut.xout_y.xcoil.mp2)=0.9818 v(xdut.xout_y.xcoil.mp3)=0.97351 v(xdut.xout_y.xcoil.mp4)=0.97457 v(xdut.xout_y.xcoil.mp5)=0.98553 v(xdut.xout_y.xcoil.mtn)=0.98273 v(xdut.xout_y.xcoil.mtp)=0.98273
+ v(xdut.xout_y.xcoil.xrfn1.rb)=0.98797 v(xdut.xout_y.xcoil.xrfn2.rb)=0.98319 v(xdut.xout_y.xcoil.xrfn3.rb)=0.97841 v(xdut.xout_y.xcoil.xrfn4.rb)=0.97364 v(xdut.xout_y.xcoil.xrfp1.rb)=0.98797 v(xdut.xout_y.xcoil.xrfp2.rb)=0.9832
+ v(xdut.xout_y.xcoil.xrfp3.rb)=0.97842 v(xdut.xout_y.xcoil.xrfp4.rb)=0.97364 v(xdut.xout_y.xcoil.xrln0a.rb)=0.98242 v(xdut.xout_y.xcoil.xrln0b.rb)=0.98273 v(xdut.xout_y.xcoil.xrln1a.rb)=0.98181 v(xdut.xout_y.xcoil.xrln1b.rb)=0.98242
+ v(xdut.xout_y.xcoil.xrln2a.rb)=0.98057 v(xdut.xout_y.xcoil.xrln2b.rb)=0.98181 v(xdut.xout_y.xcoil.xrln3a.rb)=0.97806 v(xdut.xout_y.xcoil.xrln3b.rb)=0.97347 v(xdut.xout_y.xcoil.xrln4a.rb)=0.98018 v(xdut.xout_y.xcoil.xrln4b.rb)=0.97453
+ v(xdut.xout_y.xcoil.xrln5a.rb)=0.98798 v(xdut.xout_y.xcoil.xrln5b.rb)=0.98551 v(xdut.xout_y.xcoil.xrlp0a.rb)=0.98243 v(xdut.xout_y.xcoil.xrlp0b.rb)=0.98273 v(xdut.xout_y.xcoil.xrlp1a.rb)=0.98181 v(xdut.xout_y.xcoil.xrlp1b.rb)=0.98243
+ v(xdut.xout_y.xcoil.xrlp2a.rb)=0.98057 v(xdut.xout_y.xcoil.xrlp2b.rb)=0.98181 v(xdut.xout_y.xcoil.xrlp3a.rb)=0.97807 v(xdut.xout_y.xcoil.xrlp3b.rb)=0.97348 v(xdut.xout_y.xcoil.xrlp4a.rb)=0.98018 v(xdut.xout_y.xcoil.xrlp4b.rb)=0.97454
+ v(xdut.xout_y.xcoil.xrlp5a.rb)=0.98798 v(xdut.xout_y.xcoil.xrlp5b.rb)=0.98551 v(xdut.xout_y.xcoil.xrsn1.rb)=0.98181 v(xdut.xout_y.xcoil.xrsn2.rb)=0.98057 v(xdut.xout_y.xcoil.xrsn3.rb)=0.9781 v(xdut.xout_y.xcoil.xrsn4.rb)=0.9802
+ v(xdut.xout_y.xcoil.xrsn5.rb)=0.98795 v(xdut.xout_y.xcoil.xrsp1.rb)=0.98181 v(xdut.xout_y.xcoil.xrsp2.rb)=0.98057 v(xdut.xout_y.xcoil.xrsp3.rb)=0.9781 v(xdut.xout_y.xcoil.xrsp4.rb)=0.9802 v(xdut.xout_y.xcoil.xrsp5.rb)=0.98796
+ v(xdut.xout_y.xcoil.xrtna.rb)=0.98242 v(xdut.xout_y.xcoil.xrtnb.rb)=0.98273 v(xdut.xout_y.xcoil.xrtpa.rb)=0.98243 v(xdut.xout_y.xcoil.xrtpb.rb)=0.98273 v(xdut.xout_y.xcore.cm)=1.0101 v(xdut.xout_y.xcore.cmd)=1.0466
+ v(xdut.xout_y.xcore.nb)=0.75808 v(xdut.xout_y.xcore.tail)=0.38168 v(xdut.xout_y.xcore.tc)=0.34171 v(xdut.xout_y.xcore.xn)=1.1155 v(xdut.xout_y.xcore.xp)=1.1149 v(xdut.xout_y.xcore.xrsn.rb)=1.0061
+ v(xdut.xout_y.xcore.xrsp.rb)=1.014 v(xdut.xout_y.xcore.xrzn.rb)=1.1155 v(xdut.xout_y.xcore.xrzp.rb)=1.1149 v(xdut.xout_y.xcore.zn)=1.1155 v(xdut.xout_y.xcore.zp)=1.1149 v(xdut.xout_y.xhall.an0)=0.94805
+ v(xdut.xout_y.xhall.an1)=0.94985 v(xdut.xout_y.xhall.an2)=0.95346 v(xdut.xout_y.xhall.an3)=0.94935 v(xdut.xout_y.xhall.an4)=0.94679 v(xdut.xout_y.xhall.ap0)=0.94818 v(xdut.xout_y.xhall.ap1)=0.95011
+ v(xdut.xout_y.xhall.ap2)=0.95396 v(xdut.xout_y.xhall.ap3)=0.95035 v(xdut.xout_y.xhall.ap4)=0.94879 v(xdut.xout_y.xhall.dump)=0.94625 v(xdut.xout_y.xhall.fn1)=0.94211 v(xdut.xout_y.xhall.fn2)=0.95104
+ v(xdut.xout_y.xhall.fn3)=0.95996 v(xdut.xout_y.xhall.fp1)=0.94511 v(xdut.xout_y.xhall.fp2)=0.95304 v(xdut.xout_y.xhall.fp3)=0.96096 v(xdut.xout_y.xhall.gb0)=1.7986 v(xdut.xout_y.xhall.gb1)=1.7986
+ v(xdut.xout_y.xhall.gb2)=0.0014057 v(xdut.xout_y.xhall.gb3)=1.7986 v(xdut.xout_y.xhall.gb4)=0.0014057 v(xdut.xout_y.xhall.gb5)=1.7986 v(xdut.xout_y.xhall.ln0)=0.94626 v(xdut.xout_y.xhall.ln1)=0.94626
+ v(xdut.xout_y.xhall.ln2)=0.96884 v(xdut.xout_y.xhall.ln3)=0.94626 v(xdut.xout_y.xhall.ln4)=0.96882 v(xdut.xout_y.xhall.ln5)=0.94621 v(xdut.xout_y.xhall.lp0)=0.94626 v(xdut.xout_y.xhall.lp1)=0.94626
+ v(xdut.xout_y.xhall.lp2)=0.96885 v(xdut.xout_y.xhall.lp3)=0.94626 v(xdut.xout_y.xhall.lp4)=0.96883 v(xdut.xout_y.xhall.lp5)=0.94622 v(xdut.xout_y.xhall.ltn)=0.94626 v(xdut.xout_y.xhall.ltp)=0.94626
+ v(xdut.xout_y.xhall.mn0)=0.94715 v(xdut.xout_y.xhall.mn1)=0.94806 v(xdut.xout_y.xhall.mn2)=0.96115 v(xdut.xout_y.xhall.mn3)=0.9478 v(xdut.xout_y.xhall.mn4)=0.95781 v(xdut.xout_y.xhall.mn5)=0.9397
+ v(xdut.xout_y.xhall.mp0)=0.94722 v(xdut.xout_y.xhall.mp1)=0.94818 v(xdut.xout_y.xhall.mp2)=0.9614 v(xdut.xout_y.xhall.mp3)=0.94831 v(xdut.xout_y.xhall.mp4)=0.95881 v(xdut.xout_y.xhall.mp5)=0.9417
+ v(xdut.xout_y.xhall.mtn)=0.94715 v(xdut.xout_y.xhall.mtp)=0.94722 v(xdut.xout_y.xhall.xrfn1.rb)=0.93324 v(xdut.xout_y.xhall.xrfn2.rb)=0.94216 v(xdut.xout_y.xhall.xrfn3.rb)=0.95108 v(xdut.xout_y.xhall.xrfn4.rb)=0.96001
+ v(xdut.xout_y.xhall.xrfp1.rb)=0.93722 v(xdut.xout_y.xhall.xrfp2.rb)=0.94515 v(xdut.xout_y.xhall.xrfp3.rb)=0.95308 v(xdut.xout_y.xhall.xrfp4.rb)=0.96101 v(xdut.xout_y.xhall.xrln0a.rb)=0.94805 v(xdut.xout_y.xhall.xrln0b.rb)=0.94715
+ v(xdut.xout_y.xhall.xrln1a.rb)=0.94984 v(xdut.xout_y.xhall.xrln1b.rb)=0.94805 v(xdut.xout_y.xhall.xrln2a.rb)=0.9535 v(xdut.xout_y.xhall.xrln2b.rb)=0.96119 v(xdut.xout_y.xhall.xrln3a.rb)=0.94934 v(xdut.xout_y.xhall.xrln3b.rb)=0.9478
+ v(xdut.xout_y.xhall.xrln4a.rb)=0.94685 v(xdut.xout_y.xhall.xrln4b.rb)=0.95786 v(xdut.xout_y.xhall.xrln5a.rb)=0.93323 v(xdut.xout_y.xhall.xrln5b.rb)=0.93973 v(xdut.xout_y.xhall.xrlp0a.rb)=0.94817 v(xdut.xout_y.xhall.xrlp0b.rb)=0.94721
+ v(xdut.xout_y.xhall.xrlp1a.rb)=0.9501 v(xdut.xout_y.xhall.xrlp1b.rb)=0.94817 v(xdut.xout_y.xhall.xrlp2a.rb)=0.954 v(xdut.xout_y.xhall.xrlp2b.rb)=0.96144 v(xdut.xout_y.xhall.xrlp3a.rb)=0.95034 v(xdut.xout_y.xhall.xrlp3b.rb)=0.9483
+ v(xdut.xout_y.xhall.xrlp4a.rb)=0.94884 v(xdut.xout_y.xhall.xrlp4b.rb)=0.95887 v(xdut.xout_y.xhall.xrlp5a.rb)=0.93721 v(xdut.xout_y.xhall.xrlp5b.rb)=0.94173 v(xdut.xout_y.xhall.xrsn1.rb)=0.94984 v(xdut.xout_y.xhall.xrsn2.rb)=0.95344
+ v(xdut.xout_y.xhall.xrsn3.rb)=0.94937 v(xdut.xout_y.xhall.xrsn4.rb)=0.94681 v(xdut.xout_y.xhall.xrsn5.rb)=0.93326 v(xdut.xout_y.xhall.xrsp1.rb)=0.9501 v(xdut.xout_y.xhall.xrsp2.rb)=0.95394 v(xdut.xout_y.xhall.xrsp3.rb)=0.95037
+ v(xdut.xout_y.xhall.xrsp4.rb)=0.9488 v(xdut.xout_y.xhall.xrsp5.rb)=0.93724 v(xdut.xout_y.xhall.xrtna.rb)=0.94805 v(xdut.xout_y.xhall.xrtnb.rb)=0.94715 v(xdut.xout_y.xhall.xrtpa.rb)=0.94817 v(xdut.xout_y.xhall.xrtpb.rb)=0.94721
+ v(xdut.xout_y.xoffset.bus)=0.96889 v(xdut.xout_y.xoffset.g0)=1.7986 v(xdut.xout_y.xoffset.g1)=1.7986 v(xdut.xout_y.xoffset.g2)=1.7986 v(xdut.xout_y.xoffset.g3)=1.7986 v(xdut.xout_y.xoffset.g4)=1.7986
+ v(xdut.xout_y.xoffset.g5)=1.7986 v(xdut.xout_y.xoffset.g6)=1.7986 v(xdut.xout_y.xoffset.lbus)=0.96889 v(xdut.xout_y.xoffset.nd)=0.68194 v(xdut.xout_y.xoffset.ob0)=1.7986 v(xdut.xout_y.xoffset.ob1)=1.7986
+ v(xdut.xout_y.xoffset.ob2)=1.7986 v(xdut.xout_y.xoffset.ob3)=1.7986 v(xdut.xout_y.xoffset.ob4)=1.7986 v(xdut.xout_y.xoffset.ob5)=1.7986 v(xdut.xout_y.xoffset.ob6)=1.7986 v(xdut.xout_y.xoffset.ob7)=1.7986
+ v(xdut.xout_y.xoffset.vg)=0.89827 v(xdut.xout_y.xoffset.vgs)=1.7886 v(xdut.xout_y.xoffset.xrpd.rb)=1.7984 v(xdut.xout_y.xrfn1.rb)=1.014 v(xdut.xout_y.xrfn2.rb)=1.0027 v(xdut.xout_y.xrfn3.rb)=0.99139
+ v(xdut.xout_y.xrfn4.rb)=0.9801 v(xdut.xout_y.xrfp1.rb)=1.006 v(xdut.xout_y.xrfp2.rb)=0.99672 v(xdut.xout_y.xrfp3.rb)=0.98743 v(xdut.xout_y.xrfp4.rb)=0.97813

* Operating point of the two-axis fixture at tt, as nodesets
* Written by benches/nodesets.py from the dual_idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* From these ngspice reaches the operating point in a few Newton iterations, where a
* few levels alone left it to gmin stepping at most corners and mismatch samples.
.nodeset v(xdut.cm_cin_x)=0.9579 v(xdut.cm_cin_y)=0.9579 v(xdut.cm_hall_x)=0.96093 v(xdut.cm_hall_y)=0.96093 v(xdut.cm_loss_x)=0.95856 v(xdut.cm_loss_y)=0.95856
+ v(xdut.cm_out_x)=1.0282 v(xdut.cm_out_y)=1.0282 v(xdut.gn_x)=1.0007 v(xdut.gn_y)=1.0007 v(xdut.gp_x)=1.0007 v(xdut.gp_y)=1.0007
+ v(xdut.ib_cin_x)=0.96059 v(xdut.ib_cin_y)=0.96059 v(xdut.ib_dac_x)=1.0156 v(xdut.ib_dac_y)=1.0156 v(xdut.ib_hall_x)=0.96059 v(xdut.ib_hall_y)=0.96059
+ v(xdut.ib_loss_x)=0.96059 v(xdut.ib_loss_y)=0.96059 v(xdut.ib_out_x)=1.0156 v(xdut.ib_out_y)=1.0156 v(xdut.vcm_x)=1.0007 v(xdut.vcm_y)=1.0007
+ v(xdut.vcn_x)=0.98801 v(xdut.vcn_y)=0.98801 v(xdut.vcp_x)=0.98801 v(xdut.vcp_y)=0.98801 v(xdut.vhn_x)=0.93339 v(xdut.vhn_y)=0.93339
+ v(xdut.vhp_x)=0.93738 v(xdut.vhp_y)=0.93738 v(xdut.xbias.anyon)=1.7986 v(xdut.xbias.enb)=0.0014057 v(xdut.xbias.enb_y)=0.0014057 v(xdut.xbias.irefi)=0.82303
+ v(xdut.xbias.n1)=0.44936 v(xdut.xbias.n1y)=0.44936 v(xdut.xbias.n2)=0.44936 v(xdut.xbias.n2y)=0.44936 v(xdut.xbias.n3)=0.44936 v(xdut.xbias.n3y)=0.44936
+ v(xdut.xbias.n4)=0.44967 v(xdut.xbias.n4y)=0.44967 v(xdut.xbias.n5)=0.44967 v(xdut.xbias.n6)=0.44967 v(xdut.xbias.n6y)=0.44967 v(xdut.xbias.na)=0.46119
+ v(xdut.xbias.noro)=1.6508 v(xdut.xbias.nr)=0.077322 v(xdut.xbias.nref)=0.44809 v(xdut.xbias.ns1)=0.091544 v(xdut.xbias.ns1y)=0.091544 v(xdut.xbias.ns2)=0.091544
+ v(xdut.xbias.ns2y)=0.091544 v(xdut.xbias.ns3)=0.091544 v(xdut.xbias.ns3y)=0.091544 v(xdut.xbias.nsd)=0.79482 v(xdut.xbias.nsds)=0.092239 v(xdut.xbias.nsds1)=0.092239
+ v(xdut.xbias.nsds2)=0.092239 v(xdut.xbias.nvd)=0.60681 v(xdut.xbias.nvdy)=0.60681 v(xdut.xbias.offall)=0.0014051 v(xdut.xbias.pg)=0.93666 v(xdut.xbias.vcasn)=1.2614
+ v(xdut.xbias.vcasn_x)=1.2614 v(xdut.xbias.vcasn_y)=1.2614 v(xdut.xbias.vks)=0.01506 v(xdut.xbias.vpb)=1.0156 v(xdut.xbias.vpb_x)=1.0156 v(xdut.xbias.vpb_y)=1.0156
+ v(xdut.xbias.vsu)=0.0054054 v(xdut.xbias.xrb.rb)=0.075077 v(xdut.xbias.xrdsh.rb)=0.091488 v(xdut.xbias.xrdsh1.rb)=0.091489 v(xdut.xbias.xrdsh2.rb)=0.091489 v(xdut.xbias.xrs1.rb)=0.0908
+ v(xdut.xbias.xrs1y.rb)=0.0908 v(xdut.xbias.xrs2.rb)=0.0908 v(xdut.xbias.xrs2y.rb)=0.0908 v(xdut.xbias.xrs3.rb)=0.0908 v(xdut.xbias.xrs3y.rb)=0.0908 v(xdut.xbias.xrv.rb)=0.99769
+ v(xdut.xbias.xrvy.rb)=0.99769 v(xdut.xclamp_x.an)=1.0007 v(xdut.xclamp_x.ap)=1.0007 v(xdut.xclamp_x.dfn)=1.0007 v(xdut.xclamp_x.dfp)=1.0007 v(xdut.xclamp_x.xdfn0.a1)=1.0007
+ v(xdut.xclamp_x.xdfn1.a1)=1.0007 v(xdut.xclamp_x.xdfp0.a1)=1.0007 v(xdut.xclamp_x.xdfp1.a1)=1.0007 v(xdut.xclamp_x.xdnn.a1)=0.0014051 v(xdut.xclamp_x.xdnp.a1)=0.0014051 v(xdut.xclamp_x.xdpn.a1)=1.0007
+ v(xdut.xclamp_x.xdpp.a1)=1.0007 v(xdut.xclamp_x.xr1n.rb)=1.0007 v(xdut.xclamp_x.xr1p.rb)=1.0007 v(xdut.xclamp_x.xr2n.rb)=1.0007 v(xdut.xclamp_x.xr2p.rb)=1.0007 v(xdut.xclamp_y.an)=1.0007
+ v(xdut.xclamp_y.ap)=1.0007 v(xdut.xclamp_y.dfn)=1.0007 v(xdut.xclamp_y.dfp)=1.0007 v(xdut.xclamp_y.xdfn0.a1)=1.0007 v(xdut.xclamp_y.xdfn1.a1)=1.0007 v(xdut.xclamp_y.xdfp0.a1)=1.0007
+ v(xdut.xclamp_y.xdfp1.a1)=1.0007 v(xdut.xclamp_y.xdnn.a1)=0.0014051 v(xdut.xclamp_y.xdnp.a1)=0.0014051 v(xdut.xclamp_y.xdpn.a1)=1.0007 v(xdut.xclamp_y.xdpp.a1)=1.0007 v(xdut.xclamp_y.xr1n.rb)=1.0007
+ v(xdut.xclamp_y.xr1p.rb)=1.0007 v(xdut.xclamp_y.xr2n.rb)=1.0007 v(xdut.xclamp_y.xr2p.rb)=1.0007 v(xdut.xcore_x.cbn)=0.0014051 v(xdut.xcore_x.cbp)=0.0014051 v(xdut.xcore_x.net_102_02_173_625)=1.7383
+ v(xdut.xcore_x.net_104_28_173_625)=1.678 v(xdut.xcore_x.net_110_2_173_625)=1.7383 v(xdut.xcore_x.net_112_46_173_625)=1.678 v(xdut.xcore_x.net_118_38_150_37)=0.47018 v(xdut.xcore_x.net_11_160_94)=0.49334 v(xdut.xcore_x.net_123_150_37)=0.47018
+ v(xdut.xcore_x.net_127_62_173_475)=0.061308 v(xdut.xcore_x.net_12_61_160_94)=0.49327 v(xdut.xcore_x.net_133_54_173_475)=0.061044 v(xdut.xcore_x.net_139_46_173_475)=0.061046 v(xdut.xcore_x.net_145_38_173_475)=0.061044 v(xdut.xcore_x.net_151_3_173_475)=0.061046
+ v(xdut.xcore_x.net_160_88_173_625)=1.7386 v(xdut.xcore_x.net_163_14_173_625)=1.6785 v(xdut.xcore_x.net_169_06_155_125)=1.7081 v(xdut.xcore_x.net_174_98_162_76)=1.0007 v(xdut.xcore_x.net_176_59_162_76)=1.0007 v(xdut.xcore_x.net_178_2_162_76)=1.0007
+ v(xdut.xcore_x.net_182_82_162_76)=1.0007 v(xdut.xcore_x.net_184_43_162_76)=1.0007 v(xdut.xcore_x.net_186_04_162_76)=1.0007 v(xdut.xcore_x.net_1_34_160_94)=0.49326 v(xdut.xcore_x.net_23_46_140_46)=0.47016 v(xdut.xcore_x.net_28_08_140_46)=0.47016
+ v(xdut.xcore_x.net_2_95_160_94)=0.49171 v(xdut.xcore_x.net_43_68_173_475)=0.061074 v(xdut.xcore_x.net_49_6_173_475)=0.061076 v(xdut.xcore_x.net_4_56_160_94)=0.49225 v(xdut.xcore_x.net_55_52_173_475)=0.061074 v(xdut.xcore_x.net_61_44_173_475)=0.061076
+ v(xdut.xcore_x.net_67_36_173_475)=0.061068 v(xdut.xcore_x.net_6_17_160_94)=0.49326 v(xdut.xcore_x.net_73_28_173_475)=0.061068 v(xdut.xcore_x.net_7_78_160_94)=0.49327 v(xdut.xcore_x.net_90_18_155_125)=1.7086 v(xdut.xcore_x.net_96_1_155_125)=1.708
+ v(xdut.xcore_x.net_9_39_160_94)=0.4928 v(xdut.xcore_x.net_n0_27_160_94)=0.49326 v(xdut.xcore_x.net_n105_28_98_82)=1.7402 v(xdut.xcore_x.net_n107_54_98_82)=1.6817 v(xdut.xcore_x.net_n113_46_98_82)=1.7402 v(xdut.xcore_x.net_n115_72_98_82)=1.6817
+ v(xdut.xcore_x.net_n13_93_142_245)=0.48416 v(xdut.xcore_x.net_n16_19_142_245)=0.48385 v(xdut.xcore_x.net_n1_88_160_94)=0.49117 v(xdut.xcore_x.net_n25_42_98_82)=0.4724 v(xdut.xcore_x.net_n30_04_98_82)=0.47066 v(xdut.xcore_x.net_n46_94_98_82)=0.061077
+ v(xdut.xcore_x.net_n52_86_98_82)=0.061076 v(xdut.xcore_x.net_n58_78_98_82)=0.061074 v(xdut.xcore_x.net_n64_7_98_82)=0.061076 v(xdut.xcore_x.net_n70_62_98_82)=0.061095 v(xdut.xcore_x.net_n76_54_98_82)=0.061098 v(xdut.xcore_x.net_n93_44_98_82)=1.7086
+ v(xdut.xcore_x.net_n99_36_98_82)=1.7088 v(xdut.xcore_x.x1.rb)=0.00215 v(xdut.xcore_x.x113.x0.rb)=1.0007 v(xdut.xcore_x.x120.rb)=1.6185 v(xdut.xcore_x.x125.rb)=0.06182 v(xdut.xcore_x.x129.x0.rb)=0.49279
+ v(xdut.xcore_x.x13.rb)=0.062056 v(xdut.xcore_x.x132.rb)=1.7391 v(xdut.xcore_x.x133.rb)=1.6235 v(xdut.xcore_x.x136.rb)=0.48313 v(xdut.xcore_x.x14.rb)=1.6188 v(xdut.xcore_x.x142.x0.rb)=0.47131
+ v(xdut.xcore_x.x155.x0.rb)=0.47187 v(xdut.xcore_x.x158.rb)=0.48416 v(xdut.xcore_x.x165.x0.rb)=0.0014051 v(xdut.xcore_x.x167.x0.rb)=0.49326 v(xdut.xcore_x.x168.x0.rb)=0.0014051 v(xdut.xcore_x.x17.x0.rb)=0.47138
+ v(xdut.xcore_x.x170.rb)=0.061813 v(xdut.xcore_x.x180.rb)=1.7101 v(xdut.xcore_x.x191.x0.rb)=0.47014 v(xdut.xcore_x.x196.rb)=0.0021503 v(xdut.xcore_x.x197.rb)=0.061822 v(xdut.xcore_x.x199.rb)=0.061813
+ v(xdut.xcore_x.x20.rb)=0.061823 v(xdut.xcore_x.x205.rb)=1.622 v(xdut.xcore_x.x208.x0.rb)=1.0007 v(xdut.xcore_x.x21.x0.rb)=0.47122 v(xdut.xcore_x.x210.rb)=0.0073651 v(xdut.xcore_x.x216.rb)=1.6193
+ v(xdut.xcore_x.x218.rb)=0.0021503 v(xdut.xcore_x.x221.rb)=0.0021502 v(xdut.xcore_x.x226.x0.rb)=1.0007 v(xdut.xcore_x.x231.rb)=0.0021503 v(xdut.xcore_x.x233.rb)=0.0021502 v(xdut.xcore_x.x236.rb)=0.061821
+ v(xdut.xcore_x.x238.rb)=1.6205 v(xdut.xcore_x.x240.x0.rb)=0.49327 v(xdut.xcore_x.x241.x0.rb)=0.49225 v(xdut.xcore_x.x247.x0.rb)=0.49171 v(xdut.xcore_x.x248.rb)=1.6788 v(xdut.xcore_x.x25.rb)=0.0073651
+ v(xdut.xcore_x.x250.rb)=0.0073651 v(xdut.xcore_x.x253.x0.rb)=0.47122 v(xdut.xcore_x.x256.rb)=1.6192 v(xdut.xcore_x.x262.rb)=0.0021499 v(xdut.xcore_x.x263.rb)=1.6825 v(xdut.xcore_x.x267.rb)=0.061789
+ v(xdut.xcore_x.x268.rb)=0.0021503 v(xdut.xcore_x.x270.rb)=1.6185 v(xdut.xcore_x.x271.x0.rb)=1.0007 v(xdut.xcore_x.x272.rb)=0.061821 v(xdut.xcore_x.x280.rb)=0.061791 v(xdut.xcore_x.x282.x0.rb)=0.49327
+ v(xdut.xcore_x.x287.rb)=1.624 v(xdut.xcore_x.x296.x0.rb)=0.47016 v(xdut.xcore_x.x3.rb)=0.0014051 v(xdut.xcore_x.x302.rb)=0.00215 v(xdut.xcore_x.x303.rb)=0.0014051 v(xdut.xcore_x.x308.rb)=1.6293
+ v(xdut.xcore_x.x312.x0.rb)=0.47014 v(xdut.xcore_x.x313.rb)=1.62 v(xdut.xcore_x.x316.x0.rb)=0.49387 v(xdut.xcore_x.x318.rb)=0.0014051 v(xdut.xcore_x.x32.rb)=0.0021503 v(xdut.xcore_x.x322.x0.rb)=0.49117
+ v(xdut.xcore_x.x329.rb)=1.7391 v(xdut.xcore_x.x33.rb)=1.6241 v(xdut.xcore_x.x337.rb)=0.0029014 v(xdut.xcore_x.x341.rb)=0.007365 v(xdut.xcore_x.x342.rb)=0.0021499 v(xdut.xcore_x.x346.x0.rb)=1.0007
+ v(xdut.xcore_x.x347.rb)=0.0021503 v(xdut.xcore_x.x352.rb)=0.061819 v(xdut.xcore_x.x354.rb)=0.061819 v(xdut.xcore_x.x359.x0.rb)=0.47241 v(xdut.xcore_x.x36.rb)=1.6788 v(xdut.xcore_x.x372.x0.rb)=0.47131
+ v(xdut.xcore_x.x374.x0.rb)=0.0014051 v(xdut.xcore_x.x376.rb)=0.06184 v(xdut.xcore_x.x381.rb)=0.061791 v(xdut.xcore_x.x386.rb)=1.7096 v(xdut.xcore_x.x387.rb)=1.7393 v(xdut.xcore_x.x389.x0.rb)=1.0007
+ v(xdut.xcore_x.x390.rb)=0.0021532 v(xdut.xcore_x.x397.rb)=1.7101 v(xdut.xcore_x.x4.rb)=1.6793 v(xdut.xcore_x.x405.x0.rb)=0.49333 v(xdut.xcore_x.x407.x0.rb)=1.0007 v(xdut.xcore_x.x408.rb)=0.0021506
+ v(xdut.xcore_x.x409.x0.rb)=0.0014051 v(xdut.xcore_x.x412.rb)=1.6293 v(xdut.xcore_x.x420.rb)=1.6825 v(xdut.xcore_x.x422.rb)=0.061843 v(xdut.xcore_x.x426.rb)=1.622 v(xdut.xcore_x.x430.rb)=1.622
+ v(xdut.xcore_x.x432.rb)=1.7103 v(xdut.xcore_x.x441.rb)=0.0021506 v(xdut.xcore_x.x443.x0.rb)=0.49326 v(xdut.xcore_x.x447.rb)=0.0021503 v(xdut.xcore_x.x451.rb)=0.061821 v(xdut.xcore_x.x453.rb)=1.7409
+ v(xdut.xcore_x.x454.rb)=0.0029014 v(xdut.xcore_x.x51.rb)=0.061789 v(xdut.xcore_x.x61.rb)=0.48416 v(xdut.xcore_x.x62.x0.rb)=1.0007 v(xdut.xcore_x.x65.x0.rb)=0.49326 v(xdut.xcore_x.x70.rb)=0.0021503
+ v(xdut.xcore_x.x72.x0.rb)=0.49327 v(xdut.xcore_x.x73.x0.rb)=0.47064 v(xdut.xcore_x.x76.x0.rb)=0.47017 v(xdut.xcore_x.x79.x0.rb)=0.0014051 v(xdut.xcore_x.x85.rb)=1.6235 v(xdut.xcore_x.x86.rb)=0.48387
+ v(xdut.xcore_x.x92.rb)=1.62 v(xdut.xcore_x.x98.rb)=1.7095 v(xdut.xcore_x.x99.rb)=1.7409 v(xdut.xcore_x.xbank_hall_bn0)=0.0014051 v(xdut.xcore_x.xbank_hall_bn1)=0.0014051 v(xdut.xcore_x.xbank_hall_bn2)=0.0014051
+ v(xdut.xcore_x.xbank_hall_bn3)=0.0014051 v(xdut.xcore_x.xbank_hall_bp0)=0.0014051 v(xdut.xcore_x.xbank_hall_bp1)=0.0014051 v(xdut.xcore_x.xbank_hall_bp2)=0.0014051 v(xdut.xcore_x.xbank_hall_bp3)=0.0014051 v(xdut.xcore_x.xcin_mcm_src)=1.6173
+ v(xdut.xcore_x.xcin_mln_src)=1.6175 v(xdut.xcore_x.xcin_mlp_src)=1.6175 v(xdut.xcore_x.xcin_mnb_src)=0.12129 v(xdut.xcore_x.xcin_mpib_src)=1.619 v(xdut.xcore_x.xcin_mpnb_src)=1.6185 v(xdut.xcore_x.xcin_mtn_src)=0.1208
+ v(xdut.xcore_x.xcin_mtp_src)=0.1208 v(xdut.xcore_x.xcin_mtra_src)=0.12075 v(xdut.xcore_x.xcin_mtrb_src)=0.12075 v(xdut.xcore_x.xcin_mtsa_src)=0.12074 v(xdut.xcore_x.xcin_mtsb_src)=0.12074 v(xdut.xcore_x.xcin_nbias)=0.79682
+ v(xdut.xcore_x.xcin_ra)=0.47124 v(xdut.xcore_x.xcin_rb)=0.47124 v(xdut.xcore_x.xcin_sa)=0.46908 v(xdut.xcore_x.xcin_sb)=0.46908 v(xdut.xcore_x.xcin_sn)=0.48416 v(xdut.xcore_x.xcin_sp)=0.48416
+ v(xdut.xcore_x.xhall_fn)=0.49388 v(xdut.xcore_x.xhall_fp)=0.49063 v(xdut.xcore_x.xhall_mcm_src)=1.6191 v(xdut.xcore_x.xhall_mlfn_src)=1.6233 v(xdut.xcore_x.xhall_mlfp_src)=1.6233 v(xdut.xcore_x.xhall_mln_src)=1.6235
+ v(xdut.xcore_x.xhall_mlp_src)=1.6235 v(xdut.xcore_x.xhall_mnb_src)=0.12129 v(xdut.xcore_x.xhall_mpib_src)=1.619 v(xdut.xcore_x.xhall_mpnb_src)=1.6185 v(xdut.xcore_x.xhall_mtfn_src)=0.12079 v(xdut.xcore_x.xhall_mtfp_src)=0.12078
+ v(xdut.xcore_x.xhall_mtn_src)=0.1208 v(xdut.xcore_x.xhall_mtp_src)=0.1208 v(xdut.xcore_x.xhall_mtra_src)=0.12075 v(xdut.xcore_x.xhall_mtrb_src)=0.12075 v(xdut.xcore_x.xhall_mtsa_src)=0.12075 v(xdut.xcore_x.xhall_mtsb_src)=0.12074
+ v(xdut.xcore_x.xhall_nbias)=0.79682 v(xdut.xcore_x.xhall_ra)=0.47186 v(xdut.xcore_x.xhall_rb)=0.4714 v(xdut.xcore_x.xhall_sa)=0.47294 v(xdut.xcore_x.xhall_sb)=0.46992 v(xdut.xcore_x.xhall_sn)=0.48311
+ v(xdut.xcore_x.xhall_sp)=0.4846 v(xdut.xcore_x.xloss_mcm_src)=1.6177 v(xdut.xcore_x.xloss_mln_src)=1.6177 v(xdut.xcore_x.xloss_mlp_src)=1.6177 v(xdut.xcore_x.xloss_mnb_src)=0.12121 v(xdut.xcore_x.xloss_mpib_src)=1.619
+ v(xdut.xcore_x.xloss_mpnb_src)=1.6185 v(xdut.xcore_x.xloss_mtra_src)=0.12069 v(xdut.xcore_x.xloss_mtrb_src)=0.12069 v(xdut.xcore_x.xloss_mtsa_src)=0.12068 v(xdut.xcore_x.xloss_mtsb_src)=0.12068 v(xdut.xcore_x.xloss_mtsn_src)=0.12073
+ v(xdut.xcore_x.xloss_mtsp_src)=0.12073 v(xdut.xcore_x.xloss_nbias)=0.79672 v(xdut.xcore_x.xloss_ra)=0.47133 v(xdut.xcore_x.xloss_rb)=0.47133 v(xdut.xcore_x.xloss_sa)=0.46904 v(xdut.xcore_x.xloss_sb)=0.46904
+ v(xdut.xcore_x.xloss_sn)=0.49327 v(xdut.xcore_x.xloss_sp)=0.49326 v(xdut.xcore_y.cbn)=0.0014051 v(xdut.xcore_y.cbp)=0.0014051 v(xdut.xcore_y.net_102_02_173_625)=1.7383 v(xdut.xcore_y.net_104_28_173_625)=1.678
+ v(xdut.xcore_y.net_110_2_173_625)=1.7383 v(xdut.xcore_y.net_112_46_173_625)=1.678 v(xdut.xcore_y.net_118_38_150_37)=0.47018 v(xdut.xcore_y.net_11_160_94)=0.49334 v(xdut.xcore_y.net_123_150_37)=0.47018 v(xdut.xcore_y.net_127_62_173_475)=0.061308
+ v(xdut.xcore_y.net_12_61_160_94)=0.49327 v(xdut.xcore_y.net_133_54_173_475)=0.061044 v(xdut.xcore_y.net_139_46_173_475)=0.061046 v(xdut.xcore_y.net_145_38_173_475)=0.061044 v(xdut.xcore_y.net_151_3_173_475)=0.061046 v(xdut.xcore_y.net_160_88_173_625)=1.7386
+ v(xdut.xcore_y.net_163_14_173_625)=1.6785 v(xdut.xcore_y.net_169_06_155_125)=1.7081 v(xdut.xcore_y.net_174_98_162_76)=1.0007 v(xdut.xcore_y.net_176_59_162_76)=1.0007 v(xdut.xcore_y.net_178_2_162_76)=1.0007 v(xdut.xcore_y.net_182_82_162_76)=1.0007
+ v(xdut.xcore_y.net_184_43_162_76)=1.0007 v(xdut.xcore_y.net_186_04_162_76)=1.0007 v(xdut.xcore_y.net_1_34_160_94)=0.49326 v(xdut.xcore_y.net_23_46_140_46)=0.47016 v(xdut.xcore_y.net_28_08_140_46)=0.47016 v(xdut.xcore_y.net_2_95_160_94)=0.49171
+ v(xdut.xcore_y.net_43_68_173_475)=0.061074 v(xdut.xcore_y.net_49_6_173_475)=0.061076 v(xdut.xcore_y.net_4_56_160_94)=0.49225 v(xdut.xcore_y.net_55_52_173_475)=0.061074 v(xdut.xcore_y.net_61_44_173_475)=0.061076 v(xdut.xcore_y.net_67_36_173_475)=0.061068
+ v(xdut.xcore_y.net_6_17_160_94)=0.49326 v(xdut.xcore_y.net_73_28_173_475)=0.061068 v(xdut.xcore_y.net_7_78_160_94)=0.49327 v(xdut.xcore_y.net_90_18_155_125)=1.7086 v(xdut.xcore_y.net_96_1_155_125)=1.708 v(xdut.xcore_y.net_9_39_160_94)=0.4928
+ v(xdut.xcore_y.net_n0_27_160_94)=0.49326 v(xdut.xcore_y.net_n105_28_98_82)=1.7402 v(xdut.xcore_y.net_n107_54_98_82)=1.6817 v(xdut.xcore_y.net_n113_46_98_82)=1.7402 v(xdut.xcore_y.net_n115_72_98_82)=1.6817 v(xdut.xcore_y.net_n13_93_142_245)=0.48416
+ v(xdut.xcore_y.net_n16_19_142_245)=0.48385 v(xdut.xcore_y.net_n1_88_160_94)=0.49117 v(xdut.xcore_y.net_n25_42_98_82)=0.4724 v(xdut.xcore_y.net_n30_04_98_82)=0.47066 v(xdut.xcore_y.net_n46_94_98_82)=0.061077 v(xdut.xcore_y.net_n52_86_98_82)=0.061076
+ v(xdut.xcore_y.net_n58_78_98_82)=0.061074 v(xdut.xcore_y.net_n64_7_98_82)=0.061076 v(xdut.xcore_y.net_n70_62_98_82)=0.061095 v(xdut.xcore_y.net_n76_54_98_82)=0.061098 v(xdut.xcore_y.net_n93_44_98_82)=1.7086 v(xdut.xcore_y.net_n99_36_98_82)=1.7088
+ v(xdut.xcore_y.x1.rb)=0.00215 v(xdut.xcore_y.x113.x0.rb)=1.0007 v(xdut.xcore_y.x120.rb)=1.6185 v(xdut.xcore_y.x125.rb)=0.06182 v(xdut.xcore_y.x129.x0.rb)=0.49279 v(xdut.xcore_y.x13.rb)=0.062056
+ v(xdut.xcore_y.x132.rb)=1.7391 v(xdut.xcore_y.x133.rb)=1.6235 v(xdut.xcore_y.x136.rb)=0.48313 v(xdut.xcore_y.x14.rb)=1.6188 v(xdut.xcore_y.x142.x0.rb)=0.47131 v(xdut.xcore_y.x155.x0.rb)=0.47187
+ v(xdut.xcore_y.x158.rb)=0.48416 v(xdut.xcore_y.x165.x0.rb)=0.0014051 v(xdut.xcore_y.x167.x0.rb)=0.49326 v(xdut.xcore_y.x168.x0.rb)=0.0014051 v(xdut.xcore_y.x17.x0.rb)=0.47138 v(xdut.xcore_y.x170.rb)=0.061813
+ v(xdut.xcore_y.x180.rb)=1.7101 v(xdut.xcore_y.x191.x0.rb)=0.47014 v(xdut.xcore_y.x196.rb)=0.0021503 v(xdut.xcore_y.x197.rb)=0.061822 v(xdut.xcore_y.x199.rb)=0.061813 v(xdut.xcore_y.x20.rb)=0.061823
+ v(xdut.xcore_y.x205.rb)=1.622 v(xdut.xcore_y.x208.x0.rb)=1.0007 v(xdut.xcore_y.x21.x0.rb)=0.47122 v(xdut.xcore_y.x210.rb)=0.0073651 v(xdut.xcore_y.x216.rb)=1.6193 v(xdut.xcore_y.x218.rb)=0.0021503
+ v(xdut.xcore_y.x221.rb)=0.0021502 v(xdut.xcore_y.x226.x0.rb)=1.0007 v(xdut.xcore_y.x231.rb)=0.0021503 v(xdut.xcore_y.x233.rb)=0.0021502 v(xdut.xcore_y.x236.rb)=0.061821 v(xdut.xcore_y.x238.rb)=1.6205
+ v(xdut.xcore_y.x240.x0.rb)=0.49327 v(xdut.xcore_y.x241.x0.rb)=0.49225 v(xdut.xcore_y.x247.x0.rb)=0.49171 v(xdut.xcore_y.x248.rb)=1.6788 v(xdut.xcore_y.x25.rb)=0.0073651 v(xdut.xcore_y.x250.rb)=0.0073651
+ v(xdut.xcore_y.x253.x0.rb)=0.47122 v(xdut.xcore_y.x256.rb)=1.6192 v(xdut.xcore_y.x262.rb)=0.0021499 v(xdut.xcore_y.x263.rb)=1.6825 v(xdut.xcore_y.x267.rb)=0.061789 v(xdut.xcore_y.x268.rb)=0.0021503
+ v(xdut.xcore_y.x270.rb)=1.6185 v(xdut.xcore_y.x271.x0.rb)=1.0007 v(xdut.xcore_y.x272.rb)=0.061821 v(xdut.xcore_y.x280.rb)=0.061791 v(xdut.xcore_y.x282.x0.rb)=0.49327 v(xdut.xcore_y.x287.rb)=1.624
+ v(xdut.xcore_y.x296.x0.rb)=0.47016 v(xdut.xcore_y.x3.rb)=0.0014051 v(xdut.xcore_y.x302.rb)=0.00215 v(xdut.xcore_y.x303.rb)=0.0014051 v(xdut.xcore_y.x308.rb)=1.6293 v(xdut.xcore_y.x312.x0.rb)=0.47014
+ v(xdut.xcore_y.x313.rb)=1.62 v(xdut.xcore_y.x316.x0.rb)=0.49387 v(xdut.xcore_y.x318.rb)=0.0014051 v(xdut.xcore_y.x32.rb)=0.0021503 v(xdut.xcore_y.x322.x0.rb)=0.49117 v(xdut.xcore_y.x329.rb)=1.7391
+ v(xdut.xcore_y.x33.rb)=1.6241 v(xdut.xcore_y.x337.rb)=0.0029014 v(xdut.xcore_y.x341.rb)=0.007365 v(xdut.xcore_y.x342.rb)=0.0021499 v(xdut.xcore_y.x346.x0.rb)=1.0007 v(xdut.xcore_y.x347.rb)=0.0021503
+ v(xdut.xcore_y.x352.rb)=0.061819 v(xdut.xcore_y.x354.rb)=0.061819 v(xdut.xcore_y.x359.x0.rb)=0.47241 v(xdut.xcore_y.x36.rb)=1.6788 v(xdut.xcore_y.x372.x0.rb)=0.47131 v(xdut.xcore_y.x374.x0.rb)=0.0014051
+ v(xdut.xcore_y.x376.rb)=0.06184 v(xdut.xcore_y.x381.rb)=0.061791 v(xdut.xcore_y.x386.rb)=1.7096 v(xdut.xcore_y.x387.rb)=1.7393 v(xdut.xcore_y.x389.x0.rb)=1.0007 v(xdut.xcore_y.x390.rb)=0.0021532
+ v(xdut.xcore_y.x397.rb)=1.7101 v(xdut.xcore_y.x4.rb)=1.6793 v(xdut.xcore_y.x405.x0.rb)=0.49333 v(xdut.xcore_y.x407.x0.rb)=1.0007 v(xdut.xcore_y.x408.rb)=0.0021506 v(xdut.xcore_y.x409.x0.rb)=0.0014051
+ v(xdut.xcore_y.x412.rb)=1.6293 v(xdut.xcore_y.x420.rb)=1.6825 v(xdut.xcore_y.x422.rb)=0.061843 v(xdut.xcore_y.x426.rb)=1.622 v(xdut.xcore_y.x430.rb)=1.622 v(xdut.xcore_y.x432.rb)=1.7103
+ v(xdut.xcore_y.x441.rb)=0.0021506 v(xdut.xcore_y.x443.x0.rb)=0.49326 v(xdut.xcore_y.x447.rb)=0.0021503 v(xdut.xcore_y.x451.rb)=0.061821 v(xdut.xcore_y.x453.rb)=1.7409 v(xdut.xcore_y.x454.rb)=0.0029014
+ v(xdut.xcore_y.x51.rb)=0.061789 v(xdut.xcore_y.x61.rb)=0.48416 v(xdut.xcore_y.x62.x0.rb)=1.0007 v(xdut.xcore_y.x65.x0.rb)=0.49326 v(xdut.xcore_y.x70.rb)=0.0021503 v(xdut.xcore_y.x72.x0.rb)=0.49327
+ v(xdut.xcore_y.x73.x0.rb)=0.47064 v(xdut.xcore_y.x76.x0.rb)=0.47017 v(xdut.xcore_y.x79.x0.rb)=0.0014051 v(xdut.xcore_y.x85.rb)=1.6235 v(xdut.xcore_y.x86.rb)=0.48387 v(xdut.xcore_y.x92.rb)=1.62
+ v(xdut.xcore_y.x98.rb)=1.7095 v(xdut.xcore_y.x99.rb)=1.7409 v(xdut.xcore_y.xbank_hall_bn0)=0.0014051 v(xdut.xcore_y.xbank_hall_bn1)=0.0014051 v(xdut.xcore_y.xbank_hall_bn2)=0.0014051 v(xdut.xcore_y.xbank_hall_bn3)=0.0014051
+ v(xdut.xcore_y.xbank_hall_bp0)=0.0014051 v(xdut.xcore_y.xbank_hall_bp1)=0.0014051 v(xdut.xcore_y.xbank_hall_bp2)=0.0014051 v(xdut.xcore_y.xbank_hall_bp3)=0.0014051 v(xdut.xcore_y.xcin_mcm_src)=1.6173 v(xdut.xcore_y.xcin_mln_src)=1.6175
+ v(xdut.xcore_y.xcin_mlp_src)=1.6175 v(xdut.xcore_y.xcin_mnb_src)=0.12129 v(xdut.xcore_y.xcin_mpib_src)=1.619 v(xdut.xcore_y.xcin_mpnb_src)=1.6185 v(xdut.xcore_y.xcin_mtn_src)=0.1208 v(xdut.xcore_y.xcin_mtp_src)=0.1208
+ v(xdut.xcore_y.xcin_mtra_src)=0.12075 v(xdut.xcore_y.xcin_mtrb_src)=0.12075 v(xdut.xcore_y.xcin_mtsa_src)=0.12074 v(xdut.xcore_y.xcin_mtsb_src)=0.12074 v(xdut.xcore_y.xcin_nbias)=0.79682 v(xdut.xcore_y.xcin_ra)=0.47124
+ v(xdut.xcore_y.xcin_rb)=0.47124 v(xdut.xcore_y.xcin_sa)=0.46908 v(xdut.xcore_y.xcin_sb)=0.46908 v(xdut.xcore_y.xcin_sn)=0.48416 v(xdut.xcore_y.xcin_sp)=0.48416 v(xdut.xcore_y.xhall_fn)=0.49388
+ v(xdut.xcore_y.xhall_fp)=0.49063 v(xdut.xcore_y.xhall_mcm_src)=1.6191 v(xdut.xcore_y.xhall_mlfn_src)=1.6233 v(xdut.xcore_y.xhall_mlfp_src)=1.6233 v(xdut.xcore_y.xhall_mln_src)=1.6235 v(xdut.xcore_y.xhall_mlp_src)=1.6235
+ v(xdut.xcore_y.xhall_mnb_src)=0.12129 v(xdut.xcore_y.xhall_mpib_src)=1.619 v(xdut.xcore_y.xhall_mpnb_src)=1.6185 v(xdut.xcore_y.xhall_mtfn_src)=0.12079 v(xdut.xcore_y.xhall_mtfp_src)=0.12078 v(xdut.xcore_y.xhall_mtn_src)=0.1208
+ v(xdut.xcore_y.xhall_mtp_src)=0.1208 v(xdut.xcore_y.xhall_mtra_src)=0.12075 v(xdut.xcore_y.xhall_mtrb_src)=0.12075 v(xdut.xcore_y.xhall_mtsa_src)=0.12075 v(xdut.xcore_y.xhall_mtsb_src)=0.12074 v(xdut.xcore_y.xhall_nbias)=0.79682
+ v(xdut.xcore_y.xhall_ra)=0.47186 v(xdut.xcore_y.xhall_rb)=0.4714 v(xdut.xcore_y.xhall_sa)=0.47294 v(xdut.xcore_y.xhall_sb)=0.46992 v(xdut.xcore_y.xhall_sn)=0.48311 v(xdut.xcore_y.xhall_sp)=0.4846
+ v(xdut.xcore_y.xloss_mcm_src)=1.6177 v(xdut.xcore_y.xloss_mln_src)=1.6177 v(xdut.xcore_y.xloss_mlp_src)=1.6177 v(xdut.xcore_y.xloss_mnb_src)=0.12121 v(xdut.xcore_y.xloss_mpib_src)=1.619 v(xdut.xcore_y.xloss_mpnb_src)=1.6185
+ v(xdut.xcore_y.xloss_mtra_src)=0.12069 v(xdut.xcore_y.xloss_mtrb_src)=0.12069 v(xdut.xcore_y.xloss_mtsa_src)=0.12068 v(xdut.xcore_y.xloss_mtsb_src)=0.12068 v(xdut.xcore_y.xloss_mtsn_src)=0.12073 v(xdut.xcore_y.xloss_mtsp_src)=0.12073
+ v(xdut.xcore_y.xloss_nbias)=0.79672 v(xdut.xcore_y.xloss_ra)=0.47133 v(xdut.xcore_y.xloss_rb)=0.47133 v(xdut.xcore_y.xloss_sa)=0.46904 v(xdut.xcore_y.xloss_sb)=0.46904 v(xdut.xcore_y.xloss_sn)=0.49327
+ v(xdut.xcore_y.xloss_sp)=0.49326 v(xdut.xout_x.enb)=0.0014057 v(xdut.xout_x.fn1)=1.0028 v(xdut.xout_x.fn2)=0.99151 v(xdut.xout_x.fn3)=0.98024 v(xdut.xout_x.fp1)=0.99681
+ v(xdut.xout_x.fp2)=0.98753 v(xdut.xout_x.fp3)=0.97826 v(xdut.xout_x.sumn)=0.96898 v(xdut.xout_x.sump)=0.96899 v(xdut.xout_x.xcoil.an0)=0.98246 v(xdut.xout_x.xcoil.an1)=0.98184
+ v(xdut.xout_x.xcoil.an2)=0.98061 v(xdut.xout_x.xcoil.an3)=0.97814 v(xdut.xout_x.xcoil.an4)=0.98026 v(xdut.xout_x.xcoil.ap0)=0.98246 v(xdut.xout_x.xcoil.ap1)=0.98185 v(xdut.xout_x.xcoil.ap2)=0.98061
+ v(xdut.xout_x.xcoil.ap3)=0.97815 v(xdut.xout_x.xcoil.ap4)=0.98026 v(xdut.xout_x.xcoil.dump)=0.98308 v(xdut.xout_x.xcoil.fn1)=0.98325 v(xdut.xout_x.xcoil.fn2)=0.97849 v(xdut.xout_x.xcoil.fn3)=0.97373
+ v(xdut.xout_x.xcoil.fp1)=0.98326 v(xdut.xout_x.xcoil.fp2)=0.9785 v(xdut.xout_x.xcoil.fp3)=0.97374 v(xdut.xout_x.xcoil.gb0)=1.7986 v(xdut.xout_x.xcoil.gb1)=1.7986 v(xdut.xout_x.xcoil.gb2)=1.7986
+ v(xdut.xout_x.xcoil.gb3)=0.0014057 v(xdut.xout_x.xcoil.gb4)=0.0014057 v(xdut.xout_x.xcoil.gb5)=1.7986 v(xdut.xout_x.xcoil.ln0)=0.98308 v(xdut.xout_x.xcoil.ln1)=0.98308 v(xdut.xout_x.xcoil.ln2)=0.98307
+ v(xdut.xout_x.xcoil.ln3)=0.969 v(xdut.xout_x.xcoil.ln4)=0.96901 v(xdut.xout_x.xcoil.ln5)=0.98309 v(xdut.xout_x.xcoil.lp0)=0.98308 v(xdut.xout_x.xcoil.lp1)=0.98308 v(xdut.xout_x.xcoil.lp2)=0.98307
+ v(xdut.xout_x.xcoil.lp3)=0.96901 v(xdut.xout_x.xcoil.lp4)=0.96902 v(xdut.xout_x.xcoil.lp5)=0.98309 v(xdut.xout_x.xcoil.ltn)=0.98308 v(xdut.xout_x.xcoil.ltp)=0.98308 v(xdut.xout_x.xcoil.mn0)=0.98277
+ v(xdut.xout_x.xcoil.mn1)=0.98246 v(xdut.xout_x.xcoil.mn2)=0.98184 v(xdut.xout_x.xcoil.mn3)=0.97357 v(xdut.xout_x.xcoil.mn4)=0.97463 v(xdut.xout_x.xcoil.mn5)=0.98555 v(xdut.xout_x.xcoil.mp0)=0.98277
+ v(xdut.xout_x.xcoil.mp1)=0.98246 v(xdut.xout_x.xcoil.mp2)=0.98184 v(xdut.xout_x.xcoil.mp3)=0.97358 v(xdut.xout_x.xcoil.mp4)=0.97464 v(xdut.xout_x.xcoil.mp5)=0.98555 v(xdut.xout_x.xcoil.mtn)=0.98277
+ v(xdut.xout_x.xcoil.mtp)=0.98277 v(xdut.xout_x.xcoil.xrfn1.rb)=0.98798 v(xdut.xout_x.xcoil.xrfn2.rb)=0.98323 v(xdut.xout_x.xcoil.xrfn3.rb)=0.97847 v(xdut.xout_x.xcoil.xrfn4.rb)=0.97371 v(xdut.xout_x.xcoil.xrfp1.rb)=0.98799
+ v(xdut.xout_x.xcoil.xrfp2.rb)=0.98323 v(xdut.xout_x.xcoil.xrfp3.rb)=0.97847 v(xdut.xout_x.xcoil.xrfp4.rb)=0.97372 v(xdut.xout_x.xcoil.xrln0a.rb)=0.98246 v(xdut.xout_x.xcoil.xrln0b.rb)=0.98277 v(xdut.xout_x.xcoil.xrln1a.rb)=0.98185
+ v(xdut.xout_x.xcoil.xrln1b.rb)=0.98246 v(xdut.xout_x.xcoil.xrln2a.rb)=0.98062 v(xdut.xout_x.xcoil.xrln2b.rb)=0.98185 v(xdut.xout_x.xcoil.xrln3a.rb)=0.97812 v(xdut.xout_x.xcoil.xrln3b.rb)=0.97355 v(xdut.xout_x.xcoil.xrln4a.rb)=0.98023
+ v(xdut.xout_x.xcoil.xrln4b.rb)=0.9746 v(xdut.xout_x.xcoil.xrln5a.rb)=0.988 v(xdut.xout_x.xcoil.xrln5b.rb)=0.98554 v(xdut.xout_x.xcoil.xrlp0a.rb)=0.98246 v(xdut.xout_x.xcoil.xrlp0b.rb)=0.98277 v(xdut.xout_x.xcoil.xrlp1a.rb)=0.98185
+ v(xdut.xout_x.xcoil.xrlp1b.rb)=0.98246 v(xdut.xout_x.xcoil.xrlp2a.rb)=0.98062 v(xdut.xout_x.xcoil.xrlp2b.rb)=0.98185 v(xdut.xout_x.xcoil.xrlp3a.rb)=0.97812 v(xdut.xout_x.xcoil.xrlp3b.rb)=0.97355 v(xdut.xout_x.xcoil.xrlp4a.rb)=0.98023
+ v(xdut.xout_x.xcoil.xrlp4b.rb)=0.97461 v(xdut.xout_x.xcoil.xrlp5a.rb)=0.988 v(xdut.xout_x.xcoil.xrlp5b.rb)=0.98554 v(xdut.xout_x.xcoil.xrsn1.rb)=0.98185 v(xdut.xout_x.xcoil.xrsn2.rb)=0.98062 v(xdut.xout_x.xcoil.xrsn3.rb)=0.97816
+ v(xdut.xout_x.xcoil.xrsn4.rb)=0.98024 v(xdut.xout_x.xcoil.xrsn5.rb)=0.98797 v(xdut.xout_x.xcoil.xrsp1.rb)=0.98185 v(xdut.xout_x.xcoil.xrsp2.rb)=0.98062 v(xdut.xout_x.xcoil.xrsp3.rb)=0.97816 v(xdut.xout_x.xcoil.xrsp4.rb)=0.98025
+ v(xdut.xout_x.xcoil.xrsp5.rb)=0.98797 v(xdut.xout_x.xcoil.xrtna.rb)=0.98246 v(xdut.xout_x.xcoil.xrtnb.rb)=0.98277 v(xdut.xout_x.xcoil.xrtpa.rb)=0.98246 v(xdut.xout_x.xcoil.xrtpb.rb)=0.98277 v(xdut.xout_x.xcore.cm)=1.0101
+ v(xdut.xout_x.xcore.cmd)=1.0466 v(xdut.xout_x.xcore.nb)=0.75808 v(xdut.xout_x.xcore.tail)=0.38176 v(xdut.xout_x.xcore.tc)=0.34171 v(xdut.xout_x.xcore.xn)=1.1155 v(xdut.xout_x.xcore.xp)=1.1149
+ v(xdut.xout_x.xcore.xrsn.rb)=1.0061 v(xdut.xout_x.xcore.xrsp.rb)=1.014 v(xdut.xout_x.xcore.xrzn.rb)=1.1155 v(xdut.xout_x.xcore.xrzp.rb)=1.1149 v(xdut.xout_x.xcore.zn)=1.1155 v(xdut.xout_x.xcore.zp)=1.1149
+ v(xdut.xout_x.xhall.an0)=0.94821 v(xdut.xout_x.xhall.an1)=0.95001 v(xdut.xout_x.xhall.an2)=0.9536 v(xdut.xout_x.xhall.an3)=0.9495 v(xdut.xout_x.xhall.an4)=0.94695 v(xdut.xout_x.xhall.ap0)=0.94834
+ v(xdut.xout_x.xhall.ap1)=0.95026 v(xdut.xout_x.xhall.ap2)=0.9541 v(xdut.xout_x.xhall.ap3)=0.9505 v(xdut.xout_x.xhall.ap4)=0.94895 v(xdut.xout_x.xhall.dump)=0.94641 v(xdut.xout_x.xhall.fn1)=0.94229
+ v(xdut.xout_x.xhall.fn2)=0.95118 v(xdut.xout_x.xhall.fn3)=0.96008 v(xdut.xout_x.xhall.fp1)=0.94528 v(xdut.xout_x.xhall.fp2)=0.95318 v(xdut.xout_x.xhall.fp3)=0.96108 v(xdut.xout_x.xhall.gb0)=1.7986
+ v(xdut.xout_x.xhall.gb1)=1.7986 v(xdut.xout_x.xhall.gb2)=0.0014057 v(xdut.xout_x.xhall.gb3)=1.7986 v(xdut.xout_x.xhall.gb4)=0.0014057 v(xdut.xout_x.xhall.gb5)=1.7986 v(xdut.xout_x.xhall.ln0)=0.94642
+ v(xdut.xout_x.xhall.ln1)=0.94643 v(xdut.xout_x.xhall.ln2)=0.96893 v(xdut.xout_x.xhall.ln3)=0.94642 v(xdut.xout_x.xhall.ln4)=0.96891 v(xdut.xout_x.xhall.ln5)=0.94637 v(xdut.xout_x.xhall.lp0)=0.94642
+ v(xdut.xout_x.xhall.lp1)=0.94643 v(xdut.xout_x.xhall.lp2)=0.96894 v(xdut.xout_x.xhall.lp3)=0.94643 v(xdut.xout_x.xhall.lp4)=0.96893 v(xdut.xout_x.xhall.lp5)=0.94639 v(xdut.xout_x.xhall.ltn)=0.94642
+ v(xdut.xout_x.xhall.ltp)=0.94642 v(xdut.xout_x.xhall.mn0)=0.94732 v(xdut.xout_x.xhall.mn1)=0.94822 v(xdut.xout_x.xhall.mn2)=0.96126 v(xdut.xout_x.xhall.mn3)=0.94796 v(xdut.xout_x.xhall.mn4)=0.95793
+ v(xdut.xout_x.xhall.mn5)=0.93988 v(xdut.xout_x.xhall.mp0)=0.94738 v(xdut.xout_x.xhall.mp1)=0.94834 v(xdut.xout_x.xhall.mp2)=0.96152 v(xdut.xout_x.xhall.mp3)=0.94847 v(xdut.xout_x.xhall.mp4)=0.95894
+ v(xdut.xout_x.xhall.mp5)=0.94188 v(xdut.xout_x.xhall.mtn)=0.94732 v(xdut.xout_x.xhall.mtp)=0.94738 v(xdut.xout_x.xhall.xrfn1.rb)=0.93344 v(xdut.xout_x.xhall.xrfn2.rb)=0.94234 v(xdut.xout_x.xhall.xrfn3.rb)=0.95123
+ v(xdut.xout_x.xhall.xrfn4.rb)=0.96013 v(xdut.xout_x.xhall.xrfp1.rb)=0.93742 v(xdut.xout_x.xhall.xrfp2.rb)=0.94533 v(xdut.xout_x.xhall.xrfp3.rb)=0.95323 v(xdut.xout_x.xhall.xrfp4.rb)=0.96113 v(xdut.xout_x.xhall.xrln0a.rb)=0.94821
+ v(xdut.xout_x.xhall.xrln0b.rb)=0.94731 v(xdut.xout_x.xhall.xrln1a.rb)=0.95 v(xdut.xout_x.xhall.xrln1b.rb)=0.94821 v(xdut.xout_x.xhall.xrln2a.rb)=0.95364 v(xdut.xout_x.xhall.xrln2b.rb)=0.96131 v(xdut.xout_x.xhall.xrln3a.rb)=0.9495
+ v(xdut.xout_x.xhall.xrln3b.rb)=0.94796 v(xdut.xout_x.xhall.xrln4a.rb)=0.94701 v(xdut.xout_x.xhall.xrln4b.rb)=0.95799 v(xdut.xout_x.xhall.xrln5a.rb)=0.93343 v(xdut.xout_x.xhall.xrln5b.rb)=0.93992 v(xdut.xout_x.xhall.xrlp0a.rb)=0.94833
+ v(xdut.xout_x.xhall.xrlp0b.rb)=0.94737 v(xdut.xout_x.xhall.xrlp1a.rb)=0.95025 v(xdut.xout_x.xhall.xrlp1b.rb)=0.94833 v(xdut.xout_x.xhall.xrlp2a.rb)=0.95414 v(xdut.xout_x.xhall.xrlp2b.rb)=0.96156 v(xdut.xout_x.xhall.xrlp3a.rb)=0.95049
+ v(xdut.xout_x.xhall.xrlp3b.rb)=0.94846 v(xdut.xout_x.xhall.xrlp4a.rb)=0.949 v(xdut.xout_x.xhall.xrlp4b.rb)=0.95899 v(xdut.xout_x.xhall.xrlp5a.rb)=0.93741 v(xdut.xout_x.xhall.xrlp5b.rb)=0.94191 v(xdut.xout_x.xhall.xrsn1.rb)=0.95
+ v(xdut.xout_x.xhall.xrsn2.rb)=0.95358 v(xdut.xout_x.xhall.xrsn3.rb)=0.94953 v(xdut.xout_x.xhall.xrsn4.rb)=0.94697 v(xdut.xout_x.xhall.xrsn5.rb)=0.93346 v(xdut.xout_x.xhall.xrsp1.rb)=0.95025 v(xdut.xout_x.xhall.xrsp2.rb)=0.95408
+ v(xdut.xout_x.xhall.xrsp3.rb)=0.95052 v(xdut.xout_x.xhall.xrsp4.rb)=0.94896 v(xdut.xout_x.xhall.xrsp5.rb)=0.93744 v(xdut.xout_x.xhall.xrtna.rb)=0.94821 v(xdut.xout_x.xhall.xrtnb.rb)=0.94731 v(xdut.xout_x.xhall.xrtpa.rb)=0.94833
+ v(xdut.xout_x.xhall.xrtpb.rb)=0.94737 v(xdut.xout_x.xoffset.bus)=0.96899 v(xdut.xout_x.xoffset.g0)=1.7986 v(xdut.xout_x.xoffset.g1)=1.7986 v(xdut.xout_x.xoffset.g2)=1.7986 v(xdut.xout_x.xoffset.g3)=1.7986
+ v(xdut.xout_x.xoffset.g4)=1.7986 v(xdut.xout_x.xoffset.g5)=1.7986 v(xdut.xout_x.xoffset.g6)=1.7986 v(xdut.xout_x.xoffset.lbus)=0.96898 v(xdut.xout_x.xoffset.nd)=0.68194 v(xdut.xout_x.xoffset.ob0)=1.7986
+ v(xdut.xout_x.xoffset.ob1)=1.7986 v(xdut.xout_x.xoffset.ob2)=1.7986 v(xdut.xout_x.xoffset.ob3)=1.7986 v(xdut.xout_x.xoffset.ob4)=1.7986 v(xdut.xout_x.xoffset.ob5)=1.7986 v(xdut.xout_x.xoffset.ob6)=1.7986
+ v(xdut.xout_x.xoffset.ob7)=1.7986 v(xdut.xout_x.xoffset.vg)=0.89827 v(xdut.xout_x.xoffset.vgs)=1.7886 v(xdut.xout_x.xoffset.xrpd.rb)=1.7984 v(xdut.xout_x.xrfn1.rb)=1.014 v(xdut.xout_x.xrfn2.rb)=1.0027
+ v(xdut.xout_x.xrfn3.rb)=0.99144 v(xdut.xout_x.xrfn4.rb)=0.98017 v(xdut.xout_x.xrfp1.rb)=1.006 v(xdut.xout_x.xrfp2.rb)=0.99675 v(xdut.xout_x.xrfp3.rb)=0.98748 v(xdut.xout_x.xrfp4.rb)=0.9782
+ v(xdut.xout_y.enb)=0.0014057 v(xdut.xout_y.fn1)=1.0028 v(xdut.xout_y.fn2)=0.99151 v(xdut.xout_y.fn3)=0.98024 v(xdut.xout_y.fp1)=0.99681 v(xdut.xout_y.fp2)=0.98753
+ v(xdut.xout_y.fp3)=0.97826 v(xdut.xout_y.sumn)=0.96898 v(xdut.xout_y.sump)=0.96899 v(xdut.xout_y.xcoil.an0)=0.98246 v(xdut.xout_y.xcoil.an1)=0.98184 v(xdut.xout_y.xcoil.an2)=0.98061
+ v(xdut.xout_y.xcoil.an3)=0.97814 v(xdut.xout_y.xcoil.an4)=0.98026 v(xdut.xout_y.xcoil.ap0)=0.98246 v(xdut.xout_y.xcoil.ap1)=0.98185 v(xdut.xout_y.xcoil.ap2)=0.98061 v(xdut.xout_y.xcoil.ap3)=0.97815
+ v(xdut.xout_y.xcoil.ap4)=0.98026 v(xdut.xout_y.xcoil.dump)=0.98308 v(xdut.xout_y.xcoil.fn1)=0.98325 v(xdut.xout_y.xcoil.fn2)=0.97849 v(xdut.xout_y.xcoil.fn3)=0.97373 v(xdut.xout_y.xcoil.fp1)=0.98326
+ v(xdut.xout_y.xcoil.fp2)=0.9785 v(xdut.xout_y.xcoil.fp3)=0.97374 v(xdut.xout_y.xcoil.gb0)=1.7986 v(xdut.xout_y.xcoil.gb1)=1.7986 v(xdut.xout_y.xcoil.gb2)=1.7986 v(xdut.xout_y.xcoil.gb3)=0.0014057
+ v(xdut.xout_y.xcoil.gb4)=0.0014057 v(xdut.xout_y.xcoil.gb5)=1.7986 v(xdut.xout_y.xcoil.ln0)=0.98308 v(xdut.xout_y.xcoil.ln1)=0.98308 v(xdut.xout_y.xcoil.ln2)=0.98307 v(xdut.xout_y.xcoil.ln3)=0.969
+ v(xdut.xout_y.xcoil.ln4)=0.96901 v(xdut.xout_y.xcoil.ln5)=0.98309 v(xdut.xout_y.xcoil.lp0)=0.98308 v(xdut.xout_y.xcoil.lp1)=0.98308 v(xdut.xout_y.xcoil.lp2)=0.98307 v(xdut.xout_y.xcoil.lp3)=0.96901
+ v(xdut.xout_y.xcoil.lp4)=0.96902 v(xdut.xout_y.xcoil.lp5)=0.98309 v(xdut.xout_y.xcoil.ltn)=0.98308 v(xdut.xout_y.xcoil.ltp)=0.98308 v(xdut.xout_y.xcoil.mn0)=0.98277 v(xdut.xout_y.xcoil.mn1)=0.98246
+ v(xdut.xout_y.xcoil.mn2)=0.98184 v(xdut.xout_y.xcoil.mn3)=0.97357 v(xdut.xout_y.xcoil.mn4)=0.97463 v(xdut.xout_y.xcoil.mn5)=0.98555 v(xdut.xout_y.xcoil.mp0)=0.98277 v(xdut.xout_y.xcoil.mp1)=0.98246
+ v(xdut.xout_y.xcoil.mp2)=0.98184 v(xdut.xout_y.xcoil.mp3)=0.97358 v(xdut.xout_y.xcoil.mp4)=0.97464 v(xdut.xout_y.xcoil.mp5)=0.98555 v(xdut.xout_y.xcoil.mtn)=0.98277 v(xdut.xout_y.xcoil.mtp)=0.98277
+ v(xdut.xout_y.xcoil.xrfn1.rb)=0.98798 v(xdut.xout_y.xcoil.xrfn2.rb)=0.98323 v(xdut.xout_y.xcoil.xrfn3.rb)=0.97847 v(xdut.xout_y.xcoil.xrfn4.rb)=0.97371 v(xdut.xout_y.xcoil.xrfp1.rb)=0.98799 v(xdut.xout_y.xcoil.xrfp2.rb)=0.98323
+ v(xdut.xout_y.xcoil.xrfp3.rb)=0.97847 v(xdut.xout_y.xcoil.xrfp4.rb)=0.97372 v(xdut.xout_y.xcoil.xrln0a.rb)=0.98246 v(xdut.xout_y.xcoil.xrln0b.rb)=0.98277 v(xdut.xout_y.xcoil.xrln1a.rb)=0.98185 v(xdut.xout_y.xcoil.xrln1b.rb)=0.98246
+ v(xdut.xout_y.xcoil.xrln2a.rb)=0.98062 v(xdut.xout_y.xcoil.xrln2b.rb)=0.98185 v(xdut.xout_y.xcoil.xrln3a.rb)=0.97812 v(xdut.xout_y.xcoil.xrln3b.rb)=0.97355 v(xdut.xout_y.xcoil.xrln4a.rb)=0.98023 v(xdut.xout_y.xcoil.xrln4b.rb)=0.9746
+ v(xdut.xout_y.xcoil.xrln5a.rb)=0.988 v(xdut.xout_y.xcoil.xrln5b.rb)=0.98554 v(xdut.xout_y.xcoil.xrlp0a.rb)=0.98246 v(xdut.xout_y.xcoil.xrlp0b.rb)=0.98277 v(xdut.xout_y.xcoil.xrlp1a.rb)=0.98185 v(xdut.xout_y.xcoil.xrlp1b.rb)=0.98246
+ v(xdut.xout_y.xcoil.xrlp2a.rb)=0.98062 v(xdut.xout_y.xcoil.xrlp2b.rb)=0.98185 v(xdut.xout_y.xcoil.xrlp3a.rb)=0.97812 v(xdut.xout_y.xcoil.xrlp3b.rb)=0.97355 v(xdut.xout_y.xcoil.xrlp4a.rb)=0.98023 v(xdut.xout_y.xcoil.xrlp4b.rb)=0.97461
+ v(xdut.xout_y.xcoil.xrlp5a.rb)=0.988 v(xdut.xout_y.xcoil.xrlp5b.rb)=0.98554 v(xdut.xout_y.xcoil.xrsn1.rb)=0.98185 v(xdut.xout_y.xcoil.xrsn2.rb)=0.98062 v(xdut.xout_y.xcoil.xrsn3.rb)=0.97816 v(xdut.xout_y.xcoil.xrsn4.rb)=0.98024
+ v(xdut.xout_y.xcoil.xrsn5.rb)=0.98797 v(xdut.xout_y.xcoil.xrsp1.rb)=0.98185 v(xdut.xout_y.xcoil.xrsp2.rb)=0.98062 v(xdut.xout_y.xcoil.xrsp3.rb)=0.97816 v(xdut.xout_y.xcoil.xrsp4.rb)=0.98025 v(xdut.xout_y.xcoil.xrsp5.rb)=0.98797
+ v(xdut.xout_y.xcoil.xrtna.rb)=0.98246 v(xdut.xout_y.xcoil.xrtnb.rb)=0.98277 v(xdut.xout_y.xcoil.xrtpa.rb)=0.98246 v(xdut.xout_y.xcoil.xrtpb.rb)=0.98277 v(xdut.xout_y.xcore.cm)=1.0101 v(xdut.xout_y.xcore.cmd)=1.0466
+ v(xdut.xout_y.xcore.nb)=0.75808 v(xdut.xout_y.xcore.tail)=0.38176 v(xdut.xout_y.xcore.tc)=0.34171 v(xdut.xout_y.xcore.xn)=1.1155 v(xdut.xout_y.xcore.xp)=1.1149 v(xdut.xout_y.xcore.xrsn.rb)=1.0061
+ v(xdut.xout_y.xcore.xrsp.rb)=1.014 v(xdut.xout_y.xcore.xrzn.rb)=1.1155 v(xdut.xout_y.xcore.xrzp.rb)=1.1149 v(xdut.xout_y.xcore.zn)=1.1155 v(xdut.xout_y.xcore.zp)=1.1149 v(xdut.xout_y.xhall.an0)=0.94821
+ v(xdut.xout_y.xhall.an1)=0.95001 v(xdut.xout_y.xhall.an2)=0.9536 v(xdut.xout_y.xhall.an3)=0.9495 v(xdut.xout_y.xhall.an4)=0.94695 v(xdut.xout_y.xhall.ap0)=0.94834 v(xdut.xout_y.xhall.ap1)=0.95026
+ v(xdut.xout_y.xhall.ap2)=0.9541 v(xdut.xout_y.xhall.ap3)=0.9505 v(xdut.xout_y.xhall.ap4)=0.94895 v(xdut.xout_y.xhall.dump)=0.94641 v(xdut.xout_y.xhall.fn1)=0.94229 v(xdut.xout_y.xhall.fn2)=0.95118
+ v(xdut.xout_y.xhall.fn3)=0.96008 v(xdut.xout_y.xhall.fp1)=0.94528 v(xdut.xout_y.xhall.fp2)=0.95318 v(xdut.xout_y.xhall.fp3)=0.96108 v(xdut.xout_y.xhall.gb0)=1.7986 v(xdut.xout_y.xhall.gb1)=1.7986
+ v(xdut.xout_y.xhall.gb2)=0.0014057 v(xdut.xout_y.xhall.gb3)=1.7986 v(xdut.xout_y.xhall.gb4)=0.0014057 v(xdut.xout_y.xhall.gb5)=1.7986 v(xdut.xout_y.xhall.ln0)=0.94642 v(xdut.xout_y.xhall.ln1)=0.94643
+ v(xdut.xout_y.xhall.ln2)=0.96893 v(xdut.xout_y.xhall.ln3)=0.94642 v(xdut.xout_y.xhall.ln4)=0.96891 v(xdut.xout_y.xhall.ln5)=0.94637 v(xdut.xout_y.xhall.lp0)=0.94642 v(xdut.xout_y.xhall.lp1)=0.94643
+ v(xdut.xout_y.xhall.lp2)=0.96894 v(xdut.xout_y.xhall.lp3)=0.94643 v(xdut.xout_y.xhall.lp4)=0.96893 v(xdut.xout_y.xhall.lp5)=0.94639 v(xdut.xout_y.xhall.ltn)=0.94642 v(xdut.xout_y.xhall.ltp)=0.94642
+ v(xdut.xout_y.xhall.mn0)=0.94732 v(xdut.xout_y.xhall.mn1)=0.94822 v(xdut.xout_y.xhall.mn2)=0.96126 v(xdut.xout_y.xhall.mn3)=0.94796 v(xdut.xout_y.xhall.mn4)=0.95793 v(xdut.xout_y.xhall.mn5)=0.93988
+ v(xdut.xout_y.xhall.mp0)=0.94738 v(xdut.xout_y.xhall.mp1)=0.94834 v(xdut.xout_y.xhall.mp2)=0.96152 v(xdut.xout_y.xhall.mp3)=0.94847 v(xdut.xout_y.xhall.mp4)=0.95894 v(xdut.xout_y.xhall.mp5)=0.94188
+ v(xdut.xout_y.xhall.mtn)=0.94732 v(xdut.xout_y.xhall.mtp)=0.94738 v(xdut.xout_y.xhall.xrfn1.rb)=0.93344 v(xdut.xout_y.xhall.xrfn2.rb)=0.94234 v(xdut.xout_y.xhall.xrfn3.rb)=0.95123 v(xdut.xout_y.xhall.xrfn4.rb)=0.96013
+ v(xdut.xout_y.xhall.xrfp1.rb)=0.93742 v(xdut.xout_y.xhall.xrfp2.rb)=0.94533 v(xdut.xout_y.xhall.xrfp3.rb)=0.95323 v(xdut.xout_y.xhall.xrfp4.rb)=0.96113 v(xdut.xout_y.xhall.xrln0a.rb)=0.94821 v(xdut.xout_y.xhall.xrln0b.rb)=0.94731
+ v(xdut.xout_y.xhall.xrln1a.rb)=0.95 v(xdut.xout_y.xhall.xrln1b.rb)=0.94821 v(xdut.xout_y.xhall.xrln2a.rb)=0.95364 v(xdut.xout_y.xhall.xrln2b.rb)=0.96131 v(xdut.xout_y.xhall.xrln3a.rb)=0.9495 v(xdut.xout_y.xhall.xrln3b.rb)=0.94796
+ v(xdut.xout_y.xhall.xrln4a.rb)=0.94701 v(xdut.xout_y.xhall.xrln4b.rb)=0.95799 v(xdut.xout_y.xhall.xrln5a.rb)=0.93343 v(xdut.xout_y.xhall.xrln5b.rb)=0.93992 v(xdut.xout_y.xhall.xrlp0a.rb)=0.94833 v(xdut.xout_y.xhall.xrlp0b.rb)=0.94737
+ v(xdut.xout_y.xhall.xrlp1a.rb)=0.95025 v(xdut.xout_y.xhall.xrlp1b.rb)=0.94833 v(xdut.xout_y.xhall.xrlp2a.rb)=0.95414 v(xdut.xout_y.xhall.xrlp2b.rb)=0.96156 v(xdut.xout_y.xhall.xrlp3a.rb)=0.95049 v(xdut.xout_y.xhall.xrlp3b.rb)=0.94846
+ v(xdut.xout_y.xhall.xrlp4a.rb)=0.949 v(xdut.xout_y.xhall.xrlp4b.rb)=0.95899 v(xdut.xout_y.xhall.xrlp5a.rb)=0.93741 v(xdut.xout_y.xhall.xrlp5b.rb)=0.94191 v(xdut.xout_y.xhall.xrsn1.rb)=0.95 v(xdut.xout_y.xhall.xrsn2.rb)=0.95358
+ v(xdut.xout_y.xhall.xrsn3.rb)=0.94953 v(xdut.xout_y.xhall.xrsn4.rb)=0.94697 v(xdut.xout_y.xhall.xrsn5.rb)=0.93346 v(xdut.xout_y.xhall.xrsp1.rb)=0.95025 v(xdut.xout_y.xhall.xrsp2.rb)=0.95408 v(xdut.xout_y.xhall.xrsp3.rb)=0.95052
+ v(xdut.xout_y.xhall.xrsp4.rb)=0.94896 v(xdut.xout_y.xhall.xrsp5.rb)=0.93744 v(xdut.xout_y.xhall.xrtna.rb)=0.94821 v(xdut.xout_y.xhall.xrtnb.rb)=0.94731 v(xdut.xout_y.xhall.xrtpa.rb)=0.94833 v(xdut.xout_y.xhall.xrtpb.rb)=0.94737
+ v(xdut.xout_y.xoffset.bus)=0.96899 v(xdut.xout_y.xoffset.g0)=1.7986 v(xdut.xout_y.xoffset.g1)=1.7986 v(xdut.xout_y.xoffset.g2)=1.7986 v(xdut.xout_y.xoffset.g3)=1.7986 v(xdut.xout_y.xoffset.g4)=1.7986
+ v(xdut.xout_y.xoffset.g5)=1.7986 v(xdut.xout_y.xoffset.g6)=1.7986 v(xdut.xout_y.xoffset.lbus)=0.96898 v(xdut.xout_y.xoffset.nd)=0.68194 v(xdut.xout_y.xoffset.ob0)=1.7986 v(xdut.xout_y.xoffset.ob1)=1.7986
+ v(xdut.xout_y.xoffset.ob2)=1.7986 v(xdut.xout_y.xoffset.ob3)=1.7986 v(xdut.xout_y.xoffset.ob4)=1.7986 v(xdut.xout_y.xoffset.ob5)=1.7986 v(xdut.xout_y.xoffset.ob6)=1.7986 v(xdut.xout_y.xoffset.ob7)=1.7986
+ v(xdut.xout_y.xoffset.vg)=0.89827 v(xdut.xout_y.xoffset.vgs)=1.7886 v(xdut.xout_y.xoffset.xrpd.rb)=1.7984 v(xdut.xout_y.xrfn1.rb)=1.014 v(xdut.xout_y.xrfn2.rb)=1.0027 v(xdut.xout_y.xrfn3.rb)=0.99144
+ v(xdut.xout_y.xrfn4.rb)=0.98017 v(xdut.xout_y.xrfp1.rb)=1.006 v(xdut.xout_y.xrfp2.rb)=0.99675 v(xdut.xout_y.xrfp3.rb)=0.98748 v(xdut.xout_y.xrfp4.rb)=0.9782

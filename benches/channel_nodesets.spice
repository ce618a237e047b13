* Operating point of the channel fixture at tt, as nodesets
* Written by benches/nodesets.py from the idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* From these ngspice reaches the operating point in a few Newton iterations, where a
* few levels alone left it to gmin stepping at most corners and mismatch samples.
.nodeset v(xdut.cm_cin)=0.95927 v(xdut.cm_hall)=0.9623 v(xdut.cm_loss)=0.95993 v(xdut.cm_out)=1.0296 v(xdut.gn)=0.99934 v(xdut.gp)=0.99934
+ v(xdut.ib_cin)=0.96196 v(xdut.ib_cin_y)=1.8 v(xdut.ib_dac)=1.017 v(xdut.ib_dac_y)=1.8 v(xdut.ib_hall)=0.96196 v(xdut.ib_hall_y)=1.8
+ v(xdut.ib_loss)=0.96196 v(xdut.ib_loss_y)=1.8 v(xdut.ib_out)=1.017 v(xdut.ib_out_y)=1.8 v(xdut.vcm)=0.99934 v(xdut.vcm_y)=0.06659
+ v(xdut.vcn)=0.98668 v(xdut.vcp)=0.98668 v(xdut.vhn)=0.93205 v(xdut.vhp)=0.93604 v(xdut.xbias.anyon)=1.8 v(xdut.xbias.enb)=6.2204e-07
+ v(xdut.xbias.enb_y)=1.8 v(xdut.xbias.irefi)=0.82162 v(xdut.xbias.n1)=0.44804 v(xdut.xbias.n1y)=3.4707e-09 v(xdut.xbias.n2)=0.44804 v(xdut.xbias.n2y)=3.4707e-09
+ v(xdut.xbias.n3)=0.44804 v(xdut.xbias.n3y)=3.4707e-09 v(xdut.xbias.n4)=0.44835 v(xdut.xbias.n4y)=3.4959e-09 v(xdut.xbias.n5)=0.44835 v(xdut.xbias.n6)=0.44835
+ v(xdut.xbias.n6y)=3.4959e-09 v(xdut.xbias.na)=0.45981 v(xdut.xbias.noro)=0.36121 v(xdut.xbias.nr)=0.075947 v(xdut.xbias.nref)=0.44676 v(xdut.xbias.ns1)=0.090179
+ v(xdut.xbias.ns1y)=2.4192e-09 v(xdut.xbias.ns2)=0.090179 v(xdut.xbias.ns2y)=2.4192e-09 v(xdut.xbias.ns3)=0.090179 v(xdut.xbias.ns3y)=2.4192e-09 v(xdut.xbias.nsd)=0.7935
+ v(xdut.xbias.nsds)=0.090873 v(xdut.xbias.nsds1)=0.090874 v(xdut.xbias.nsds2)=0.090874 v(xdut.xbias.nvd)=0.60541 v(xdut.xbias.nvdy)=0.066589 v(xdut.xbias.offall)=3.4204e-07
+ v(xdut.xbias.pg)=0.938 v(xdut.xbias.vcasn)=1.26 v(xdut.xbias.vcasn_x)=1.26 v(xdut.xbias.vcasn_y)=1.3025e-07 v(xdut.xbias.vks)=0.013704 v(xdut.xbias.vpb)=1.017
+ v(xdut.xbias.vpb_x)=1.017 v(xdut.xbias.vpb_y)=1.8 v(xdut.xbias.vsu)=0.0040155 v(xdut.xbias.xrb.rb)=0.0737 v(xdut.xbias.xrdsh.rb)=0.090122 v(xdut.xbias.xrdsh1.rb)=0.090123
+ v(xdut.xbias.xrdsh2.rb)=0.090123 v(xdut.xbias.xrs1.rb)=0.089434 v(xdut.xbias.xrs1y.rb)=2.3992e-09 v(xdut.xbias.xrs2.rb)=0.089434 v(xdut.xbias.xrs2y.rb)=2.3992e-09 v(xdut.xbias.xrs3.rb)=0.089434
+ v(xdut.xbias.xrs3y.rb)=2.3992e-09 v(xdut.xbias.xrv.rb)=0.99635 v(xdut.xbias.xrvy.rb)=0.06659 v(xdut.xclamp.an)=0.99934 v(xdut.xclamp.ap)=0.99934 v(xdut.xclamp.dfn)=0.99933
+ v(xdut.xclamp.dfp)=0.99933 v(xdut.xclamp.xdfn0.a1)=0.99934 v(xdut.xclamp.xdfn1.a1)=0.99933 v(xdut.xclamp.xdfp0.a1)=0.99934 v(xdut.xclamp.xdfp1.a1)=0.99933 v(xdut.xclamp.xdnn.a1)=2.5014e-12
+ v(xdut.xclamp.xdnp.a1)=2.5014e-12 v(xdut.xclamp.xdpn.a1)=0.99934 v(xdut.xclamp.xdpp.a1)=0.99934 v(xdut.xclamp.xr1n.rb)=0.99934 v(xdut.xclamp.xr1p.rb)=0.99934 v(xdut.xclamp.xr2n.rb)=0.99934
+ v(xdut.xclamp.xr2p.rb)=0.99934 v(xdut.xcore.cbn)=-1.8721e-61 v(xdut.xcore.cbp)=-1.8721e-61 v(xdut.xcore.net_102_02_173_625)=1.7397 v(xdut.xcore.net_104_28_173_625)=1.6794 v(xdut.xcore.net_110_2_173_625)=1.7397
+ v(xdut.xcore.net_112_46_173_625)=1.6794 v(xdut.xcore.net_118_38_150_37)=0.46886 v(xdut.xcore.net_11_160_94)=0.49199 v(xdut.xcore.net_123_150_37)=0.46885 v(xdut.xcore.net_127_62_173_475)=0.059911 v(xdut.xcore.net_12_61_160_94)=0.49192
+ v(xdut.xcore.net_133_54_173_475)=0.059647 v(xdut.xcore.net_139_46_173_475)=0.05965 v(xdut.xcore.net_145_38_173_475)=0.059647 v(xdut.xcore.net_151_3_173_475)=0.05965 v(xdut.xcore.net_160_88_173_625)=1.74 v(xdut.xcore.net_163_14_173_625)=1.6799
+ v(xdut.xcore.net_169_06_155_125)=1.7095 v(xdut.xcore.net_174_98_162_76)=0.99934 v(xdut.xcore.net_176_59_162_76)=0.99934 v(xdut.xcore.net_178_2_162_76)=0.99934 v(xdut.xcore.net_182_82_162_76)=0.99934 v(xdut.xcore.net_184_43_162_76)=0.99934
+ v(xdut.xcore.net_186_04_162_76)=0.99934 v(xdut.xcore.net_1_34_160_94)=0.49192 v(xdut.xcore.net_23_46_140_46)=0.46884 v(xdut.xcore.net_28_08_140_46)=0.46883 v(xdut.xcore.net_2_95_160_94)=0.49036 v(xdut.xcore.net_43_68_173_475)=0.059677
+ v(xdut.xcore.net_49_6_173_475)=0.059679 v(xdut.xcore.net_4_56_160_94)=0.4909 v(xdut.xcore.net_55_52_173_475)=0.059677 v(xdut.xcore.net_61_44_173_475)=0.059679 v(xdut.xcore.net_67_36_173_475)=0.059671 v(xdut.xcore.net_6_17_160_94)=0.49192
+ v(xdut.xcore.net_73_28_173_475)=0.059671 v(xdut.xcore.net_7_78_160_94)=0.49192 v(xdut.xcore.net_90_18_155_125)=1.71 v(xdut.xcore.net_96_1_155_125)=1.7093 v(xdut.xcore.net_9_39_160_94)=0.49144 v(xdut.xcore.net_n0_27_160_94)=0.49192
+ v(xdut.xcore.net_n105_28_98_82)=1.7416 v(xdut.xcore.net_n107_54_98_82)=1.6831 v(xdut.xcore.net_n113_46_98_82)=1.7416 v(xdut.xcore.net_n115_72_98_82)=1.6831 v(xdut.xcore.net_n13_93_142_245)=0.4828 v(xdut.xcore.net_n16_19_142_245)=0.48365
+ v(xdut.xcore.net_n1_88_160_94)=0.48982 v(xdut.xcore.net_n25_42_98_82)=0.47107 v(xdut.xcore.net_n30_04_98_82)=0.46933 v(xdut.xcore.net_n46_94_98_82)=0.059681 v(xdut.xcore.net_n52_86_98_82)=0.05968 v(xdut.xcore.net_n58_78_98_82)=0.059678
+ v(xdut.xcore.net_n64_7_98_82)=0.059679 v(xdut.xcore.net_n70_62_98_82)=0.059698 v(xdut.xcore.net_n76_54_98_82)=0.059701 v(xdut.xcore.net_n93_44_98_82)=1.71 v(xdut.xcore.net_n99_36_98_82)=1.7102 v(xdut.xcore.x1.rb)=0.00074493
+ v(xdut.xcore.x113.x0.rb)=0.99934 v(xdut.xcore.x120.rb)=1.6199 v(xdut.xcore.x125.rb)=0.060423 v(xdut.xcore.x129.x0.rb)=0.49144 v(xdut.xcore.x13.rb)=0.060659 v(xdut.xcore.x132.rb)=1.7405
+ v(xdut.xcore.x133.rb)=1.6249 v(xdut.xcore.x136.rb)=0.48293 v(xdut.xcore.x14.rb)=1.6202 v(xdut.xcore.x142.x0.rb)=0.46998 v(xdut.xcore.x155.x0.rb)=0.47054 v(xdut.xcore.x158.rb)=0.4828
+ v(xdut.xcore.x165.x0.rb)=0 v(xdut.xcore.x167.x0.rb)=0.49192 v(xdut.xcore.x168.x0.rb)=0 v(xdut.xcore.x17.x0.rb)=0.47005 v(xdut.xcore.x170.rb)=0.060416 v(xdut.xcore.x180.rb)=1.7115
+ v(xdut.xcore.x191.x0.rb)=0.46882 v(xdut.xcore.x196.rb)=0.0007453 v(xdut.xcore.x197.rb)=0.060425 v(xdut.xcore.x199.rb)=0.060416 v(xdut.xcore.x20.rb)=0.060426 v(xdut.xcore.x205.rb)=1.6233
+ v(xdut.xcore.x208.x0.rb)=0.99934 v(xdut.xcore.x21.x0.rb)=0.46989 v(xdut.xcore.x210.rb)=0.0059608 v(xdut.xcore.x216.rb)=1.6207 v(xdut.xcore.x218.rb)=0.00074527 v(xdut.xcore.x221.rb)=0.00074519
+ v(xdut.xcore.x226.x0.rb)=0.99934 v(xdut.xcore.x231.rb)=0.0007453 v(xdut.xcore.x233.rb)=0.00074519 v(xdut.xcore.x236.rb)=0.060424 v(xdut.xcore.x238.rb)=1.6219 v(xdut.xcore.x240.x0.rb)=0.49192
+ v(xdut.xcore.x241.x0.rb)=0.4909 v(xdut.xcore.x247.x0.rb)=0.49036 v(xdut.xcore.x248.rb)=1.6802 v(xdut.xcore.x25.rb)=0.005961 v(xdut.xcore.x250.rb)=0.0059608 v(xdut.xcore.x253.x0.rb)=0.46989
+ v(xdut.xcore.x256.rb)=1.6206 v(xdut.xcore.x262.rb)=0.0007449 v(xdut.xcore.x263.rb)=1.6839 v(xdut.xcore.x267.rb)=0.060392 v(xdut.xcore.x268.rb)=0.00074527 v(xdut.xcore.x270.rb)=1.6199
+ v(xdut.xcore.x271.x0.rb)=0.99934 v(xdut.xcore.x272.rb)=0.060424 v(xdut.xcore.x280.rb)=0.060395 v(xdut.xcore.x282.x0.rb)=0.49192 v(xdut.xcore.x287.rb)=1.6254 v(xdut.xcore.x296.x0.rb)=0.46884
+ v(xdut.xcore.x3.rb)=0 v(xdut.xcore.x302.rb)=0.00074493 v(xdut.xcore.x303.rb)=0 v(xdut.xcore.x308.rb)=1.6307 v(xdut.xcore.x312.x0.rb)=0.46882 v(xdut.xcore.x313.rb)=1.6214
+ v(xdut.xcore.x316.x0.rb)=0.49252 v(xdut.xcore.x318.rb)=0 v(xdut.xcore.x32.rb)=0.00074528 v(xdut.xcore.x322.x0.rb)=0.48981 v(xdut.xcore.x329.rb)=1.7405 v(xdut.xcore.x33.rb)=1.6254
+ v(xdut.xcore.x337.rb)=0.0014965 v(xdut.xcore.x341.rb)=0.0059608 v(xdut.xcore.x342.rb)=0.0007449 v(xdut.xcore.x346.x0.rb)=0.99934 v(xdut.xcore.x347.rb)=0.00074532 v(xdut.xcore.x352.rb)=0.060422
+ v(xdut.xcore.x354.rb)=0.060422 v(xdut.xcore.x359.x0.rb)=0.47108 v(xdut.xcore.x36.rb)=1.6802 v(xdut.xcore.x372.x0.rb)=0.46998 v(xdut.xcore.x374.x0.rb)=0 v(xdut.xcore.x376.rb)=0.060443
+ v(xdut.xcore.x381.rb)=0.060395 v(xdut.xcore.x386.rb)=1.711 v(xdut.xcore.x387.rb)=1.7407 v(xdut.xcore.x389.x0.rb)=0.99934 v(xdut.xcore.x390.rb)=0.00074819 v(xdut.xcore.x397.rb)=1.7115
+ v(xdut.xcore.x4.rb)=1.6807 v(xdut.xcore.x405.x0.rb)=0.49198 v(xdut.xcore.x407.x0.rb)=0.99934 v(xdut.xcore.x408.rb)=0.00074553 v(xdut.xcore.x409.x0.rb)=0 v(xdut.xcore.x412.rb)=1.6307
+ v(xdut.xcore.x420.rb)=1.6839 v(xdut.xcore.x422.rb)=0.060446 v(xdut.xcore.x426.rb)=1.6233 v(xdut.xcore.x430.rb)=1.6233 v(xdut.xcore.x432.rb)=1.7117 v(xdut.xcore.x441.rb)=0.00074557
+ v(xdut.xcore.x443.x0.rb)=0.49192 v(xdut.xcore.x447.rb)=0.00074531 v(xdut.xcore.x451.rb)=0.060425 v(xdut.xcore.x453.rb)=1.7423 v(xdut.xcore.x454.rb)=0.0014965 v(xdut.xcore.x51.rb)=0.060392
+ v(xdut.xcore.x61.rb)=0.4828 v(xdut.xcore.x62.x0.rb)=0.99934 v(xdut.xcore.x65.x0.rb)=0.49192 v(xdut.xcore.x70.rb)=0.0007453 v(xdut.xcore.x72.x0.rb)=0.49192 v(xdut.xcore.x73.x0.rb)=0.46931
+ v(xdut.xcore.x76.x0.rb)=0.46884 v(xdut.xcore.x79.x0.rb)=0 v(xdut.xcore.x85.rb)=1.6249 v(xdut.xcore.x86.rb)=0.48367 v(xdut.xcore.x92.rb)=1.6214 v(xdut.xcore.x98.rb)=1.7109
+ v(xdut.xcore.x99.rb)=1.7423 v(xdut.xcore.xbank_hall_bn0)=7.3422e-52 v(xdut.xcore.xbank_hall_bn1)=-5.4655e-51 v(xdut.xcore.xbank_hall_bn2)=3.9802e-51 v(xdut.xcore.xbank_hall_bn3)=3.922e-61 v(xdut.xcore.xbank_hall_bp0)=7.3422e-52
+ v(xdut.xcore.xbank_hall_bp1)=-5.4655e-51 v(xdut.xcore.xbank_hall_bp2)=3.9802e-51 v(xdut.xcore.xbank_hall_bp3)=3.922e-61 v(xdut.xcore.xcin_mcm_src)=1.6187 v(xdut.xcore.xcin_mln_src)=1.6189 v(xdut.xcore.xcin_mlp_src)=1.6189
+ v(xdut.xcore.xcin_mnb_src)=0.1199 v(xdut.xcore.xcin_mpib_src)=1.6204 v(xdut.xcore.xcin_mpnb_src)=1.6199 v(xdut.xcore.xcin_mtn_src)=0.11941 v(xdut.xcore.xcin_mtp_src)=0.11941 v(xdut.xcore.xcin_mtra_src)=0.11936
+ v(xdut.xcore.xcin_mtrb_src)=0.11936 v(xdut.xcore.xcin_mtsa_src)=0.11935 v(xdut.xcore.xcin_mtsb_src)=0.11935 v(xdut.xcore.xcin_nbias)=0.79545 v(xdut.xcore.xcin_ra)=0.46991 v(xdut.xcore.xcin_rb)=0.46991
+ v(xdut.xcore.xcin_sa)=0.46776 v(xdut.xcore.xcin_sb)=0.46775 v(xdut.xcore.xcin_sn)=0.4828 v(xdut.xcore.xcin_sp)=0.4828 v(xdut.xcore.xhall_fn)=0.49253 v(xdut.xcore.xhall_fp)=0.48928
+ v(xdut.xcore.xhall_mcm_src)=1.6204 v(xdut.xcore.xhall_mlfn_src)=1.6247 v(xdut.xcore.xhall_mlfp_src)=1.6247 v(xdut.xcore.xhall_mln_src)=1.6248 v(xdut.xcore.xhall_mlp_src)=1.6248 v(xdut.xcore.xhall_mnb_src)=0.1199
+ v(xdut.xcore.xhall_mpib_src)=1.6204 v(xdut.xcore.xhall_mpnb_src)=1.6199 v(xdut.xcore.xhall_mtfn_src)=0.1194 v(xdut.xcore.xhall_mtfp_src)=0.1194 v(xdut.xcore.xhall_mtn_src)=0.11941 v(xdut.xcore.xhall_mtp_src)=0.11941
+ v(xdut.xcore.xhall_mtra_src)=0.11936 v(xdut.xcore.xhall_mtrb_src)=0.11936 v(xdut.xcore.xhall_mtsa_src)=0.11936 v(xdut.xcore.xhall_mtsb_src)=0.11936 v(xdut.xcore.xhall_nbias)=0.79545 v(xdut.xcore.xhall_ra)=0.47053
+ v(xdut.xcore.xhall_rb)=0.47007 v(xdut.xcore.xhall_sa)=0.47161 v(xdut.xcore.xhall_sb)=0.46859 v(xdut.xcore.xhall_sn)=0.48291 v(xdut.xcore.xhall_sp)=0.4844 v(xdut.xcore.xloss_mcm_src)=1.6191
+ v(xdut.xcore.xloss_mln_src)=1.6191 v(xdut.xcore.xloss_mlp_src)=1.6191 v(xdut.xcore.xloss_mnb_src)=0.11982 v(xdut.xcore.xloss_mpib_src)=1.6204 v(xdut.xcore.xloss_mpnb_src)=1.6199 v(xdut.xcore.xloss_mtra_src)=0.1193
+ v(xdut.xcore.xloss_mtrb_src)=0.1193 v(xdut.xcore.xloss_mtsa_src)=0.11929 v(xdut.xcore.xloss_mtsb_src)=0.11929 v(xdut.xcore.xloss_mtsn_src)=0.11934 v(xdut.xcore.xloss_mtsp_src)=0.11934 v(xdut.xcore.xloss_nbias)=0.79534
+ v(xdut.xcore.xloss_ra)=0.47 v(xdut.xcore.xloss_rb)=0.47 v(xdut.xcore.xloss_sa)=0.46772 v(xdut.xcore.xloss_sb)=0.46771 v(xdut.xcore.xloss_sn)=0.49192 v(xdut.xcore.xloss_sp)=0.49192
+ v(xdut.xout.enb)=6.2204e-07 v(xdut.xout.fn1)=1.0014 v(xdut.xout.fn2)=0.99018 v(xdut.xout.fn3)=0.97891 v(xdut.xout.fp1)=0.99548 v(xdut.xout.fp2)=0.9862
+ v(xdut.xout.fp3)=0.97693 v(xdut.xout.sumn)=0.96764 v(xdut.xout.sump)=0.96765 v(xdut.xout.xcoil.an0)=0.98113 v(xdut.xout.xcoil.an1)=0.98051 v(xdut.xout.xcoil.an2)=0.97928
+ v(xdut.xout.xcoil.an3)=0.97681 v(xdut.xout.xcoil.an4)=0.97893 v(xdut.xout.xcoil.ap0)=0.98113 v(xdut.xout.xcoil.ap1)=0.98051 v(xdut.xout.xcoil.ap2)=0.97928 v(xdut.xout.xcoil.ap3)=0.97682
+ v(xdut.xout.xcoil.ap4)=0.97893 v(xdut.xout.xcoil.dump)=0.98175 v(xdut.xout.xcoil.fn1)=0.98192 v(xdut.xout.xcoil.fn2)=0.97716 v(xdut.xout.xcoil.fn3)=0.9724 v(xdut.xout.xcoil.fp1)=0.98193
+ v(xdut.xout.xcoil.fp2)=0.97717 v(xdut.xout.xcoil.fp3)=0.97241 v(xdut.xout.xcoil.gb0)=1.8 v(xdut.xout.xcoil.gb1)=1.8 v(xdut.xout.xcoil.gb2)=1.8 v(xdut.xout.xcoil.gb3)=6.2204e-07
+ v(xdut.xout.xcoil.gb4)=6.2204e-07 v(xdut.xout.xcoil.gb5)=1.8 v(xdut.xout.xcoil.ln0)=0.98175 v(xdut.xout.xcoil.ln1)=0.98174 v(xdut.xout.xcoil.ln2)=0.98174 v(xdut.xout.xcoil.ln3)=0.96767
+ v(xdut.xout.xcoil.ln4)=0.96768 v(xdut.xout.xcoil.ln5)=0.98176 v(xdut.xout.xcoil.lp0)=0.98175 v(xdut.xout.xcoil.lp1)=0.98174 v(xdut.xout.xcoil.lp2)=0.98174 v(xdut.xout.xcoil.lp3)=0.96768
+ v(xdut.xout.xcoil.lp4)=0.96769 v(xdut.xout.xcoil.lp5)=0.98176 v(xdut.xout.xcoil.ltn)=0.98175 v(xdut.xout.xcoil.ltp)=0.98175 v(xdut.xout.xcoil.mn0)=0.98144 v(xdut.xout.xcoil.mn1)=0.98113
+ v(xdut.xout.xcoil.mn2)=0.98051 v(xdut.xout.xcoil.mn3)=0.97224 v(xdut.xout.xcoil.mn4)=0.9733 v(xdut.xout.xcoil.mn5)=0.98422 v(xdut.xout.xcoil.mp0)=0.98144 v(xdut.xout.xcoil.mp1)=0.98113
+ v(xdut.xout.xcoil.mp2)=0.98051 v(xdut.xout.xcoil.mp3)=0.97225 v(xdut.xout.xcoil.mp4)=0.97331 v(xdut.xout.xcoil.mp5)=0.98422 v(xdut.xout.xcoil.mtn)=0.98144 v(xdut.xout.xcoil.mtp)=0.98144
+ v(xdut.xout.xcoil.xrfn1.rb)=0.98665 v(xdut.xout.xcoil.xrfn2.rb)=0.9819 v(xdut.xout.xcoil.xrfn3.rb)=0.97714 v(xdut.xout.xcoil.xrfn4.rb)=0.97238 v(xdut.xout.xcoil.xrfp1.rb)=0.98666 v(xdut.xout.xcoil.xrfp2.rb)=0.9819
+ v(xdut.xout.xcoil.xrfp3.rb)=0.97714 v(xdut.xout.xcoil.xrfp4.rb)=0.97239 v(xdut.xout.xcoil.xrln0a.rb)=0.98113 v(xdut.xout.xcoil.xrln0b.rb)=0.98144 v(xdut.xout.xcoil.xrln1a.rb)=0.98052 v(xdut.xout.xcoil.xrln1b.rb)=0.98113
+ v(xdut.xout.xcoil.xrln2a.rb)=0.97929 v(xdut.xout.xcoil.xrln2b.rb)=0.98052 v(xdut.xout.xcoil.xrln3a.rb)=0.97679 v(xdut.xout.xcoil.xrln3b.rb)=0.97222 v(xdut.xout.xcoil.xrln4a.rb)=0.9789 v(xdut.xout.xcoil.xrln4b.rb)=0.97327
+ v(xdut.xout.xcoil.xrln5a.rb)=0.98667 v(xdut.xout.xcoil.xrln5b.rb)=0.98421 v(xdut.xout.xcoil.xrlp0a.rb)=0.98113 v(xdut.xout.xcoil.xrlp0b.rb)=0.98144 v(xdut.xout.xcoil.xrlp1a.rb)=0.98052 v(xdut.xout.xcoil.xrlp1b.rb)=0.98113
+ v(xdut.xout.xcoil.xrlp2a.rb)=0.97929 v(xdut.xout.xcoil.xrlp2b.rb)=0.98052 v(xdut.xout.xcoil.xrlp3a.rb)=0.97679 v(xdut.xout.xcoil.xrlp3b.rb)=0.97222 v(xdut.xout.xcoil.xrlp4a.rb)=0.9789 v(xdut.xout.xcoil.xrlp4b.rb)=0.97328
+ v(xdut.xout.xcoil.xrlp5a.rb)=0.98667 v(xdut.xout.xcoil.xrlp5b.rb)=0.98421 v(xdut.xout.xcoil.xrsn1.rb)=0.98052 v(xdut.xout.xcoil.xrsn2.rb)=0.97929 v(xdut.xout.xcoil.xrsn3.rb)=0.97682 v(xdut.xout.xcoil.xrsn4.rb)=0.97891
+ v(xdut.xout.xcoil.xrsn5.rb)=0.98664 v(xdut.xout.xcoil.xrsp1.rb)=0.98052 v(xdut.xout.xcoil.xrsp2.rb)=0.97929 v(xdut.xout.xcoil.xrsp3.rb)=0.97683 v(xdut.xout.xcoil.xrsp4.rb)=0.97892 v(xdut.xout.xcoil.xrsp5.rb)=0.98664
+ v(xdut.xout.xcoil.xrtna.rb)=0.98113 v(xdut.xout.xcoil.xrtnb.rb)=0.98144 v(xdut.xout.xcoil.xrtpa.rb)=0.98113 v(xdut.xout.xcoil.xrtpb.rb)=0.98144 v(xdut.xout.xcore.cm)=1.0087 v(xdut.xout.xcore.cmd)=1.048
+ v(xdut.xout.xcore.nb)=0.75668 v(xdut.xout.xcore.tail)=0.38044 v(xdut.xout.xcore.tc)=0.34038 v(xdut.xout.xcore.xn)=1.1169 v(xdut.xout.xcore.xp)=1.1164 v(xdut.xout.xcore.xrsn.rb)=1.0048
+ v(xdut.xout.xcore.xrsp.rb)=1.0127 v(xdut.xout.xcore.xrzn.rb)=1.1169 v(xdut.xout.xcore.xrzp.rb)=1.1164 v(xdut.xout.xcore.zn)=1.1169 v(xdut.xout.xcore.zp)=1.1164 v(xdut.xout.xhall.an0)=0.94688
+ v(xdut.xout.xhall.an1)=0.94867 v(xdut.xout.xhall.an2)=0.95226 v(xdut.xout.xhall.an3)=0.94817 v(xdut.xout.xhall.an4)=0.94562 v(xdut.xout.xhall.ap0)=0.947 v(xdut.xout.xhall.ap1)=0.94892
+ v(xdut.xout.xhall.ap2)=0.95277 v(xdut.xout.xhall.ap3)=0.94917 v(xdut.xout.xhall.ap4)=0.94761 v(xdut.xout.xhall.dump)=0.94508 v(xdut.xout.xhall.fn1)=0.94095 v(xdut.xout.xhall.fn2)=0.94985
+ v(xdut.xout.xhall.fn3)=0.95875 v(xdut.xout.xhall.fp1)=0.94395 v(xdut.xout.xhall.fp2)=0.95185 v(xdut.xout.xhall.fp3)=0.95975 v(xdut.xout.xhall.gb0)=1.8 v(xdut.xout.xhall.gb1)=1.8
+ v(xdut.xout.xhall.gb2)=6.2204e-07 v(xdut.xout.xhall.gb3)=1.8 v(xdut.xout.xhall.gb4)=6.2204e-07 v(xdut.xout.xhall.gb5)=1.8 v(xdut.xout.xhall.ln0)=0.94508 v(xdut.xout.xhall.ln1)=0.94509
+ v(xdut.xout.xhall.ln2)=0.9676 v(xdut.xout.xhall.ln3)=0.94509 v(xdut.xout.xhall.ln4)=0.96758 v(xdut.xout.xhall.ln5)=0.94504 v(xdut.xout.xhall.lp0)=0.94508 v(xdut.xout.xhall.lp1)=0.94509
+ v(xdut.xout.xhall.lp2)=0.96761 v(xdut.xout.xhall.lp3)=0.94509 v(xdut.xout.xhall.lp4)=0.96759 v(xdut.xout.xhall.lp5)=0.94505 v(xdut.xout.xhall.ltn)=0.94508 v(xdut.xout.xhall.ltp)=0.94508
+ v(xdut.xout.xhall.mn0)=0.94598 v(xdut.xout.xhall.mn1)=0.94688 v(xdut.xout.xhall.mn2)=0.95993 v(xdut.xout.xhall.mn3)=0.94663 v(xdut.xout.xhall.mn4)=0.9566 v(xdut.xout.xhall.mn5)=0.93855
+ v(xdut.xout.xhall.mp0)=0.94604 v(xdut.xout.xhall.mp1)=0.94701 v(xdut.xout.xhall.mp2)=0.96019 v(xdut.xout.xhall.mp3)=0.94713 v(xdut.xout.xhall.mp4)=0.9576 v(xdut.xout.xhall.mp5)=0.94055
+ v(xdut.xout.xhall.mtn)=0.94598 v(xdut.xout.xhall.mtp)=0.94604 v(xdut.xout.xhall.xrfn1.rb)=0.9321 v(xdut.xout.xhall.xrfn2.rb)=0.941 v(xdut.xout.xhall.xrfn3.rb)=0.9499 v(xdut.xout.xhall.xrfn4.rb)=0.95879
+ v(xdut.xout.xhall.xrfp1.rb)=0.93609 v(xdut.xout.xhall.xrfp2.rb)=0.94399 v(xdut.xout.xhall.xrfp3.rb)=0.95189 v(xdut.xout.xhall.xrfp4.rb)=0.95979 v(xdut.xout.xhall.xrln0a.rb)=0.94687 v(xdut.xout.xhall.xrln0b.rb)=0.94598
+ v(xdut.xout.xhall.xrln1a.rb)=0.94866 v(xdut.xout.xhall.xrln1b.rb)=0.94687 v(xdut.xout.xhall.xrln2a.rb)=0.95231 v(xdut.xout.xhall.xrln2b.rb)=0.95997 v(xdut.xout.xhall.xrln3a.rb)=0.94816 v(xdut.xout.xhall.xrln3b.rb)=0.94662
+ v(xdut.xout.xhall.xrln4a.rb)=0.94568 v(xdut.xout.xhall.xrln4b.rb)=0.95666 v(xdut.xout.xhall.xrln5a.rb)=0.93209 v(xdut.xout.xhall.xrln5b.rb)=0.93858 v(xdut.xout.xhall.xrlp0a.rb)=0.947 v(xdut.xout.xhall.xrlp0b.rb)=0.94604
+ v(xdut.xout.xhall.xrlp1a.rb)=0.94891 v(xdut.xout.xhall.xrlp1b.rb)=0.947 v(xdut.xout.xhall.xrlp2a.rb)=0.95281 v(xdut.xout.xhall.xrlp2b.rb)=0.96023 v(xdut.xout.xhall.xrlp3a.rb)=0.94916 v(xdut.xout.xhall.xrlp3b.rb)=0.94712
+ v(xdut.xout.xhall.xrlp4a.rb)=0.94767 v(xdut.xout.xhall.xrlp4b.rb)=0.95766 v(xdut.xout.xhall.xrlp5a.rb)=0.93607 v(xdut.xout.xhall.xrlp5b.rb)=0.94057 v(xdut.xout.xhall.xrsn1.rb)=0.94866 v(xdut.xout.xhall.xrsn2.rb)=0.95224
+ v(xdut.xout.xhall.xrsn3.rb)=0.94819 v(xdut.xout.xhall.xrsn4.rb)=0.94563 v(xdut.xout.xhall.xrsn5.rb)=0.93213 v(xdut.xout.xhall.xrsp1.rb)=0.94891 v(xdut.xout.xhall.xrsp2.rb)=0.95275 v(xdut.xout.xhall.xrsp3.rb)=0.94919
+ v(xdut.xout.xhall.xrsp4.rb)=0.94762 v(xdut.xout.xhall.xrsp5.rb)=0.93611 v(xdut.xout.xhall.xrtna.rb)=0.94687 v(xdut.xout.xhall.xrtnb.rb)=0.94598 v(xdut.xout.xhall.xrtpa.rb)=0.947 v(xdut.xout.xhall.xrtpb.rb)=0.94604
+ v(xdut.xout.xoffset.bus)=0.96766 v(xdut.xout.xoffset.g0)=1.8 v(xdut.xout.xoffset.g1)=1.8 v(xdut.xout.xoffset.g2)=1.8 v(xdut.xout.xoffset.g3)=1.8 v(xdut.xout.xoffset.g4)=1.8
+ v(xdut.xout.xoffset.g5)=1.8 v(xdut.xout.xoffset.g6)=1.8 v(xdut.xout.xoffset.lbus)=0.96765 v(xdut.xout.xoffset.nd)=0.68054 v(xdut.xout.xoffset.ob0)=1.8 v(xdut.xout.xoffset.ob1)=1.8
+ v(xdut.xout.xoffset.ob2)=1.8 v(xdut.xout.xoffset.ob3)=1.8 v(xdut.xout.xoffset.ob4)=1.8 v(xdut.xout.xoffset.ob5)=1.8 v(xdut.xout.xoffset.ob6)=1.8 v(xdut.xout.xoffset.ob7)=1.8
+ v(xdut.xout.xoffset.vg)=0.89966 v(xdut.xout.xoffset.vgs)=1.79 v(xdut.xout.xoffset.xrpd.rb)=1.7998 v(xdut.xout.xrfn1.rb)=1.0126 v(xdut.xout.xrfn2.rb)=1.0014 v(xdut.xout.xrfn3.rb)=0.99011
+ v(xdut.xout.xrfn4.rb)=0.97884 v(xdut.xout.xrfp1.rb)=1.0047 v(xdut.xout.xrfp2.rb)=0.99542 v(xdut.xout.xrfp3.rb)=0.98615 v(xdut.xout.xrfp4.rb)=0.97687

* Operating point of the channel fixture at tt, as nodesets
* Written by benches/nodesets.py from the idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* From these ngspice reaches the operating point in a few Newton iterations, where a
* few levels alone left it to gmin stepping at most corners and mismatch samples.
.nodeset v(xdut.cm_cin)=0.95926 v(xdut.cm_hall)=0.96189 v(xdut.cm_loss)=0.95991 v(xdut.cm_out)=1.0296 v(xdut.gn)=0.99934 v(xdut.gp)=0.99934
+ v(xdut.ib_cin)=0.96196 v(xdut.ib_cin_y)=1.8 v(xdut.ib_dac)=1.017 v(xdut.ib_dac_y)=1.8 v(xdut.ib_hall)=0.96196 v(xdut.ib_hall_y)=1.8
+ v(xdut.ib_loss)=0.96196 v(xdut.ib_loss_y)=1.8 v(xdut.ib_out)=1.017 v(xdut.ib_out_y)=1.8 v(xdut.vcm)=0.99934 v(xdut.vcm_y)=0.06659
+ v(xdut.vcn)=0.98666 v(xdut.vcp)=0.98667 v(xdut.vhn)=0.93185 v(xdut.vhp)=0.93584 v(xdut.xbias.anyon)=1.8 v(xdut.xbias.enb)=6.2204e-07
+ v(xdut.xbias.enb_y)=1.8 v(xdut.xbias.irefi)=0.82162 v(xdut.xbias.n1)=0.44804 v(xdut.xbias.n1y)=3.4707e-09 v(xdut.xbias.n2)=0.44804 v(xdut.xbias.n2y)=3.4707e-09
+ v(xdut.xbias.n3)=0.44804 v(xdut.xbias.n3y)=3.4707e-09 v(xdut.xbias.n4)=0.44835 v(xdut.xbias.n4y)=3.4959e-09 v(xdut.xbias.n5)=0.44835 v(xdut.xbias.n6)=0.44835
+ v(xdut.xbias.n6y)=3.4959e-09 v(xdut.xbias.na)=0.45981 v(xdut.xbias.noro)=0.36121 v(xdut.xbias.nr)=0.075947 v(xdut.xbias.nref)=0.44676 v(xdut.xbias.ns1)=0.090179
+ v(xdut.xbias.ns1y)=2.4192e-09 v(xdut.xbias.ns2)=0.090179 v(xdut.xbias.ns2y)=2.4192e-09 v(xdut.xbias.ns3)=0.090179 v(xdut.xbias.ns3y)=2.4192e-09 v(xdut.xbias.nsd)=0.7935
+ v(xdut.xbias.nsds)=0.090874 v(xdut.xbias.nsds1)=0.090874 v(xdut.xbias.nsds2)=0.090874 v(xdut.xbias.nvd)=0.60541 v(xdut.xbias.nvdy)=0.066589 v(xdut.xbias.offall)=3.4204e-07
+ v(xdut.xbias.pg)=0.938 v(xdut.xbias.vcasn)=1.26 v(xdut.xbias.vcasn_x)=1.26 v(xdut.xbias.vcasn_y)=1.3025e-07 v(xdut.xbias.vks)=0.013704 v(xdut.xbias.vpb)=1.017
+ v(xdut.xbias.vpb_x)=1.017 v(xdut.xbias.vpb_y)=1.8 v(xdut.xbias.vsu)=0.0040155 v(xdut.xbias.xrb.rb)=0.0737 v(xdut.xbias.xrdsh.rb)=0.090123 v(xdut.xbias.xrdsh1.rb)=0.090123
+ v(xdut.xbias.xrdsh2.rb)=0.090123 v(xdut.xbias.xrs1.rb)=0.089434 v(xdut.xbias.xrs1y.rb)=2.3992e-09 v(xdut.xbias.xrs2.rb)=0.089434 v(xdut.xbias.xrs2y.rb)=2.3992e-09 v(xdut.xbias.xrs3.rb)=0.089434
+ v(xdut.xbias.xrs3y.rb)=2.3992e-09 v(xdut.xbias.xrv.rb)=0.99635 v(xdut.xbias.xrvy.rb)=0.06659 v(xdut.xclamp.an)=0.99934 v(xdut.xclamp.ap)=0.99934 v(xdut.xclamp.dfn)=0.99933
+ v(xdut.xclamp.dfp)=0.99933 v(xdut.xclamp.xdfn0.a1)=0.99934 v(xdut.xclamp.xdfn1.a1)=0.99933 v(xdut.xclamp.xdfp0.a1)=0.99934 v(xdut.xclamp.xdfp1.a1)=0.99933 v(xdut.xclamp.xdnn.a1)=2.5014e-12
+ v(xdut.xclamp.xdnp.a1)=2.5014e-12 v(xdut.xclamp.xdpn.a1)=0.99934 v(xdut.xclamp.xdpp.a1)=0.99934 v(xdut.xclamp.xr1n.rb)=0.99934 v(xdut.xclamp.xr1p.rb)=0.99934 v(xdut.xclamp.xr2n.rb)=0.99934
+ v(xdut.xclamp.xr2p.rb)=0.99934 v(xdut.xcore.cbn)=-1.0338e-50 v(xdut.xcore.cbp)=-1.0338e-50 v(xdut.xcore.net_102_02_173_025)=1.7397 v(xdut.xcore.net_104_28_173_025)=1.6794 v(xdut.xcore.net_110_2_173_025)=1.7397
+ v(xdut.xcore.net_112_46_173_025)=1.6794 v(xdut.xcore.net_118_38_149_77)=0.46885 v(xdut.xcore.net_11_160_34)=0.49165 v(xdut.xcore.net_123_149_77)=0.46885 v(xdut.xcore.net_127_62_172_875)=0.059911 v(xdut.xcore.net_12_61_160_34)=0.49181
+ v(xdut.xcore.net_133_54_172_875)=0.059648 v(xdut.xcore.net_139_46_172_875)=0.05965 v(xdut.xcore.net_145_38_172_875)=0.059648 v(xdut.xcore.net_151_3_172_875)=0.05965 v(xdut.xcore.net_160_88_173_025)=1.74 v(xdut.xcore.net_163_14_173_025)=1.6799
+ v(xdut.xcore.net_169_06_154_525)=1.7095 v(xdut.xcore.net_174_98_162_16)=0.99934 v(xdut.xcore.net_176_59_162_16)=0.99934 v(xdut.xcore.net_178_2_162_16)=0.99934 v(xdut.xcore.net_182_82_162_16)=0.99934 v(xdut.xcore.net_184_43_162_16)=0.99934
+ v(xdut.xcore.net_186_04_162_16)=0.99934 v(xdut.xcore.net_1_34_160_34)=0.49181 v(xdut.xcore.net_23_46_139_86)=0.46883 v(xdut.xcore.net_28_08_139_86)=0.46883 v(xdut.xcore.net_2_95_160_34)=0.49002 v(xdut.xcore.net_43_68_172_875)=0.059677
+ v(xdut.xcore.net_49_6_172_875)=0.059679 v(xdut.xcore.net_4_56_160_34)=0.49056 v(xdut.xcore.net_55_52_172_875)=0.059677 v(xdut.xcore.net_61_44_172_875)=0.059679 v(xdut.xcore.net_67_36_172_875)=0.059671 v(xdut.xcore.net_6_17_160_34)=0.49181
+ v(xdut.xcore.net_73_28_172_875)=0.059671 v(xdut.xcore.net_7_78_160_34)=0.49181 v(xdut.xcore.net_90_18_154_525)=1.71 v(xdut.xcore.net_96_1_154_525)=1.7093 v(xdut.xcore.net_9_39_160_34)=0.4911 v(xdut.xcore.net_n0_27_160_34)=0.49181
+ v(xdut.xcore.net_n105_28_98_22)=1.7416 v(xdut.xcore.net_n107_54_98_22)=1.6831 v(xdut.xcore.net_n113_46_98_22)=1.7416 v(xdut.xcore.net_n115_72_98_22)=1.6831 v(xdut.xcore.net_n13_93_141_645)=0.4828 v(xdut.xcore.net_n16_19_141_645)=0.48365
+ v(xdut.xcore.net_n1_88_160_34)=0.48948 v(xdut.xcore.net_n25_42_98_22)=0.47088 v(xdut.xcore.net_n30_04_98_22)=0.46914 v(xdut.xcore.net_n46_94_98_22)=0.059681 v(xdut.xcore.net_n52_86_98_22)=0.05968 v(xdut.xcore.net_n58_78_98_22)=0.059678
+ v(xdut.xcore.net_n64_7_98_22)=0.059679 v(xdut.xcore.net_n70_62_98_22)=0.059698 v(xdut.xcore.net_n76_54_98_22)=0.059701 v(xdut.xcore.net_n93_44_98_22)=1.71 v(xdut.xcore.net_n99_36_98_22)=1.7101 v(xdut.xcore.x102.x0.rb)=0.46998
+ v(xdut.xcore.x114.x0.rb)=0.47048 v(xdut.xcore.x123.rb)=0.4828 v(xdut.xcore.x13.rb)=0.060392 v(xdut.xcore.x132.x0.rb)=0 v(xdut.xcore.x135.x0.rb)=0.49181 v(xdut.xcore.x137.rb)=0.060416
+ v(xdut.xcore.x138.x0.rb)=0 v(xdut.xcore.x153.rb)=1.7115 v(xdut.xcore.x167.x0.rb)=0.46881 v(xdut.xcore.x172.rb)=0.060425 v(xdut.xcore.x175.rb)=0.0007453 v(xdut.xcore.x177.rb)=0.060416
+ v(xdut.xcore.x18.rb)=0.4828 v(xdut.xcore.x184.rb)=1.6233 v(xdut.xcore.x19.x0.rb)=0.99934 v(xdut.xcore.x190.x0.rb)=0.99934 v(xdut.xcore.x191.rb)=0.0059608 v(xdut.xcore.x194.rb)=1.6207
+ v(xdut.xcore.x195.rb)=0.00074527 v(xdut.xcore.x20.x0.rb)=0.49181 v(xdut.xcore.x201.rb)=0.00074519 v(xdut.xcore.x208.x0.rb)=0.99934 v(xdut.xcore.x213.rb)=0.0007453 v(xdut.xcore.x217.rb)=0.00074519
+ v(xdut.xcore.x218.rb)=0.060424 v(xdut.xcore.x222.rb)=1.6217 v(xdut.xcore.x224.x0.rb)=0.49181 v(xdut.xcore.x225.x0.rb)=0.49056 v(xdut.xcore.x227.x0.rb)=0.49001 v(xdut.xcore.x228.rb)=1.6802
+ v(xdut.xcore.x229.rb)=0.0059608 v(xdut.xcore.x234.x0.rb)=0.46989 v(xdut.xcore.x237.rb)=1.6206 v(xdut.xcore.x243.rb)=0.0007449 v(xdut.xcore.x244.rb)=1.6839 v(xdut.xcore.x247.rb)=0.060392
+ v(xdut.xcore.x25.rb)=0.0007453 v(xdut.xcore.x252.rb)=0.00074527 v(xdut.xcore.x253.rb)=1.6199 v(xdut.xcore.x255.x0.rb)=0.99934 v(xdut.xcore.x258.rb)=0.060424 v(xdut.xcore.x26.x0.rb)=0.49181
+ v(xdut.xcore.x260.rb)=0.060395 v(xdut.xcore.x262.x0.rb)=0.49181 v(xdut.xcore.x263.rb)=1.6254 v(xdut.xcore.x27.x0.rb)=0.46913 v(xdut.xcore.x270.x0.rb)=0.46883 v(xdut.xcore.x274.rb)=0.00074493
+ v(xdut.xcore.x276.rb)=0 v(xdut.xcore.x284.rb)=1.6307 v(xdut.xcore.x292.x0.rb)=0.46881 v(xdut.xcore.x293.rb)=1.6214 v(xdut.xcore.x298.x0.rb)=0.49218 v(xdut.xcore.x3.rb)=1.6802
+ v(xdut.xcore.x30.x0.rb)=0.46883 v(xdut.xcore.x301.rb)=0 v(xdut.xcore.x305.x0.rb)=0.48947 v(xdut.xcore.x307.rb)=1.7405 v(xdut.xcore.x312.rb)=0.0014965 v(xdut.xcore.x317.rb)=0.0059608
+ v(xdut.xcore.x320.rb)=0.0007449 v(xdut.xcore.x322.rb)=0.00074532 v(xdut.xcore.x323.x0.rb)=0.99934 v(xdut.xcore.x331.rb)=0.060422 v(xdut.xcore.x332.rb)=0.060422 v(xdut.xcore.x340.x0.rb)=0.47089
+ v(xdut.xcore.x357.x0.rb)=0.46998 v(xdut.xcore.x36.x0.rb)=0 v(xdut.xcore.x367.x0.rb)=0 v(xdut.xcore.x369.rb)=0.060443 v(xdut.xcore.x374.rb)=0.060395 v(xdut.xcore.x376.rb)=1.711
+ v(xdut.xcore.x377.rb)=1.7407 v(xdut.xcore.x378.x0.rb)=0.99934 v(xdut.xcore.x379.rb)=0.00074819 v(xdut.xcore.x385.rb)=1.7115 v(xdut.xcore.x391.x0.rb)=0.49164 v(xdut.xcore.x394.x0.rb)=0.99934
+ v(xdut.xcore.x395.rb)=0.00074553 v(xdut.xcore.x396.x0.rb)=0 v(xdut.xcore.x398.rb)=1.6307 v(xdut.xcore.x415.rb)=1.6839 v(xdut.xcore.x416.rb)=0.060446 v(xdut.xcore.x419.rb)=1.6233
+ v(xdut.xcore.x424.rb)=1.6233 v(xdut.xcore.x430.rb)=1.7116 v(xdut.xcore.x445.rb)=0.00074557 v(xdut.xcore.x448.x0.rb)=0.49181 v(xdut.xcore.x45.rb)=1.6249 v(xdut.xcore.x454.rb)=0.00074531
+ v(xdut.xcore.x459.rb)=0.060425 v(xdut.xcore.x46.rb)=0.48367 v(xdut.xcore.x460.rb)=0.0014965 v(xdut.xcore.x461.rb)=1.7423 v(xdut.xcore.x463.rb)=0.00074493 v(xdut.xcore.x465.rb)=1.6807
+ v(xdut.xcore.x466.rb)=0 v(xdut.xcore.x472.rb)=1.6202 v(xdut.xcore.x473.rb)=0.060659 v(xdut.xcore.x474.x0.rb)=0.47 v(xdut.xcore.x476.rb)=0.060426 v(xdut.xcore.x482.x0.rb)=0.46989
+ v(xdut.xcore.x488.rb)=0.005961 v(xdut.xcore.x490.rb)=0.00074528 v(xdut.xcore.x493.rb)=1.6254 v(xdut.xcore.x51.rb)=1.6214 v(xdut.xcore.x56.rb)=1.7108 v(xdut.xcore.x58.rb)=1.7423
+ v(xdut.xcore.x77.x0.rb)=0.99934 v(xdut.xcore.x83.rb)=1.6199 v(xdut.xcore.x88.rb)=0.060423 v(xdut.xcore.x90.x0.rb)=0.4911 v(xdut.xcore.x92.rb)=1.7405 v(xdut.xcore.x94.rb)=1.6249
+ v(xdut.xcore.x96.rb)=0.48293 v(xdut.xcore.xbank_hall_bn0)=7.3903e-41 v(xdut.xcore.xbank_hall_bn1)=-5.4905e-40 v(xdut.xcore.xbank_hall_bn2)=3.231e-40 v(xdut.xcore.xbank_hall_bn3)=6.5129e-61 v(xdut.xcore.xbank_hall_bp0)=7.3903e-41
+ v(xdut.xcore.xbank_hall_bp1)=-5.4905e-40 v(xdut.xcore.xbank_hall_bp2)=3.231e-40 v(xdut.xcore.xbank_hall_bp3)=6.5129e-61 v(xdut.xcore.xcin_mcm_src)=1.6187 v(xdut.xcore.xcin_mln_src)=1.6189 v(xdut.xcore.xcin_mlp_src)=1.6189
+ v(xdut.xcore.xcin_mnb_src)=0.1199 v(xdut.xcore.xcin_mpib_src)=1.6203 v(xdut.xcore.xcin_mpnb_src)=1.6199 v(xdut.xcore.xcin_mtn_src)=0.11941 v(xdut.xcore.xcin_mtp_src)=0.11941 v(xdut.xcore.xcin_mtra_src)=0.11936
+ v(xdut.xcore.xcin_mtrb_src)=0.11936 v(xdut.xcore.xcin_mtsa_src)=0.11935 v(xdut.xcore.xcin_mtsb_src)=0.11935 v(xdut.xcore.xcin_nbias)=0.79545 v(xdut.xcore.xcin_ra)=0.46991 v(xdut.xcore.xcin_rb)=0.46991
+ v(xdut.xcore.xcin_sa)=0.46775 v(xdut.xcore.xcin_sb)=0.46774 v(xdut.xcore.xcin_sn)=0.4828 v(xdut.xcore.xcin_sp)=0.4828 v(xdut.xcore.xhall_fn)=0.49219 v(xdut.xcore.xhall_fp)=0.48894
+ v(xdut.xcore.xhall_mcm_src)=1.6202 v(xdut.xcore.xhall_mlfn_src)=1.6247 v(xdut.xcore.xhall_mlfp_src)=1.6247 v(xdut.xcore.xhall_mln_src)=1.6248 v(xdut.xcore.xhall_mlp_src)=1.6249 v(xdut.xcore.xhall_mnb_src)=0.1199
+ v(xdut.xcore.xhall_mpib_src)=1.6203 v(xdut.xcore.xhall_mpnb_src)=1.6199 v(xdut.xcore.xhall_mtfn_src)=0.1194 v(xdut.xcore.xhall_mtfp_src)=0.1194 v(xdut.xcore.xhall_mtn_src)=0.11941 v(xdut.xcore.xhall_mtp_src)=0.11941
+ v(xdut.xcore.xhall_mtra_src)=0.11936 v(xdut.xcore.xhall_mtrb_src)=0.11936 v(xdut.xcore.xhall_mtsa_src)=0.11936 v(xdut.xcore.xhall_mtsb_src)=0.11936 v(xdut.xcore.xhall_nbias)=0.79545 v(xdut.xcore.xhall_ra)=0.47048
+ v(xdut.xcore.xhall_rb)=0.47002 v(xdut.xcore.xhall_sa)=0.47129 v(xdut.xcore.xhall_sb)=0.46827 v(xdut.xcore.xhall_sn)=0.48291 v(xdut.xcore.xhall_sp)=0.48439 v(xdut.xcore.xloss_mcm_src)=1.6191
+ v(xdut.xcore.xloss_mln_src)=1.6191 v(xdut.xcore.xloss_mlp_src)=1.6191 v(xdut.xcore.xloss_mnb_src)=0.11982 v(xdut.xcore.xloss_mpib_src)=1.6203 v(xdut.xcore.xloss_mpnb_src)=1.6199 v(xdut.xcore.xloss_mtra_src)=0.1193
+ v(xdut.xcore.xloss_mtrb_src)=0.1193 v(xdut.xcore.xloss_mtsa_src)=0.1193 v(xdut.xcore.xloss_mtsb_src)=0.1193 v(xdut.xcore.xloss_mtsn_src)=0.11934 v(xdut.xcore.xloss_mtsp_src)=0.11934 v(xdut.xcore.xloss_nbias)=0.79534
+ v(xdut.xcore.xloss_ra)=0.47 v(xdut.xcore.xloss_rb)=0.46999 v(xdut.xcore.xloss_sa)=0.4677 v(xdut.xcore.xloss_sb)=0.4677 v(xdut.xcore.xloss_sn)=0.49181 v(xdut.xcore.xloss_sp)=0.49181
+ v(xdut.xout.enb)=6.2204e-07 v(xdut.xout.fn1)=1.0014 v(xdut.xout.fn2)=0.99013 v(xdut.xout.fn3)=0.97884 v(xdut.xout.fp1)=0.99545 v(xdut.xout.fp2)=0.98616
+ v(xdut.xout.fp3)=0.97686 v(xdut.xout.sumn)=0.96755 v(xdut.xout.sump)=0.96756 v(xdut.xout.xcoil.an0)=0.98109 v(xdut.xout.xcoil.an1)=0.98047 v(xdut.xout.xcoil.an2)=0.97923
+ v(xdut.xout.xcoil.an3)=0.97676 v(xdut.xout.xcoil.an4)=0.97888 v(xdut.xout.xcoil.ap0)=0.98109 v(xdut.xout.xcoil.ap1)=0.98047 v(xdut.xout.xcoil.ap2)=0.97924 v(xdut.xout.xcoil.ap3)=0.97676
+ v(xdut.xout.xcoil.ap4)=0.97888 v(xdut.xout.xcoil.dump)=0.98171 v(xdut.xout.xcoil.fn1)=0.98189 v(xdut.xout.xcoil.fn2)=0.97711 v(xdut.xout.xcoil.fn3)=0.97233 v(xdut.xout.xcoil.fp1)=0.98189
+ v(xdut.xout.xcoil.fp2)=0.97711 v(xdut.xout.xcoil.fp3)=0.97234 v(xdut.xout.xcoil.gb0)=1.8 v(xdut.xout.xcoil.gb1)=1.8 v(xdut.xout.xcoil.gb2)=1.8 v(xdut.xout.xcoil.gb3)=6.2204e-07
+ v(xdut.xout.xcoil.gb4)=6.2204e-07 v(xdut.xout.xcoil.gb5)=1.8 v(xdut.xout.xcoil.ln0)=0.98171 v(xdut.xout.xcoil.ln1)=0.98171 v(xdut.xout.xcoil.ln2)=0.98171 v(xdut.xout.xcoil.ln3)=0.96758
+ v(xdut.xout.xcoil.ln4)=0.96758 v(xdut.xout.xcoil.ln5)=0.98173 v(xdut.xout.xcoil.lp0)=0.98171 v(xdut.xout.xcoil.lp1)=0.98171 v(xdut.xout.xcoil.lp2)=0.98171 v(xdut.xout.xcoil.lp3)=0.96759
+ v(xdut.xout.xcoil.lp4)=0.96759 v(xdut.xout.xcoil.lp5)=0.98173 v(xdut.xout.xcoil.ltn)=0.98171 v(xdut.xout.xcoil.ltp)=0.98171 v(xdut.xout.xcoil.mn0)=0.9814 v(xdut.xout.xcoil.mn1)=0.98109
+ v(xdut.xout.xcoil.mn2)=0.98047 v(xdut.xout.xcoil.mn3)=0.97217 v(xdut.xout.xcoil.mn4)=0.97323 v(xdut.xout.xcoil.mn5)=0.98419 v(xdut.xout.xcoil.mp0)=0.9814 v(xdut.xout.xcoil.mp1)=0.98109
+ v(xdut.xout.xcoil.mp2)=0.98047 v(xdut.xout.xcoil.mp3)=0.97217 v(xdut.xout.xcoil.mp4)=0.97324 v(xdut.xout.xcoil.mp5)=0.9842 v(xdut.xout.xcoil.mtn)=0.9814 v(xdut.xout.xcoil.mtp)=0.9814
+ v(xdut.xout.xcoil.xrfn1.rb)=0.98664 v(xdut.xout.xcoil.xrfn2.rb)=0.98186 v(xdut.xout.xcoil.xrfn3.rb)=0.97708 v(xdut.xout.xcoil.xrfn4.rb)=0.9723 v(xdut.xout.xcoil.xrfp1.rb)=0.98664 v(xdut.xout.xcoil.xrfp2.rb)=0.98187
+ v(xdut.xout.xcoil.xrfp3.rb)=0.97709 v(xdut.xout.xcoil.xrfp4.rb)=0.97231 v(xdut.xout.xcoil.xrln0a.rb)=0.98109 v(xdut.xout.xcoil.xrln0b.rb)=0.9814 v(xdut.xout.xcoil.xrln1a.rb)=0.98048 v(xdut.xout.xcoil.xrln1b.rb)=0.98109
+ v(xdut.xout.xcoil.xrln2a.rb)=0.97924 v(xdut.xout.xcoil.xrln2b.rb)=0.98048 v(xdut.xout.xcoil.xrln3a.rb)=0.97673 v(xdut.xout.xcoil.xrln3b.rb)=0.97214 v(xdut.xout.xcoil.xrln4a.rb)=0.97885 v(xdut.xout.xcoil.xrln4b.rb)=0.9732
+ v(xdut.xout.xcoil.xrln5a.rb)=0.98665 v(xdut.xout.xcoil.xrln5b.rb)=0.98418 v(xdut.xout.xcoil.xrlp0a.rb)=0.98109 v(xdut.xout.xcoil.xrlp0b.rb)=0.9814 v(xdut.xout.xcoil.xrlp1a.rb)=0.98048 v(xdut.xout.xcoil.xrlp1b.rb)=0.98109
+ v(xdut.xout.xcoil.xrlp2a.rb)=0.97924 v(xdut.xout.xcoil.xrlp2b.rb)=0.98048 v(xdut.xout.xcoil.xrlp3a.rb)=0.97674 v(xdut.xout.xcoil.xrlp3b.rb)=0.97215 v(xdut.xout.xcoil.xrlp4a.rb)=0.97885 v(xdut.xout.xcoil.xrlp4b.rb)=0.97321
+ v(xdut.xout.xcoil.xrlp5a.rb)=0.98665 v(xdut.xout.xcoil.xrlp5b.rb)=0.98418 v(xdut.xout.xcoil.xrsn1.rb)=0.98048 v(xdut.xout.xcoil.xrsn2.rb)=0.97924 v(xdut.xout.xcoil.xrsn3.rb)=0.97677 v(xdut.xout.xcoil.xrsn4.rb)=0.97887
+ v(xdut.xout.xcoil.xrsn5.rb)=0.98662 v(xdut.xout.xcoil.xrsp1.rb)=0.98048 v(xdut.xout.xcoil.xrsp2.rb)=0.97924 v(xdut.xout.xcoil.xrsp3.rb)=0.97677 v(xdut.xout.xcoil.xrsp4.rb)=0.97887 v(xdut.xout.xcoil.xrsp5.rb)=0.98663
+ v(xdut.xout.xcoil.xrtna.rb)=0.98109 v(xdut.xout.xcoil.xrtnb.rb)=0.9814 v(xdut.xout.xcoil.xrtpa.rb)=0.98109 v(xdut.xout.xcoil.xrtpb.rb)=0.9814 v(xdut.xout.xcore.cm)=1.0087 v(xdut.xout.xcore.cmd)=1.048
+ v(xdut.xout.xcore.nb)=0.75668 v(xdut.xout.xcore.tail)=0.38036 v(xdut.xout.xcore.tc)=0.34038 v(xdut.xout.xcore.xn)=1.1169 v(xdut.xout.xcore.xp)=1.1164 v(xdut.xout.xcore.xrsn.rb)=1.0048
+ v(xdut.xout.xcore.xrsp.rb)=1.0127 v(xdut.xout.xcore.xrzn.rb)=1.1169 v(xdut.xout.xcore.xrzp.rb)=1.1164 v(xdut.xout.xcore.zn)=1.1169 v(xdut.xout.xcore.zp)=1.1164 v(xdut.xout.xhall.an0)=0.94672
+ v(xdut.xout.xhall.an1)=0.94852 v(xdut.xout.xhall.an2)=0.95212 v(xdut.xout.xhall.an3)=0.94801 v(xdut.xout.xhall.an4)=0.94546 v(xdut.xout.xhall.ap0)=0.94684 v(xdut.xout.xhall.ap1)=0.94877
+ v(xdut.xout.xhall.ap2)=0.95263 v(xdut.xout.xhall.ap3)=0.94901 v(xdut.xout.xhall.ap4)=0.94745 v(xdut.xout.xhall.dump)=0.94491 v(xdut.xout.xhall.fn1)=0.94078 v(xdut.xout.xhall.fn2)=0.9497
+ v(xdut.xout.xhall.fn3)=0.95863 v(xdut.xout.xhall.fp1)=0.94377 v(xdut.xout.xhall.fp2)=0.9517 v(xdut.xout.xhall.fp3)=0.95963 v(xdut.xout.xhall.gb0)=1.8 v(xdut.xout.xhall.gb1)=1.8
+ v(xdut.xout.xhall.gb2)=6.2204e-07 v(xdut.xout.xhall.gb3)=1.8 v(xdut.xout.xhall.gb4)=6.2204e-07 v(xdut.xout.xhall.gb5)=1.8 v(xdut.xout.xhall.ln0)=0.94492 v(xdut.xout.xhall.ln1)=0.94492
+ v(xdut.xout.xhall.ln2)=0.96751 v(xdut.xout.xhall.ln3)=0.94492 v(xdut.xout.xhall.ln4)=0.96749 v(xdut.xout.xhall.ln5)=0.94487 v(xdut.xout.xhall.lp0)=0.94492 v(xdut.xout.xhall.lp1)=0.94493
+ v(xdut.xout.xhall.lp2)=0.96752 v(xdut.xout.xhall.lp3)=0.94493 v(xdut.xout.xhall.lp4)=0.9675 v(xdut.xout.xhall.lp5)=0.94488 v(xdut.xout.xhall.ltn)=0.94492 v(xdut.xout.xhall.ltp)=0.94492
+ v(xdut.xout.xhall.mn0)=0.94582 v(xdut.xout.xhall.mn1)=0.94672 v(xdut.xout.xhall.mn2)=0.95981 v(xdut.xout.xhall.mn3)=0.94647 v(xdut.xout.xhall.mn4)=0.95647 v(xdut.xout.xhall.mn5)=0.93836
+ v(xdut.xout.xhall.mp0)=0.94588 v(xdut.xout.xhall.mp1)=0.94685 v(xdut.xout.xhall.mp2)=0.96007 v(xdut.xout.xhall.mp3)=0.94697 v(xdut.xout.xhall.mp4)=0.95748 v(xdut.xout.xhall.mp5)=0.94036
+ v(xdut.xout.xhall.mtn)=0.94582 v(xdut.xout.xhall.mtp)=0.94588 v(xdut.xout.xhall.xrfn1.rb)=0.9319 v(xdut.xout.xhall.xrfn2.rb)=0.94082 v(xdut.xout.xhall.xrfn3.rb)=0.94975 v(xdut.xout.xhall.xrfn4.rb)=0.95867
+ v(xdut.xout.xhall.xrfp1.rb)=0.93589 v(xdut.xout.xhall.xrfp2.rb)=0.94381 v(xdut.xout.xhall.xrfp3.rb)=0.95174 v(xdut.xout.xhall.xrfp4.rb)=0.95967 v(xdut.xout.xhall.xrln0a.rb)=0.94671 v(xdut.xout.xhall.xrln0b.rb)=0.94581
+ v(xdut.xout.xhall.xrln1a.rb)=0.94851 v(xdut.xout.xhall.xrln1b.rb)=0.94671 v(xdut.xout.xhall.xrln2a.rb)=0.95216 v(xdut.xout.xhall.xrln2b.rb)=0.95986 v(xdut.xout.xhall.xrln3a.rb)=0.94801 v(xdut.xout.xhall.xrln3b.rb)=0.94646
+ v(xdut.xout.xhall.xrln4a.rb)=0.94552 v(xdut.xout.xhall.xrln4b.rb)=0.95653 v(xdut.xout.xhall.xrln5a.rb)=0.93189 v(xdut.xout.xhall.xrln5b.rb)=0.9384 v(xdut.xout.xhall.xrlp0a.rb)=0.94684 v(xdut.xout.xhall.xrlp0b.rb)=0.94588
+ v(xdut.xout.xhall.xrlp1a.rb)=0.94876 v(xdut.xout.xhall.xrlp1b.rb)=0.94684 v(xdut.xout.xhall.xrlp2a.rb)=0.95267 v(xdut.xout.xhall.xrlp2b.rb)=0.96011 v(xdut.xout.xhall.xrlp3a.rb)=0.949 v(xdut.xout.xhall.xrlp3b.rb)=0.94696
+ v(xdut.xout.xhall.xrlp4a.rb)=0.94751 v(xdut.xout.xhall.xrlp4b.rb)=0.95753 v(xdut.xout.xhall.xrlp5a.rb)=0.93587 v(xdut.xout.xhall.xrlp5b.rb)=0.94039 v(xdut.xout.xhall.xrsn1.rb)=0.94851 v(xdut.xout.xhall.xrsn2.rb)=0.9521
+ v(xdut.xout.xhall.xrsn3.rb)=0.94804 v(xdut.xout.xhall.xrsn4.rb)=0.94547 v(xdut.xout.xhall.xrsn5.rb)=0.93193 v(xdut.xout.xhall.xrsp1.rb)=0.94876 v(xdut.xout.xhall.xrsp2.rb)=0.9526 v(xdut.xout.xhall.xrsp3.rb)=0.94903
+ v(xdut.xout.xhall.xrsp4.rb)=0.94746 v(xdut.xout.xhall.xrsp5.rb)=0.93591 v(xdut.xout.xhall.xrtna.rb)=0.94671 v(xdut.xout.xhall.xrtnb.rb)=0.94581 v(xdut.xout.xhall.xrtpa.rb)=0.94684 v(xdut.xout.xhall.xrtpb.rb)=0.94588
+ v(xdut.xout.xoffset.bus)=0.96756 v(xdut.xout.xoffset.g0)=1.8 v(xdut.xout.xoffset.g1)=1.8 v(xdut.xout.xoffset.g2)=1.8 v(xdut.xout.xoffset.g3)=1.8 v(xdut.xout.xoffset.g4)=1.8
+ v(xdut.xout.xoffset.g5)=1.8 v(xdut.xout.xoffset.g6)=1.8 v(xdut.xout.xoffset.lbus)=0.96755 v(xdut.xout.xoffset.nd)=0.68054 v(xdut.xout.xoffset.ob0)=1.8 v(xdut.xout.xoffset.ob1)=1.8
+ v(xdut.xout.xoffset.ob2)=1.8 v(xdut.xout.xoffset.ob3)=1.8 v(xdut.xout.xoffset.ob4)=1.8 v(xdut.xout.xoffset.ob5)=1.8 v(xdut.xout.xoffset.ob6)=1.8 v(xdut.xout.xoffset.ob7)=1.8
+ v(xdut.xout.xoffset.vg)=0.89966 v(xdut.xout.xoffset.vgs)=1.79 v(xdut.xout.xoffset.xrpd.rb)=1.7998 v(xdut.xout.xrfn1.rb)=1.0126 v(xdut.xout.xrfn2.rb)=1.0014 v(xdut.xout.xrfn3.rb)=0.99006
+ v(xdut.xout.xrfn4.rb)=0.97877 v(xdut.xout.xrfp1.rb)=1.0047 v(xdut.xout.xrfp2.rb)=0.9954 v(xdut.xout.xrfp3.rb)=0.9861 v(xdut.xout.xrfp4.rb)=0.9768

* Operating point of the channel fixture at tt, as nodesets
* Written by benches/nodesets.py from the idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* ngspice reaches the operating point from these in a few Newton iterations at every
* corner and mismatch sample, where it otherwise fell back to gmin stepping.
.nodeset v(xdut.cm_cin)=0.96333 v(xdut.cm_hall)=0.96331 v(xdut.cm_loss)=0.96337 v(xdut.cm_out)=1.0287 v(xdut.gn)=0.99938 v(xdut.gp)=0.99938
+ v(xdut.ib_cin)=0.96158 v(xdut.ib_cin_y)=1.8 v(xdut.ib_hall)=0.96158 v(xdut.ib_hall_y)=1.8 v(xdut.ib_loss)=0.96158 v(xdut.ib_loss_y)=1.8
+ v(xdut.ib_out)=1.017 v(xdut.ib_out_y)=1.8 v(xdut.vcm)=0.99938 v(xdut.vcm_y)=0.06659 v(xdut.vcn)=0.99059 v(xdut.vcp)=0.9906
+ v(xdut.vhn)=0.98859 v(xdut.vhp)=0.99257 v(xdut.xbias.anyon)=1.8 v(xdut.xbias.enb)=6.2204e-07 v(xdut.xbias.enb_y)=1.8 v(xdut.xbias.irefi)=0.83233
+ v(xdut.xbias.n1)=0.38355 v(xdut.xbias.n2)=0.38355 v(xdut.xbias.n3)=0.38355 v(xdut.xbias.n4)=0.38391 v(xdut.xbias.n5)=0.38391 v(xdut.xbias.n6)=3.5307e-09
+ v(xdut.xbias.n7)=3.5307e-09 v(xdut.xbias.n8)=3.5307e-09 v(xdut.xbias.n9)=3.5307e-09 v(xdut.xbias.noro)=0.36121 v(xdut.xbias.nref)=0.3826 v(xdut.xbias.nvd)=0.60542
+ v(xdut.xbias.nvdy)=0.066589 v(xdut.xbias.offall)=3.4204e-07 v(xdut.xbias.vcasn)=1.183 v(xdut.xbias.vcasn_x)=1.183 v(xdut.xbias.vcasn_y)=1.298e-07 v(xdut.xbias.vpb)=1.017
+ v(xdut.xbias.vpb_x)=1.017 v(xdut.xbias.vpb_y)=1.8 v(xdut.xbias.vsu)=0.0044889 v(xdut.xbias.xrv.rb)=0.99638 v(xdut.xbias.xrvy.rb)=0.06659 v(xdut.xclamp.an)=0.99938
+ v(xdut.xclamp.ap)=0.99938 v(xdut.xclamp.dfn)=0.99937 v(xdut.xclamp.dfp)=0.99937 v(xdut.xclamp.xdfn0.a1)=0.99938 v(xdut.xclamp.xdfn1.a1)=0.99937 v(xdut.xclamp.xdfp0.a1)=0.99938
+ v(xdut.xclamp.xdfp1.a1)=0.99937 v(xdut.xclamp.xdnn.a1)=2.5015e-12 v(xdut.xclamp.xdnp.a1)=2.5015e-12 v(xdut.xclamp.xdpn.a1)=0.99938 v(xdut.xclamp.xdpp.a1)=0.99938 v(xdut.xclamp.xr1n.rb)=0.99938
+ v(xdut.xclamp.xr1p.rb)=0.99938 v(xdut.xclamp.xr2n.rb)=0.99938 v(xdut.xclamp.xr2p.rb)=0.99938 v(xdut.xcore.cbn)=0 v(xdut.xcore.cbp)=0 v(xdut.xcore.net_102_02_172_425)=1.7404
+ v(xdut.xcore.net_104_28_172_425)=1.6807 v(xdut.xcore.net_110_2_172_425)=1.7404 v(xdut.xcore.net_112_46_172_425)=1.6807 v(xdut.xcore.net_118_38_149_17)=0.41371 v(xdut.xcore.net_11_159_74)=0.44644 v(xdut.xcore.net_123_149_17)=0.41371
+ v(xdut.xcore.net_127_62_172_275)=0.059984 v(xdut.xcore.net_12_61_159_74)=0.44541 v(xdut.xcore.net_133_54_172_275)=0.05966 v(xdut.xcore.net_139_46_172_275)=0.059659 v(xdut.xcore.net_145_38_172_275)=0.05966 v(xdut.xcore.net_151_3_172_275)=0.059659
+ v(xdut.xcore.net_160_88_172_425)=1.7399 v(xdut.xcore.net_163_14_172_425)=1.6798 v(xdut.xcore.net_169_06_153_925)=1.7105 v(xdut.xcore.net_174_98_161_56)=0.99938 v(xdut.xcore.net_176_59_161_56)=0.99938 v(xdut.xcore.net_178_2_161_56)=0.99938
+ v(xdut.xcore.net_182_82_161_56)=0.99938 v(xdut.xcore.net_184_43_161_56)=0.99938 v(xdut.xcore.net_186_04_161_56)=0.99938 v(xdut.xcore.net_1_34_159_74)=0.4454 v(xdut.xcore.net_23_46_139_26)=0.41369 v(xdut.xcore.net_28_08_139_26)=0.41369
+ v(xdut.xcore.net_2_95_159_74)=0.44484 v(xdut.xcore.net_43_68_172_275)=0.059689 v(xdut.xcore.net_49_6_172_275)=0.059688 v(xdut.xcore.net_4_56_159_74)=0.44537 v(xdut.xcore.net_55_52_172_275)=0.059689 v(xdut.xcore.net_61_44_172_275)=0.059688
+ v(xdut.xcore.net_67_36_172_275)=0.059697 v(xdut.xcore.net_6_17_159_74)=0.44541 v(xdut.xcore.net_73_28_172_275)=0.059697 v(xdut.xcore.net_7_78_159_74)=0.44541 v(xdut.xcore.net_90_18_153_925)=1.7098 v(xdut.xcore.net_96_1_153_925)=1.7105
+ v(xdut.xcore.net_9_39_159_74)=0.4459 v(xdut.xcore.net_n0_27_159_74)=0.4454 v(xdut.xcore.net_n105_28_97_62)=1.7404 v(xdut.xcore.net_n107_54_97_62)=1.6807 v(xdut.xcore.net_n113_46_97_62)=1.7404 v(xdut.xcore.net_n115_72_97_62)=1.6807
+ v(xdut.xcore.net_n13_93_141_045)=0.46813 v(xdut.xcore.net_n16_19_141_045)=0.46953 v(xdut.xcore.net_n1_88_159_74)=0.44431 v(xdut.xcore.net_n25_42_97_62)=0.41454 v(xdut.xcore.net_n30_04_97_62)=0.41283 v(xdut.xcore.net_n46_94_97_62)=0.059691
+ v(xdut.xcore.net_n52_86_97_62)=0.059689 v(xdut.xcore.net_n58_78_97_62)=0.059687 v(xdut.xcore.net_n64_7_97_62)=0.059688 v(xdut.xcore.net_n70_62_97_62)=0.059725 v(xdut.xcore.net_n76_54_97_62)=0.059728 v(xdut.xcore.net_n93_44_97_62)=1.7098
+ v(xdut.xcore.net_n99_36_97_62)=1.7105 v(xdut.xcore.x1.rb)=0.00074544 v(xdut.xcore.x100.rb)=0.00074591 v(xdut.xcore.x103.x0.rb)=0.44541 v(xdut.xcore.x112.rb)=0.00074542 v(xdut.xcore.x119.rb)=0.060433
+ v(xdut.xcore.x12.x0.rb)=0.41455 v(xdut.xcore.x120.rb)=0.0014983 v(xdut.xcore.x121.rb)=1.7411 v(xdut.xcore.x124.rb)=0.00074505 v(xdut.xcore.x129.rb)=1.6805 v(xdut.xcore.x130.rb)=0
+ v(xdut.xcore.x137.rb)=1.6225 v(xdut.xcore.x138.rb)=0.060733 v(xdut.xcore.x140.x0.rb)=0.41317 v(xdut.xcore.x143.rb)=0.060436 v(xdut.xcore.x146.x0.rb)=0.41344 v(xdut.xcore.x152.rb)=0.0059669
+ v(xdut.xcore.x155.rb)=0.0007454 v(xdut.xcore.x156.rb)=1.6218 v(xdut.xcore.x159.rb)=1.6815 v(xdut.xcore.x165.rb)=0.060405 v(xdut.xcore.x169.rb)=0.46813 v(xdut.xcore.x172.x0.rb)=0.99938
+ v(xdut.xcore.x176.x0.rb)=0.4454 v(xdut.xcore.x180.rb)=0.00074541 v(xdut.xcore.x182.x0.rb)=0.44541 v(xdut.xcore.x183.x0.rb)=0.41282 v(xdut.xcore.x185.x0.rb)=0.41371 v(xdut.xcore.x187.x0.rb)=0
+ v(xdut.xcore.x195.rb)=1.6272 v(xdut.xcore.x196.rb)=0.46954 v(xdut.xcore.x198.rb)=1.6212 v(xdut.xcore.x204.rb)=1.712 v(xdut.xcore.x207.rb)=1.7411 v(xdut.xcore.x221.x0.rb)=0.99938
+ v(xdut.xcore.x228.rb)=1.6219 v(xdut.xcore.x230.rb)=0.060432 v(xdut.xcore.x233.x0.rb)=0.4459 v(xdut.xcore.x236.rb)=1.7411 v(xdut.xcore.x237.rb)=1.6272 v(xdut.xcore.x239.rb)=0.4688
+ v(xdut.xcore.x245.x0.rb)=0.41345 v(xdut.xcore.x248.x0.rb)=0.41372 v(xdut.xcore.x251.rb)=0.46813 v(xdut.xcore.x257.x0.rb)=0 v(xdut.xcore.x260.x0.rb)=0.4454 v(xdut.xcore.x263.rb)=0.060443
+ v(xdut.xcore.x264.x0.rb)=0 v(xdut.xcore.x27.x0.rb)=0.41345 v(xdut.xcore.x273.rb)=1.7113 v(xdut.xcore.x285.x0.rb)=0.41369 v(xdut.xcore.x290.rb)=0.060434 v(xdut.xcore.x293.rb)=0.00074541
+ v(xdut.xcore.x296.rb)=0.060443 v(xdut.xcore.x3.x0.rb)=0.99938 v(xdut.xcore.x304.rb)=1.6231 v(xdut.xcore.x310.x0.rb)=0.99938 v(xdut.xcore.x311.rb)=0.0059667 v(xdut.xcore.x314.rb)=1.6204
+ v(xdut.xcore.x316.rb)=0.00074542 v(xdut.xcore.x319.rb)=0.00074552 v(xdut.xcore.x32.x0.rb)=0 v(xdut.xcore.x322.x0.rb)=0.99938 v(xdut.xcore.x326.rb)=0.00074541 v(xdut.xcore.x327.rb)=0.00074552
+ v(xdut.xcore.x330.rb)=0.060434 v(xdut.xcore.x333.rb)=1.6225 v(xdut.xcore.x337.x0.rb)=0.44541 v(xdut.xcore.x338.x0.rb)=0.44537 v(xdut.xcore.x346.x0.rb)=0.44483 v(xdut.xcore.x350.rb)=1.6815
+ v(xdut.xcore.x351.rb)=0.0059667 v(xdut.xcore.x353.x0.rb)=0.41345 v(xdut.xcore.x355.rb)=1.6225 v(xdut.xcore.x36.rb)=0.060471 v(xdut.xcore.x361.rb)=0.00074505 v(xdut.xcore.x362.rb)=1.6815
+ v(xdut.xcore.x368.rb)=0.060405 v(xdut.xcore.x371.rb)=0.00074542 v(xdut.xcore.x373.rb)=1.6219 v(xdut.xcore.x375.x0.rb)=0.99938 v(xdut.xcore.x377.rb)=0.060434 v(xdut.xcore.x385.rb)=0.060404
+ v(xdut.xcore.x389.x0.rb)=0.44541 v(xdut.xcore.x391.rb)=1.6218 v(xdut.xcore.x402.x0.rb)=0.41371 v(xdut.xcore.x408.rb)=0.00074505 v(xdut.xcore.x409.rb)=0 v(xdut.xcore.x421.rb)=1.6272
+ v(xdut.xcore.x424.x0.rb)=0.41369 v(xdut.xcore.x426.rb)=1.6212 v(xdut.xcore.x427.x0.rb)=0.44696 v(xdut.xcore.x429.rb)=0 v(xdut.xcore.x43.rb)=0.060404 v(xdut.xcore.x432.x0.rb)=0.4443
+ v(xdut.xcore.x435.rb)=1.7411 v(xdut.xcore.x443.rb)=0.0014983 v(xdut.xcore.x45.rb)=1.712 v(xdut.xcore.x452.rb)=0.0059667 v(xdut.xcore.x454.rb)=0.00074505 v(xdut.xcore.x46.rb)=1.7406
+ v(xdut.xcore.x49.x0.rb)=0.99938 v(xdut.xcore.x50.rb)=0.00074911 v(xdut.xcore.x55.rb)=1.7113 v(xdut.xcore.x61.x0.rb)=0.44643 v(xdut.xcore.x62.x0.rb)=0.99938 v(xdut.xcore.x64.rb)=0.00074587
+ v(xdut.xcore.x65.x0.rb)=0 v(xdut.xcore.x68.rb)=1.6272 v(xdut.xcore.x7.rb)=0.060434 v(xdut.xcore.x78.rb)=1.6815 v(xdut.xcore.x79.rb)=0.060474 v(xdut.xcore.x8.rb)=0.060434
+ v(xdut.xcore.x82.rb)=1.6231 v(xdut.xcore.x86.rb)=1.6231 v(xdut.xcore.x90.rb)=1.712 v(xdut.xcore.xbank_hall_bn0)=0 v(xdut.xcore.xbank_hall_bn1)=0 v(xdut.xcore.xbank_hall_bn2)=0
+ v(xdut.xcore.xbank_hall_bn3)=-3.0625e-25 v(xdut.xcore.xbank_hall_bp0)=0 v(xdut.xcore.xbank_hall_bp1)=0 v(xdut.xcore.xbank_hall_bp2)=0 v(xdut.xcore.xbank_hall_bp3)=-3.0625e-25 v(xdut.xcore.xcin_mcm_src)=1.621
+ v(xdut.xcore.xcin_mln_src)=1.6212 v(xdut.xcore.xcin_mlp_src)=1.6212 v(xdut.xcore.xcin_mnb_src)=0.12005 v(xdut.xcore.xcin_mpib_src)=1.6201 v(xdut.xcore.xcin_mpnb_src)=1.6197 v(xdut.xcore.xcin_mtn_src)=0.11953
+ v(xdut.xcore.xcin_mtp_src)=0.11953 v(xdut.xcore.xcin_mtra_src)=0.11938 v(xdut.xcore.xcin_mtrb_src)=0.11938 v(xdut.xcore.xcin_mtsa_src)=0.11938 v(xdut.xcore.xcin_mtsb_src)=0.11938 v(xdut.xcore.xcin_nbias)=0.79572
+ v(xdut.xcore.xcin_ra)=0.41344 v(xdut.xcore.xcin_rb)=0.41344 v(xdut.xcore.xcin_sa)=0.41394 v(xdut.xcore.xcin_sb)=0.41393 v(xdut.xcore.xcin_sn)=0.46813 v(xdut.xcore.xcin_sp)=0.46813
+ v(xdut.xcore.xhall_fn)=0.44697 v(xdut.xcore.xhall_fp)=0.44377 v(xdut.xcore.xhall_mcm_src)=1.621 v(xdut.xcore.xhall_mlfn_src)=1.6211 v(xdut.xcore.xhall_mlfp_src)=1.6211 v(xdut.xcore.xhall_mln_src)=1.6212
+ v(xdut.xcore.xhall_mlp_src)=1.6212 v(xdut.xcore.xhall_mnb_src)=0.12005 v(xdut.xcore.xhall_mpib_src)=1.6201 v(xdut.xcore.xhall_mpnb_src)=1.6197 v(xdut.xcore.xhall_mtfn_src)=0.11946 v(xdut.xcore.xhall_mtfp_src)=0.11945
+ v(xdut.xcore.xhall_mtn_src)=0.11953 v(xdut.xcore.xhall_mtp_src)=0.11953 v(xdut.xcore.xhall_mtra_src)=0.11938 v(xdut.xcore.xhall_mtrb_src)=0.11938 v(xdut.xcore.xhall_mtsa_src)=0.11938 v(xdut.xcore.xhall_mtsb_src)=0.11937
+ v(xdut.xcore.xhall_nbias)=0.79572 v(xdut.xcore.xhall_ra)=0.4137 v(xdut.xcore.xhall_rb)=0.41318 v(xdut.xcore.xhall_sa)=0.41537 v(xdut.xcore.xhall_sb)=0.41248 v(xdut.xcore.xhall_sn)=0.46878
+ v(xdut.xcore.xhall_sp)=0.47027 v(xdut.xcore.xloss_mcm_src)=1.6211 v(xdut.xcore.xloss_mln_src)=1.6211 v(xdut.xcore.xloss_mlp_src)=1.6211 v(xdut.xcore.xloss_mnb_src)=0.11997 v(xdut.xcore.xloss_mpib_src)=1.6201
+ v(xdut.xcore.xloss_mpnb_src)=1.6197 v(xdut.xcore.xloss_mtra_src)=0.11932 v(xdut.xcore.xloss_mtrb_src)=0.11932 v(xdut.xcore.xloss_mtsa_src)=0.11932 v(xdut.xcore.xloss_mtsb_src)=0.11932 v(xdut.xcore.xloss_mtsn_src)=0.11939
+ v(xdut.xcore.xloss_mtsp_src)=0.11939 v(xdut.xcore.xloss_nbias)=0.79561 v(xdut.xcore.xloss_ra)=0.41345 v(xdut.xcore.xloss_rb)=0.41345 v(xdut.xcore.xloss_sa)=0.41397 v(xdut.xcore.xloss_sb)=0.41397
+ v(xdut.xcore.xloss_sn)=0.44541 v(xdut.xcore.xloss_sp)=0.4454 v(xdut.xout.enb)=6.2204e-07 v(xdut.xout.fn1)=1.0086 v(xdut.xout.fn2)=1.0035 v(xdut.xout.fn3)=0.99851
+ v(xdut.xout.fp1)=1.0026 v(xdut.xout.fp2)=0.99959 v(xdut.xout.fp3)=0.99653 v(xdut.xout.sumn)=0.99346 v(xdut.xout.sump)=0.99347 v(xdut.xout.xcoil.an0)=0.99143
+ v(xdut.xout.xcoil.an1)=0.99153 v(xdut.xout.xcoil.an2)=0.99171 v(xdut.xout.xcoil.an3)=0.99208 v(xdut.xout.xcoil.an4)=0.99176 v(xdut.xout.xcoil.ap0)=0.99143 v(xdut.xout.xcoil.ap1)=0.99153
+ v(xdut.xout.xcoil.ap2)=0.99171 v(xdut.xout.xcoil.ap3)=0.99209 v(xdut.xout.xcoil.ap4)=0.99177 v(xdut.xout.xcoil.dump)=0.99134 v(xdut.xout.xcoil.fn1)=0.99131 v(xdut.xout.xcoil.fn2)=0.99203
+ v(xdut.xout.xcoil.fn3)=0.99275 v(xdut.xout.xcoil.fp1)=0.99132 v(xdut.xout.xcoil.fp2)=0.99203 v(xdut.xout.xcoil.fp3)=0.99275 v(xdut.xout.xcoil.gb0)=1.8 v(xdut.xout.xcoil.gb1)=1.8
+ v(xdut.xout.xcoil.gb2)=1.8 v(xdut.xout.xcoil.gb3)=6.2204e-07 v(xdut.xout.xcoil.gb4)=6.2204e-07 v(xdut.xout.xcoil.gb5)=1.8 v(xdut.xout.xcoil.ln0)=0.99134 v(xdut.xout.xcoil.ln1)=0.99134
+ v(xdut.xout.xcoil.ln2)=0.99134 v(xdut.xout.xcoil.ln3)=0.99346 v(xdut.xout.xcoil.ln4)=0.99346 v(xdut.xout.xcoil.ln5)=0.99134 v(xdut.xout.xcoil.lp0)=0.99134 v(xdut.xout.xcoil.lp1)=0.99134
+ v(xdut.xout.xcoil.lp2)=0.99134 v(xdut.xout.xcoil.lp3)=0.99347 v(xdut.xout.xcoil.lp4)=0.99347 v(xdut.xout.xcoil.lp5)=0.99134 v(xdut.xout.xcoil.ltn)=0.99134 v(xdut.xout.xcoil.ltp)=0.99134
+ v(xdut.xout.xcoil.mn0)=0.99139 v(xdut.xout.xcoil.mn1)=0.99143 v(xdut.xout.xcoil.mn2)=0.99153 v(xdut.xout.xcoil.mn3)=0.99277 v(xdut.xout.xcoil.mn4)=0.99261 v(xdut.xout.xcoil.mn5)=0.99097
+ v(xdut.xout.xcoil.mp0)=0.99139 v(xdut.xout.xcoil.mp1)=0.99143 v(xdut.xout.xcoil.mp2)=0.99153 v(xdut.xout.xcoil.mp3)=0.99278 v(xdut.xout.xcoil.mp4)=0.99262 v(xdut.xout.xcoil.mp5)=0.99097
+ v(xdut.xout.xcoil.mtn)=0.99139 v(xdut.xout.xcoil.mtp)=0.99139 v(xdut.xout.xcoil.xrfn1.rb)=0.9906 v(xdut.xout.xcoil.xrfn2.rb)=0.99131 v(xdut.xout.xcoil.xrfn3.rb)=0.99203 v(xdut.xout.xcoil.xrfn4.rb)=0.99275
+ v(xdut.xout.xcoil.xrfp1.rb)=0.9906 v(xdut.xout.xcoil.xrfp2.rb)=0.99132 v(xdut.xout.xcoil.xrfp3.rb)=0.99204 v(xdut.xout.xcoil.xrfp4.rb)=0.99276 v(xdut.xout.xcoil.xrln0a.rb)=0.99143 v(xdut.xout.xcoil.xrln0b.rb)=0.99139
+ v(xdut.xout.xcoil.xrln1a.rb)=0.99153 v(xdut.xout.xcoil.xrln1b.rb)=0.99143 v(xdut.xout.xcoil.xrln2a.rb)=0.99171 v(xdut.xout.xcoil.xrln2b.rb)=0.99153 v(xdut.xout.xcoil.xrln3a.rb)=0.99209 v(xdut.xout.xcoil.xrln3b.rb)=0.99277
+ v(xdut.xout.xcoil.xrln4a.rb)=0.99177 v(xdut.xout.xcoil.xrln4b.rb)=0.99262 v(xdut.xout.xcoil.xrln5a.rb)=0.99059 v(xdut.xout.xcoil.xrln5b.rb)=0.99097 v(xdut.xout.xcoil.xrlp0a.rb)=0.99143 v(xdut.xout.xcoil.xrlp0b.rb)=0.99139
+ v(xdut.xout.xcoil.xrlp1a.rb)=0.99153 v(xdut.xout.xcoil.xrlp1b.rb)=0.99143 v(xdut.xout.xcoil.xrlp2a.rb)=0.99171 v(xdut.xout.xcoil.xrlp2b.rb)=0.99153 v(xdut.xout.xcoil.xrlp3a.rb)=0.99209 v(xdut.xout.xcoil.xrlp3b.rb)=0.99278
+ v(xdut.xout.xcoil.xrlp4a.rb)=0.99177 v(xdut.xout.xcoil.xrlp4b.rb)=0.99262 v(xdut.xout.xcoil.xrlp5a.rb)=0.9906 v(xdut.xout.xcoil.xrlp5b.rb)=0.99097 v(xdut.xout.xcoil.xrsn1.rb)=0.99153 v(xdut.xout.xcoil.xrsn2.rb)=0.99171
+ v(xdut.xout.xcoil.xrsn3.rb)=0.99208 v(xdut.xout.xcoil.xrsn4.rb)=0.99176 v(xdut.xout.xcoil.xrsn5.rb)=0.9906 v(xdut.xout.xcoil.xrsp1.rb)=0.99153 v(xdut.xout.xcoil.xrsp2.rb)=0.99171 v(xdut.xout.xcoil.xrsp3.rb)=0.99209
+ v(xdut.xout.xcoil.xrsp4.rb)=0.99177 v(xdut.xout.xcoil.xrsp5.rb)=0.9906 v(xdut.xout.xcoil.xrtna.rb)=0.99143 v(xdut.xout.xcoil.xrtnb.rb)=0.99139 v(xdut.xout.xcoil.xrtpa.rb)=0.99143 v(xdut.xout.xcoil.xrtpb.rb)=0.99139
+ v(xdut.xout.xcore.cm)=1.0097 v(xdut.xout.xcore.cmd)=1.0489 v(xdut.xout.xcore.nb)=0.75669 v(xdut.xout.xcore.tail)=0.40262 v(xdut.xout.xcore.tc)=0.34081 v(xdut.xout.xcore.xn)=1.1168
+ v(xdut.xout.xcore.xp)=1.1163 v(xdut.xout.xcore.xrsn.rb)=1.0057 v(xdut.xout.xcore.xrsp.rb)=1.0136 v(xdut.xout.xcore.xrzn.rb)=1.1168 v(xdut.xout.xcore.xrzp.rb)=1.1163 v(xdut.xout.xcore.zn)=1.1168
+ v(xdut.xout.xcore.zp)=1.1163 v(xdut.xout.xhall.an0)=0.99162 v(xdut.xout.xhall.an1)=0.99172 v(xdut.xout.xhall.an2)=0.99192 v(xdut.xout.xhall.an3)=0.99134 v(xdut.xout.xhall.an4)=0.99066
+ v(xdut.xout.xhall.ap0)=0.99175 v(xdut.xout.xhall.ap1)=0.99197 v(xdut.xout.xhall.ap2)=0.99242 v(xdut.xout.xhall.ap3)=0.99233 v(xdut.xout.xhall.ap4)=0.99265 v(xdut.xout.xhall.dump)=0.99153
+ v(xdut.xout.xhall.fn1)=0.98981 v(xdut.xout.xhall.fn2)=0.99103 v(xdut.xout.xhall.fn3)=0.99225 v(xdut.xout.xhall.fp1)=0.99279 v(xdut.xout.xhall.fp2)=0.99302 v(xdut.xout.xhall.fp3)=0.99325
+ v(xdut.xout.xhall.gb0)=1.8 v(xdut.xout.xhall.gb1)=1.8 v(xdut.xout.xhall.gb2)=6.2204e-07 v(xdut.xout.xhall.gb3)=1.8 v(xdut.xout.xhall.gb4)=6.2204e-07 v(xdut.xout.xhall.gb5)=1.8
+ v(xdut.xout.xhall.ln0)=0.99153 v(xdut.xout.xhall.ln1)=0.99153 v(xdut.xout.xhall.ln2)=0.99346 v(xdut.xout.xhall.ln3)=0.99153 v(xdut.xout.xhall.ln4)=0.99346 v(xdut.xout.xhall.ln5)=0.99152
+ v(xdut.xout.xhall.lp0)=0.99153 v(xdut.xout.xhall.lp1)=0.99153 v(xdut.xout.xhall.lp2)=0.99347 v(xdut.xout.xhall.lp3)=0.99153 v(xdut.xout.xhall.lp4)=0.99347 v(xdut.xout.xhall.lp5)=0.99153
+ v(xdut.xout.xhall.ltn)=0.99153 v(xdut.xout.xhall.ltp)=0.99153 v(xdut.xout.xhall.mn0)=0.99158 v(xdut.xout.xhall.mn1)=0.99162 v(xdut.xout.xhall.mn2)=0.99269 v(xdut.xout.xhall.mn3)=0.99143
+ v(xdut.xout.xhall.mn4)=0.99206 v(xdut.xout.xhall.mn5)=0.99005 v(xdut.xout.xhall.mp0)=0.99164 v(xdut.xout.xhall.mp1)=0.99175 v(xdut.xout.xhall.mp2)=0.99294 v(xdut.xout.xhall.mp3)=0.99193
+ v(xdut.xout.xhall.mp4)=0.99306 v(xdut.xout.xhall.mp5)=0.99205 v(xdut.xout.xhall.mtn)=0.99158 v(xdut.xout.xhall.mtp)=0.99164 v(xdut.xout.xhall.xrfn1.rb)=0.9886 v(xdut.xout.xhall.xrfn2.rb)=0.98982
+ v(xdut.xout.xhall.xrfn3.rb)=0.99103 v(xdut.xout.xhall.xrfn4.rb)=0.99225 v(xdut.xout.xhall.xrfp1.rb)=0.99257 v(xdut.xout.xhall.xrfp2.rb)=0.99279 v(xdut.xout.xhall.xrfp3.rb)=0.99302 v(xdut.xout.xhall.xrfp4.rb)=0.99325
+ v(xdut.xout.xhall.xrln0a.rb)=0.99162 v(xdut.xout.xhall.xrln0b.rb)=0.99158 v(xdut.xout.xhall.xrln1a.rb)=0.99172 v(xdut.xout.xhall.xrln1b.rb)=0.99162 v(xdut.xout.xhall.xrln2a.rb)=0.99192 v(xdut.xout.xhall.xrln2b.rb)=0.99269
+ v(xdut.xout.xhall.xrln3a.rb)=0.99134 v(xdut.xout.xhall.xrln3b.rb)=0.99143 v(xdut.xout.xhall.xrln4a.rb)=0.99067 v(xdut.xout.xhall.xrln4b.rb)=0.99207 v(xdut.xout.xhall.xrln5a.rb)=0.9886 v(xdut.xout.xhall.xrln5b.rb)=0.99006
+ v(xdut.xout.xhall.xrlp0a.rb)=0.99175 v(xdut.xout.xhall.xrlp0b.rb)=0.99164 v(xdut.xout.xhall.xrlp1a.rb)=0.99197 v(xdut.xout.xhall.xrlp1b.rb)=0.99175 v(xdut.xout.xhall.xrlp2a.rb)=0.99242 v(xdut.xout.xhall.xrlp2b.rb)=0.99295
+ v(xdut.xout.xhall.xrlp3a.rb)=0.99233 v(xdut.xout.xhall.xrlp3b.rb)=0.99193 v(xdut.xout.xhall.xrlp4a.rb)=0.99266 v(xdut.xout.xhall.xrlp4b.rb)=0.99306 v(xdut.xout.xhall.xrlp5a.rb)=0.99256 v(xdut.xout.xhall.xrlp5b.rb)=0.99204
+ v(xdut.xout.xhall.xrsn1.rb)=0.99172 v(xdut.xout.xhall.xrsn2.rb)=0.99192 v(xdut.xout.xhall.xrsn3.rb)=0.99134 v(xdut.xout.xhall.xrsn4.rb)=0.99067 v(xdut.xout.xhall.xrsn5.rb)=0.9886 v(xdut.xout.xhall.xrsp1.rb)=0.99197
+ v(xdut.xout.xhall.xrsp2.rb)=0.99241 v(xdut.xout.xhall.xrsp3.rb)=0.99233 v(xdut.xout.xhall.xrsp4.rb)=0.99265 v(xdut.xout.xhall.xrsp5.rb)=0.99257 v(xdut.xout.xhall.xrtna.rb)=0.99162 v(xdut.xout.xhall.xrtnb.rb)=0.99158
+ v(xdut.xout.xhall.xrtpa.rb)=0.99175 v(xdut.xout.xhall.xrtpb.rb)=0.99164 v(xdut.xout.xoffset.bus)=0.99347 v(xdut.xout.xoffset.g0)=1.8 v(xdut.xout.xoffset.g1)=1.8 v(xdut.xout.xoffset.g2)=1.8
+ v(xdut.xout.xoffset.g3)=1.8 v(xdut.xout.xoffset.g4)=1.8 v(xdut.xout.xoffset.g5)=1.8 v(xdut.xout.xoffset.g6)=1.8 v(xdut.xout.xoffset.lbus)=0.99347 v(xdut.xout.xoffset.nd)=0.68055
+ v(xdut.xout.xoffset.ob0)=1.8 v(xdut.xout.xoffset.ob1)=1.8 v(xdut.xout.xoffset.ob2)=1.8 v(xdut.xout.xoffset.ob3)=1.8 v(xdut.xout.xoffset.ob4)=1.8 v(xdut.xout.xoffset.ob5)=1.8
+ v(xdut.xout.xoffset.ob6)=1.8 v(xdut.xout.xoffset.ob7)=1.8 v(xdut.xout.xoffset.vg)=0.90483 v(xdut.xout.xoffset.vgs)=1.7802 v(xdut.xout.xoffset.xrpd.rb)=1.7998 v(xdut.xout.xrfn1.rb)=1.0136
+ v(xdut.xout.xrfn2.rb)=1.0086 v(xdut.xout.xrfn3.rb)=1.0035 v(xdut.xout.xrfn4.rb)=0.99848 v(xdut.xout.xrfp1.rb)=1.0057 v(xdut.xout.xrfp2.rb)=1.0026 v(xdut.xout.xrfp3.rb)=0.99957
+ v(xdut.xout.xrfp4.rb)=0.99651

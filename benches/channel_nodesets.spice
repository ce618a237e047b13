* Operating point of the channel fixture at tt, as nodesets
* Written by benches/nodesets.py from the idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* Nodes that the codes drive or the temperature range moves far, resistor head nodes
* and the extraction's position-named nets are left out, so that a trim at other codes
* or a run at another temperature still reaches its operating point in a few Newton
* iterations.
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
+ v(xdut.xbias.vpb_x)=1.017 v(xdut.xbias.vpb_y)=1.8 v(xdut.xbias.vsu)=0.0040155 v(xdut.xclamp.an)=0.99934 v(xdut.xclamp.ap)=0.99934 v(xdut.xclamp.dfn)=0.99933
+ v(xdut.xclamp.dfp)=0.99933 v(xdut.xclamp.xdfn0.a1)=0.99934 v(xdut.xclamp.xdfn1.a1)=0.99933 v(xdut.xclamp.xdfp0.a1)=0.99934 v(xdut.xclamp.xdfp1.a1)=0.99933 v(xdut.xclamp.xdnn.a1)=2.5014e-12
+ v(xdut.xclamp.xdnp.a1)=2.5014e-12 v(xdut.xclamp.xdpn.a1)=0.99934 v(xdut.xclamp.xdpp.a1)=0.99934 v(xdut.xcore.cbn)=-2.1348e-126 v(xdut.xcore.cbp)=-2.1348e-126 v(xdut.xcore.xbank_hall_bn0)=1.9872e-119
+ v(xdut.xcore.xbank_hall_bn1)=-3.4726e-118 v(xdut.xcore.xbank_hall_bn2)=2.1814e-117 v(xdut.xcore.xbank_hall_bn3)=-8.0411e-28 v(xdut.xcore.xbank_hall_bp0)=1.9872e-119 v(xdut.xcore.xbank_hall_bp1)=-3.4726e-118 v(xdut.xcore.xbank_hall_bp2)=2.1814e-117
+ v(xdut.xcore.xbank_hall_bp3)=-8.0411e-28 v(xdut.xcore.xcin_mcm_src)=1.6187 v(xdut.xcore.xcin_mln_src)=1.6189 v(xdut.xcore.xcin_mlp_src)=1.6189 v(xdut.xcore.xcin_mnb_src)=0.1199 v(xdut.xcore.xcin_mpib_src)=1.6203
+ v(xdut.xcore.xcin_mpnb_src)=1.6199 v(xdut.xcore.xcin_mtn_src)=0.11941 v(xdut.xcore.xcin_mtp_src)=0.11941 v(xdut.xcore.xcin_mtra_src)=0.11936 v(xdut.xcore.xcin_mtrb_src)=0.11936 v(xdut.xcore.xcin_mtsa_src)=0.11935
+ v(xdut.xcore.xcin_mtsb_src)=0.11935 v(xdut.xcore.xcin_nbias)=0.79545 v(xdut.xcore.xcin_ra)=0.46991 v(xdut.xcore.xcin_rb)=0.46991 v(xdut.xcore.xcin_sa)=0.46775 v(xdut.xcore.xcin_sb)=0.46774
+ v(xdut.xcore.xcin_sn)=0.4828 v(xdut.xcore.xcin_sp)=0.4828 v(xdut.xcore.xhall_fn)=0.49219 v(xdut.xcore.xhall_fp)=0.48894 v(xdut.xcore.xhall_mcm_src)=1.6202 v(xdut.xcore.xhall_mlfn_src)=1.6247
+ v(xdut.xcore.xhall_mlfp_src)=1.6247 v(xdut.xcore.xhall_mln_src)=1.6248 v(xdut.xcore.xhall_mlp_src)=1.6249 v(xdut.xcore.xhall_mnb_src)=0.1199 v(xdut.xcore.xhall_mpib_src)=1.6203 v(xdut.xcore.xhall_mpnb_src)=1.6199
+ v(xdut.xcore.xhall_mtfn_src)=0.1194 v(xdut.xcore.xhall_mtfp_src)=0.1194 v(xdut.xcore.xhall_mtn_src)=0.11941 v(xdut.xcore.xhall_mtp_src)=0.11941 v(xdut.xcore.xhall_mtra_src)=0.11936 v(xdut.xcore.xhall_mtrb_src)=0.11936
+ v(xdut.xcore.xhall_mtsa_src)=0.11936 v(xdut.xcore.xhall_mtsb_src)=0.11936 v(xdut.xcore.xhall_nbias)=0.79545 v(xdut.xcore.xhall_ra)=0.47048 v(xdut.xcore.xhall_rb)=0.47002 v(xdut.xcore.xhall_sa)=0.47129
+ v(xdut.xcore.xhall_sb)=0.46827 v(xdut.xcore.xhall_sn)=0.48291 v(xdut.xcore.xhall_sp)=0.48439 v(xdut.xcore.xloss_mcm_src)=1.6191 v(xdut.xcore.xloss_mln_src)=1.6191 v(xdut.xcore.xloss_mlp_src)=1.6191
+ v(xdut.xcore.xloss_mnb_src)=0.11982 v(xdut.xcore.xloss_mpib_src)=1.6203 v(xdut.xcore.xloss_mpnb_src)=1.6199 v(xdut.xcore.xloss_mtra_src)=0.1193 v(xdut.xcore.xloss_mtrb_src)=0.1193 v(xdut.xcore.xloss_mtsa_src)=0.1193
+ v(xdut.xcore.xloss_mtsb_src)=0.1193 v(xdut.xcore.xloss_mtsn_src)=0.11934 v(xdut.xcore.xloss_mtsp_src)=0.11934 v(xdut.xcore.xloss_nbias)=0.79534 v(xdut.xcore.xloss_ra)=0.47 v(xdut.xcore.xloss_rb)=0.46999
+ v(xdut.xcore.xloss_sa)=0.4677 v(xdut.xcore.xloss_sb)=0.4677 v(xdut.xcore.xloss_sn)=0.49181 v(xdut.xcore.xloss_sp)=0.49181 v(xdut.xout.enb)=6.2204e-07 v(xdut.xout.fn1)=1.0014
+ v(xdut.xout.fn2)=0.99013 v(xdut.xout.fn3)=0.97884 v(xdut.xout.fp1)=0.99545 v(xdut.xout.fp2)=0.98616 v(xdut.xout.fp3)=0.97686 v(xdut.xout.sumn)=0.96755
+ v(xdut.xout.sump)=0.96756 v(xdut.xout.xcoil.an0)=0.98109 v(xdut.xout.xcoil.an1)=0.98047 v(xdut.xout.xcoil.an2)=0.97923 v(xdut.xout.xcoil.an3)=0.97676 v(xdut.xout.xcoil.an4)=0.97888
+ v(xdut.xout.xcoil.ap0)=0.98109 v(xdut.xout.xcoil.ap1)=0.98047 v(xdut.xout.xcoil.ap2)=0.97924 v(xdut.xout.xcoil.ap3)=0.97676 v(xdut.xout.xcoil.ap4)=0.97888 v(xdut.xout.xcoil.dump)=0.98171
+ v(xdut.xout.xcoil.fn1)=0.98189 v(xdut.xout.xcoil.fn2)=0.97711 v(xdut.xout.xcoil.fn3)=0.97233 v(xdut.xout.xcoil.fp1)=0.98189 v(xdut.xout.xcoil.fp2)=0.97711 v(xdut.xout.xcoil.fp3)=0.97234
+ v(xdut.xout.xcoil.ln0)=0.98171 v(xdut.xout.xcoil.ln1)=0.98171 v(xdut.xout.xcoil.ln2)=0.98171 v(xdut.xout.xcoil.ln3)=0.96758 v(xdut.xout.xcoil.ln4)=0.96758 v(xdut.xout.xcoil.ln5)=0.98173
+ v(xdut.xout.xcoil.lp0)=0.98171 v(xdut.xout.xcoil.lp1)=0.98171 v(xdut.xout.xcoil.lp2)=0.98171 v(xdut.xout.xcoil.lp3)=0.96759 v(xdut.xout.xcoil.lp4)=0.96759 v(xdut.xout.xcoil.lp5)=0.98173
+ v(xdut.xout.xcoil.ltn)=0.98171 v(xdut.xout.xcoil.ltp)=0.98171 v(xdut.xout.xcoil.mn0)=0.9814 v(xdut.xout.xcoil.mn1)=0.98109 v(xdut.xout.xcoil.mn2)=0.98047 v(xdut.xout.xcoil.mn3)=0.97217
+ v(xdut.xout.xcoil.mn4)=0.97323 v(xdut.xout.xcoil.mn5)=0.98419 v(xdut.xout.xcoil.mp0)=0.9814 v(xdut.xout.xcoil.mp1)=0.98109 v(xdut.xout.xcoil.mp2)=0.98047 v(xdut.xout.xcoil.mp3)=0.97217
+ v(xdut.xout.xcoil.mp4)=0.97324 v(xdut.xout.xcoil.mp5)=0.9842 v(xdut.xout.xcoil.mtn)=0.9814 v(xdut.xout.xcoil.mtp)=0.9814 v(xdut.xout.xcore.cm)=1.0087 v(xdut.xout.xcore.cmd)=1.048
+ v(xdut.xout.xcore.nb)=0.75668 v(xdut.xout.xcore.tail)=0.38036 v(xdut.xout.xcore.tc)=0.34038 v(xdut.xout.xcore.xn)=1.1169 v(xdut.xout.xcore.xp)=1.1164 v(xdut.xout.xcore.zn)=1.1169
+ v(xdut.xout.xcore.zp)=1.1164 v(xdut.xout.xhall.an0)=0.94672 v(xdut.xout.xhall.an1)=0.94852 v(xdut.xout.xhall.an2)=0.95212 v(xdut.xout.xhall.an3)=0.94801 v(xdut.xout.xhall.an4)=0.94546
+ v(xdut.xout.xhall.ap0)=0.94684 v(xdut.xout.xhall.ap1)=0.94877 v(xdut.xout.xhall.ap2)=0.95263 v(xdut.xout.xhall.ap3)=0.94901 v(xdut.xout.xhall.ap4)=0.94745 v(xdut.xout.xhall.dump)=0.94491
+ v(xdut.xout.xhall.fn1)=0.94078 v(xdut.xout.xhall.fn2)=0.9497 v(xdut.xout.xhall.fn3)=0.95863 v(xdut.xout.xhall.fp1)=0.94377 v(xdut.xout.xhall.fp2)=0.9517 v(xdut.xout.xhall.fp3)=0.95963
+ v(xdut.xout.xhall.gb0)=1.8 v(xdut.xout.xhall.gb1)=1.8 v(xdut.xout.xhall.gb2)=6.2204e-07 v(xdut.xout.xhall.gb3)=1.8 v(xdut.xout.xhall.gb4)=6.2204e-07 v(xdut.xout.xhall.gb5)=1.8
+ v(xdut.xout.xhall.ln0)=0.94492 v(xdut.xout.xhall.ln1)=0.94492 v(xdut.xout.xhall.ln2)=0.96751 v(xdut.xout.xhall.ln3)=0.94492 v(xdut.xout.xhall.ln4)=0.96749 v(xdut.xout.xhall.ln5)=0.94487
+ v(xdut.xout.xhall.lp0)=0.94492 v(xdut.xout.xhall.lp1)=0.94493 v(xdut.xout.xhall.lp2)=0.96752 v(xdut.xout.xhall.lp3)=0.94493 v(xdut.xout.xhall.lp4)=0.9675 v(xdut.xout.xhall.lp5)=0.94488
+ v(xdut.xout.xhall.ltn)=0.94492 v(xdut.xout.xhall.ltp)=0.94492 v(xdut.xout.xhall.mn0)=0.94582 v(xdut.xout.xhall.mn1)=0.94672 v(xdut.xout.xhall.mn2)=0.95981 v(xdut.xout.xhall.mn3)=0.94647
+ v(xdut.xout.xhall.mn4)=0.95647 v(xdut.xout.xhall.mn5)=0.93836 v(xdut.xout.xhall.mp0)=0.94588 v(xdut.xout.xhall.mp1)=0.94685 v(xdut.xout.xhall.mp2)=0.96007 v(xdut.xout.xhall.mp3)=0.94697
+ v(xdut.xout.xhall.mp4)=0.95748 v(xdut.xout.xhall.mp5)=0.94036 v(xdut.xout.xhall.mtn)=0.94582 v(xdut.xout.xhall.mtp)=0.94588 v(xdut.xout.xoffset.bus)=0.96756 v(xdut.xout.xoffset.lbus)=0.96755
+ v(xdut.xout.xoffset.nd)=0.68054 v(xdut.xout.xoffset.vgs)=1.79

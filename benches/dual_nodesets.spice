* Operating point of the two-axis fixture at tt, as nodesets
* Written by benches/nodesets.py from the dual_idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* Nodes that the codes drive or the temperature range moves far, resistor head nodes
* and the extraction's position-named nets are left out, so that a trim at other codes
* or a run at another temperature still reaches its operating point in a few Newton
* iterations.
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
+ v(xdut.xbias.vsu)=0.0054054 v(xdut.xclamp_x.an)=1.0007 v(xdut.xclamp_x.ap)=1.0007 v(xdut.xclamp_x.dfn)=1.0007 v(xdut.xclamp_x.dfp)=1.0007 v(xdut.xclamp_x.xdfn0.a1)=1.0007
+ v(xdut.xclamp_x.xdfn1.a1)=1.0007 v(xdut.xclamp_x.xdfp0.a1)=1.0007 v(xdut.xclamp_x.xdfp1.a1)=1.0007 v(xdut.xclamp_x.xdnn.a1)=0.0014051 v(xdut.xclamp_x.xdnp.a1)=0.0014051 v(xdut.xclamp_x.xdpn.a1)=1.0007
+ v(xdut.xclamp_x.xdpp.a1)=1.0007 v(xdut.xclamp_y.an)=1.0007 v(xdut.xclamp_y.ap)=1.0007 v(xdut.xclamp_y.dfn)=1.0007 v(xdut.xclamp_y.dfp)=1.0007 v(xdut.xclamp_y.xdfn0.a1)=1.0007
+ v(xdut.xclamp_y.xdfn1.a1)=1.0007 v(xdut.xclamp_y.xdfp0.a1)=1.0007 v(xdut.xclamp_y.xdfp1.a1)=1.0007 v(xdut.xclamp_y.xdnn.a1)=0.0014051 v(xdut.xclamp_y.xdnp.a1)=0.0014051 v(xdut.xclamp_y.xdpn.a1)=1.0007
+ v(xdut.xclamp_y.xdpp.a1)=1.0007 v(xdut.xcore_x.cbn)=0.0014051 v(xdut.xcore_x.cbp)=0.0014051 v(xdut.xcore_x.xbank_hall_bn0)=0.0014051 v(xdut.xcore_x.xbank_hall_bn1)=0.0014051 v(xdut.xcore_x.xbank_hall_bn2)=0.0014051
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
+ v(xdut.xcore_x.xloss_sn)=0.49316 v(xdut.xcore_x.xloss_sp)=0.49315 v(xdut.xcore_y.cbn)=0.0014051 v(xdut.xcore_y.cbp)=0.0014051 v(xdut.xcore_y.xbank_hall_bn0)=0.0014051 v(xdut.xcore_y.xbank_hall_bn1)=0.0014051
+ v(xdut.xcore_y.xbank_hall_bn2)=0.0014051 v(xdut.xcore_y.xbank_hall_bn3)=0.0014051 v(xdut.xcore_y.xbank_hall_bp0)=0.0014051 v(xdut.xcore_y.xbank_hall_bp1)=0.0014051 v(xdut.xcore_y.xbank_hall_bp2)=0.0014051 v(xdut.xcore_y.xbank_hall_bp3)=0.0014051
+ v(xdut.xcore_y.xcin_mcm_src)=1.6173 v(xdut.xcore_y.xcin_mln_src)=1.6175 v(xdut.xcore_y.xcin_mlp_src)=1.6175 v(xdut.xcore_y.xcin_mnb_src)=0.12129 v(xdut.xcore_y.xcin_mpib_src)=1.619 v(xdut.xcore_y.xcin_mpnb_src)=1.6185
+ v(xdut.xcore_y.xcin_mtn_src)=0.1208 v(xdut.xcore_y.xcin_mtp_src)=0.1208 v(xdut.xcore_y.xcin_mtra_src)=0.12075 v(xdut.xcore_y.xcin_mtrb_src)=0.12075 v(xdut.xcore_y.xcin_mtsa_src)=0.12074 v(xdut.xcore_y.xcin_mtsb_src)=0.12074
+ v(xdut.xcore_y.xcin_nbias)=0.79682 v(xdut.xcore_y.xcin_ra)=0.47124 v(xdut.xcore_y.xcin_rb)=0.47124 v(xdut.xcore_y.xcin_sa)=0.46907 v(xdut.xcore_y.xcin_sb)=0.46907 v(xdut.xcore_y.xcin_sn)=0.48416
+ v(xdut.xcore_y.xcin_sp)=0.48416 v(xdut.xcore_y.xhall_fn)=0.49354 v(xdut.xcore_y.xhall_fp)=0.49029 v(xdut.xcore_y.xhall_mcm_src)=1.6188 v(xdut.xcore_y.xhall_mlfn_src)=1.6233 v(xdut.xcore_y.xhall_mlfp_src)=1.6233
+ v(xdut.xcore_y.xhall_mln_src)=1.6235 v(xdut.xcore_y.xhall_mlp_src)=1.6235 v(xdut.xcore_y.xhall_mnb_src)=0.12129 v(xdut.xcore_y.xhall_mpib_src)=1.619 v(xdut.xcore_y.xhall_mpnb_src)=1.6185 v(xdut.xcore_y.xhall_mtfn_src)=0.12079
+ v(xdut.xcore_y.xhall_mtfp_src)=0.12078 v(xdut.xcore_y.xhall_mtn_src)=0.1208 v(xdut.xcore_y.xhall_mtp_src)=0.1208 v(xdut.xcore_y.xhall_mtra_src)=0.12075 v(xdut.xcore_y.xhall_mtrb_src)=0.12075 v(xdut.xcore_y.xhall_mtsa_src)=0.12075
+ v(xdut.xcore_y.xhall_mtsb_src)=0.12074 v(xdut.xcore_y.xhall_nbias)=0.79682 v(xdut.xcore_y.xhall_ra)=0.47181 v(xdut.xcore_y.xhall_rb)=0.47135 v(xdut.xcore_y.xhall_sa)=0.47262 v(xdut.xcore_y.xhall_sb)=0.4696
+ v(xdut.xcore_y.xhall_sn)=0.48311 v(xdut.xcore_y.xhall_sp)=0.48459 v(xdut.xcore_y.xloss_mcm_src)=1.6177 v(xdut.xcore_y.xloss_mln_src)=1.6177 v(xdut.xcore_y.xloss_mlp_src)=1.6177 v(xdut.xcore_y.xloss_mnb_src)=0.12121
+ v(xdut.xcore_y.xloss_mpib_src)=1.619 v(xdut.xcore_y.xloss_mpnb_src)=1.6185 v(xdut.xcore_y.xloss_mtra_src)=0.12069 v(xdut.xcore_y.xloss_mtrb_src)=0.12069 v(xdut.xcore_y.xloss_mtsa_src)=0.12068 v(xdut.xcore_y.xloss_mtsb_src)=0.12068
+ v(xdut.xcore_y.xloss_mtsn_src)=0.12073 v(xdut.xcore_y.xloss_mtsp_src)=0.12073 v(xdut.xcore_y.xloss_nbias)=0.79672 v(xdut.xcore_y.xloss_ra)=0.47132 v(xdut.xcore_y.xloss_rb)=0.47132 v(xdut.xcore_y.xloss_sa)=0.46903
+ v(xdut.xcore_y.xloss_sb)=0.46902 v(xdut.xcore_y.xloss_sn)=0.49316 v(xdut.xcore_y.xloss_sp)=0.49315 v(xdut.xout_x.enb)=0.0014057 v(xdut.xout_x.fn1)=1.0027 v(xdut.xout_x.fn2)=0.99146
+ v(xdut.xout_x.fn3)=0.98017 v(xdut.xout_x.fp1)=0.99678 v(xdut.xout_x.fp2)=0.98748 v(xdut.xout_x.fp3)=0.97819 v(xdut.xout_x.sumn)=0.96888 v(xdut.xout_x.sump)=0.96889
+ v(xdut.xout_x.xcoil.an0)=0.98242 v(xdut.xout_x.xcoil.an1)=0.9818 v(xdut.xout_x.xcoil.an2)=0.98056 v(xdut.xout_x.xcoil.an3)=0.97809 v(xdut.xout_x.xcoil.an4)=0.98021 v(xdut.xout_x.xcoil.ap0)=0.98242
+ v(xdut.xout_x.xcoil.ap1)=0.9818 v(xdut.xout_x.xcoil.ap2)=0.98057 v(xdut.xout_x.xcoil.ap3)=0.97809 v(xdut.xout_x.xcoil.ap4)=0.98021 v(xdut.xout_x.xcoil.dump)=0.98304 v(xdut.xout_x.xcoil.fn1)=0.98322
+ v(xdut.xout_x.xcoil.fn2)=0.97844 v(xdut.xout_x.xcoil.fn3)=0.97366 v(xdut.xout_x.xcoil.fp1)=0.98322 v(xdut.xout_x.xcoil.fp2)=0.97844 v(xdut.xout_x.xcoil.fp3)=0.97367 v(xdut.xout_x.xcoil.ln0)=0.98304
+ v(xdut.xout_x.xcoil.ln1)=0.98304 v(xdut.xout_x.xcoil.ln2)=0.98304 v(xdut.xout_x.xcoil.ln3)=0.96891 v(xdut.xout_x.xcoil.ln4)=0.96892 v(xdut.xout_x.xcoil.ln5)=0.98306 v(xdut.xout_x.xcoil.lp0)=0.98304
+ v(xdut.xout_x.xcoil.lp1)=0.98304 v(xdut.xout_x.xcoil.lp2)=0.98304 v(xdut.xout_x.xcoil.lp3)=0.96892 v(xdut.xout_x.xcoil.lp4)=0.96893 v(xdut.xout_x.xcoil.lp5)=0.98306 v(xdut.xout_x.xcoil.ltn)=0.98304
+ v(xdut.xout_x.xcoil.ltp)=0.98304 v(xdut.xout_x.xcoil.mn0)=0.98273 v(xdut.xout_x.xcoil.mn1)=0.98242 v(xdut.xout_x.xcoil.mn2)=0.9818 v(xdut.xout_x.xcoil.mn3)=0.9735 v(xdut.xout_x.xcoil.mn4)=0.97456
+ v(xdut.xout_x.xcoil.mn5)=0.98553 v(xdut.xout_x.xcoil.mp0)=0.98273 v(xdut.xout_x.xcoil.mp1)=0.98242 v(xdut.xout_x.xcoil.mp2)=0.9818 v(xdut.xout_x.xcoil.mp3)=0.97351 v(xdut.xout_x.xcoil.mp4)=0.97457
+ v(xdut.xout_x.xcoil.mp5)=0.98553 v(xdut.xout_x.xcoil.mtn)=0.98273 v(xdut.xout_x.xcoil.mtp)=0.98273 v(xdut.xout_x.xcore.cm)=1.0101 v(xdut.xout_x.xcore.cmd)=1.0466 v(xdut.xout_x.xcore.nb)=0.75808
+ v(xdut.xout_x.xcore.tail)=0.38168 v(xdut.xout_x.xcore.tc)=0.34171 v(xdut.xout_x.xcore.xn)=1.1155 v(xdut.xout_x.xcore.xp)=1.1149 v(xdut.xout_x.xcore.zn)=1.1155 v(xdut.xout_x.xcore.zp)=1.1149
+ v(xdut.xout_x.xhall.an0)=0.94805 v(xdut.xout_x.xhall.an1)=0.94985 v(xdut.xout_x.xhall.an2)=0.95346 v(xdut.xout_x.xhall.an3)=0.94935 v(xdut.xout_x.xhall.an4)=0.94679 v(xdut.xout_x.xhall.ap0)=0.94818
+ v(xdut.xout_x.xhall.ap1)=0.95011 v(xdut.xout_x.xhall.ap2)=0.95396 v(xdut.xout_x.xhall.ap3)=0.95035 v(xdut.xout_x.xhall.ap4)=0.94879 v(xdut.xout_x.xhall.dump)=0.94625 v(xdut.xout_x.xhall.fn1)=0.94211
+ v(xdut.xout_x.xhall.fn2)=0.95104 v(xdut.xout_x.xhall.fn3)=0.95996 v(xdut.xout_x.xhall.fp1)=0.94511 v(xdut.xout_x.xhall.fp2)=0.95304 v(xdut.xout_x.xhall.fp3)=0.96096 v(xdut.xout_x.xhall.gb0)=1.7986
+ v(xdut.xout_x.xhall.gb1)=1.7986 v(xdut.xout_x.xhall.gb2)=0.0014057 v(xdut.xout_x.xhall.gb3)=1.7986 v(xdut.xout_x.xhall.gb4)=0.0014057 v(xdut.xout_x.xhall.gb5)=1.7986 v(xdut.xout_x.xhall.ln0)=0.94626
+ v(xdut.xout_x.xhall.ln1)=0.94626 v(xdut.xout_x.xhall.ln2)=0.96884 v(xdut.xout_x.xhall.ln3)=0.94626 v(xdut.xout_x.xhall.ln4)=0.96882 v(xdut.xout_x.xhall.ln5)=0.94621 v(xdut.xout_x.xhall.lp0)=0.94626
+ v(xdut.xout_x.xhall.lp1)=0.94626 v(xdut.xout_x.xhall.lp2)=0.96885 v(xdut.xout_x.xhall.lp3)=0.94626 v(xdut.xout_x.xhall.lp4)=0.96883 v(xdut.xout_x.xhall.lp5)=0.94622 v(xdut.xout_x.xhall.ltn)=0.94626
+ v(xdut.xout_x.xhall.ltp)=0.94626 v(xdut.xout_x.xhall.mn0)=0.94715 v(xdut.xout_x.xhall.mn1)=0.94806 v(xdut.xout_x.xhall.mn2)=0.96115 v(xdut.xout_x.xhall.mn3)=0.9478 v(xdut.xout_x.xhall.mn4)=0.95781
+ v(xdut.xout_x.xhall.mn5)=0.9397 v(xdut.xout_x.xhall.mp0)=0.94722 v(xdut.xout_x.xhall.mp1)=0.94818 v(xdut.xout_x.xhall.mp2)=0.9614 v(xdut.xout_x.xhall.mp3)=0.94831 v(xdut.xout_x.xhall.mp4)=0.95881
+ v(xdut.xout_x.xhall.mp5)=0.9417 v(xdut.xout_x.xhall.mtn)=0.94715 v(xdut.xout_x.xhall.mtp)=0.94722 v(xdut.xout_x.xoffset.bus)=0.96889 v(xdut.xout_x.xoffset.lbus)=0.96889 v(xdut.xout_x.xoffset.nd)=0.68194
+ v(xdut.xout_x.xoffset.vg)=0.89827 v(xdut.xout_x.xoffset.vgs)=1.7886 v(xdut.xout_y.enb)=0.0014057 v(xdut.xout_y.fn1)=1.0027 v(xdut.xout_y.fn2)=0.99146 v(xdut.xout_y.fn3)=0.98017
+ v(xdut.xout_y.fp1)=0.99678 v(xdut.xout_y.fp2)=0.98748 v(xdut.xout_y.fp3)=0.97819 v(xdut.xout_y.sumn)=0.96888 v(xdut.xout_y.sump)=0.96889 v(xdut.xout_y.xcoil.an0)=0.98242
+ v(xdut.xout_y.xcoil.an1)=0.9818 v(xdut.xout_y.xcoil.an2)=0.98056 v(xdut.xout_y.xcoil.an3)=0.97809 v(xdut.xout_y.xcoil.an4)=0.98021 v(xdut.xout_y.xcoil.ap0)=0.98242 v(xdut.xout_y.xcoil.ap1)=0.9818
+ v(xdut.xout_y.xcoil.ap2)=0.98057 v(xdut.xout_y.xcoil.ap3)=0.97809 v(xdut.xout_y.xcoil.ap4)=0.98021 v(xdut.xout_y.xcoil.dump)=0.98304 v(xdut.xout_y.xcoil.fn1)=0.98322 v(xdut.xout_y.xcoil.fn2)=0.97844
+ v(xdut.xout_y.xcoil.fn3)=0.97366 v(xdut.xout_y.xcoil.fp1)=0.98322 v(xdut.xout_y.xcoil.fp2)=0.97844 v(xdut.xout_y.xcoil.fp3)=0.97367 v(xdut.xout_y.xcoil.ln0)=0.98304 v(xdut.xout_y.xcoil.ln1)=0.98304
+ v(xdut.xout_y.xcoil.ln2)=0.98304 v(xdut.xout_y.xcoil.ln3)=0.96891 v(xdut.xout_y.xcoil.ln4)=0.96892 v(xdut.xout_y.xcoil.ln5)=0.98306 v(xdut.xout_y.xcoil.lp0)=0.98304 v(xdut.xout_y.xcoil.lp1)=0.98304
+ v(xdut.xout_y.xcoil.lp2)=0.98304 v(xdut.xout_y.xcoil.lp3)=0.96892 v(xdut.xout_y.xcoil.lp4)=0.96893 v(xdut.xout_y.xcoil.lp5)=0.98306 v(xdut.xout_y.xcoil.ltn)=0.98304 v(xdut.xout_y.xcoil.ltp)=0.98304
+ v(xdut.xout_y.xcoil.mn0)=0.98273 v(xdut.xout_y.xcoil.mn1)=0.98242 v(xdut.xout_y.xcoil.mn2)=0.9818 v(xdut.xout_y.xcoil.mn3)=0.9735 v(xdut.xout_y.xcoil.mn4)=0.97456 v(xdut.xout_y.xcoil.mn5)=0.98553
+ v(xdut.xout_y.xcoil.mp0)=0.98273 v(xdut.xout_y.xcoil.mp1)=0.98242 v(xdut.xout_y.xcoil.mp2)=0.9818 v(xdut.xout_y.xcoil.mp3)=0.97351 v(xdut.xout_y.xcoil.mp4)=0.97457 v(xdut.xout_y.xcoil.mp5)=0.98553
+ v(xdut.xout_y.xcoil.mtn)=0.98273 v(xdut.xout_y.xcoil.mtp)=0.98273 v(xdut.xout_y.xcore.cm)=1.0101 v(xdut.xout_y.xcore.cmd)=1.0466 v(xdut.xout_y.xcore.nb)=0.75808 v(xdut.xout_y.xcore.tail)=0.38168
+ v(xdut.xout_y.xcore.tc)=0.34171 v(xdut.xout_y.xcore.xn)=1.1155 v(xdut.xout_y.xcore.xp)=1.1149 v(xdut.xout_y.xcore.zn)=1.1155 v(xdut.xout_y.xcore.zp)=1.1149 v(xdut.xout_y.xhall.an0)=0.94805
+ v(xdut.xout_y.xhall.an1)=0.94985 v(xdut.xout_y.xhall.an2)=0.95346 v(xdut.xout_y.xhall.an3)=0.94935 v(xdut.xout_y.xhall.an4)=0.94679 v(xdut.xout_y.xhall.ap0)=0.94818 v(xdut.xout_y.xhall.ap1)=0.95011
+ v(xdut.xout_y.xhall.ap2)=0.95396 v(xdut.xout_y.xhall.ap3)=0.95035 v(xdut.xout_y.xhall.ap4)=0.94879 v(xdut.xout_y.xhall.dump)=0.94625 v(xdut.xout_y.xhall.fn1)=0.94211 v(xdut.xout_y.xhall.fn2)=0.95104
+ v(xdut.xout_y.xhall.fn3)=0.95996 v(xdut.xout_y.xhall.fp1)=0.94511 v(xdut.xout_y.xhall.fp2)=0.95304 v(xdut.xout_y.xhall.fp3)=0.96096 v(xdut.xout_y.xhall.gb0)=1.7986 v(xdut.xout_y.xhall.gb1)=1.7986
+ v(xdut.xout_y.xhall.gb2)=0.0014057 v(xdut.xout_y.xhall.gb3)=1.7986 v(xdut.xout_y.xhall.gb4)=0.0014057 v(xdut.xout_y.xhall.gb5)=1.7986 v(xdut.xout_y.xhall.ln0)=0.94626 v(xdut.xout_y.xhall.ln1)=0.94626
+ v(xdut.xout_y.xhall.ln2)=0.96884 v(xdut.xout_y.xhall.ln3)=0.94626 v(xdut.xout_y.xhall.ln4)=0.96882 v(xdut.xout_y.xhall.ln5)=0.94621 v(xdut.xout_y.xhall.lp0)=0.94626 v(xdut.xout_y.xhall.lp1)=0.94626
+ v(xdut.xout_y.xhall.lp2)=0.96885 v(xdut.xout_y.xhall.lp3)=0.94626 v(xdut.xout_y.xhall.lp4)=0.96883 v(xdut.xout_y.xhall.lp5)=0.94622 v(xdut.xout_y.xhall.ltn)=0.94626 v(xdut.xout_y.xhall.ltp)=0.94626
+ v(xdut.xout_y.xhall.mn0)=0.94715 v(xdut.xout_y.xhall.mn1)=0.94806 v(xdut.xout_y.xhall.mn2)=0.96115 v(xdut.xout_y.xhall.mn3)=0.9478 v(xdut.xout_y.xhall.mn4)=0.95781 v(xdut.xout_y.xhall.mn5)=0.9397
+ v(xdut.xout_y.xhall.mp0)=0.94722 v(xdut.xout_y.xhall.mp1)=0.94818 v(xdut.xout_y.xhall.mp2)=0.9614 v(xdut.xout_y.xhall.mp3)=0.94831 v(xdut.xout_y.xhall.mp4)=0.95881 v(xdut.xout_y.xhall.mp5)=0.9417
+ v(xdut.xout_y.xhall.mtn)=0.94715 v(xdut.xout_y.xhall.mtp)=0.94722 v(xdut.xout_y.xoffset.bus)=0.96889 v(xdut.xout_y.xoffset.lbus)=0.96889 v(xdut.xout_y.xoffset.nd)=0.68194 v(xdut.xout_y.xoffset.vg)=0.89827
+ v(xdut.xout_y.xoffset.vgs)=1.7886

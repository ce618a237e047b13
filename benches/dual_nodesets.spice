* Operating point of the two-axis fixture at tt, as nodesets
* Written by benches/nodesets.py from the dual_idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* Nodes that the codes drive or the temperature range moves far, resistor head nodes
* and the extraction's position-named nets are left out, so that a trim at other codes
* or a run at another temperature still reaches its operating point in a few Newton
* iterations.
.nodeset v(xdut.cm_cin_x)=0.95787 v(xdut.cm_cin_y)=0.95787 v(xdut.cm_hall_x)=0.96051 v(xdut.cm_hall_y)=0.96051 v(xdut.cm_loss_x)=0.95853 v(xdut.cm_loss_y)=0.95853
+ v(xdut.cm_out_x)=1.0282 v(xdut.cm_out_y)=1.0282 v(xdut.gn_x)=1.001 v(xdut.gn_y)=1.001 v(xdut.gp_x)=1.001 v(xdut.gp_y)=1.001
+ v(xdut.ib_cin_x)=0.96058 v(xdut.ib_cin_y)=0.96058 v(xdut.ib_dac_x)=1.0156 v(xdut.ib_dac_y)=1.0156 v(xdut.ib_hall_x)=0.96058 v(xdut.ib_hall_y)=0.96058
+ v(xdut.ib_loss_x)=0.96058 v(xdut.ib_loss_y)=0.96058 v(xdut.ib_out_x)=1.0156 v(xdut.ib_out_y)=1.0156 v(xdut.vcm_x)=1.001 v(xdut.vcm_y)=1.001
+ v(xdut.vcn_x)=0.98827 v(xdut.vcn_y)=0.98827 v(xdut.vcp_x)=0.98828 v(xdut.vcp_y)=0.98828 v(xdut.vhn_x)=0.93347 v(xdut.vhn_y)=0.93347
+ v(xdut.vhp_x)=0.93746 v(xdut.vhp_y)=0.93746 v(xdut.xbias.anyon)=1.7986 v(xdut.xbias.enb)=0.0014016 v(xdut.xbias.enb_y)=0.0014016 v(xdut.xbias.irefi)=0.82302
+ v(xdut.xbias.n1)=0.44935 v(xdut.xbias.n1y)=0.44935 v(xdut.xbias.n2)=0.44935 v(xdut.xbias.n2y)=0.44935 v(xdut.xbias.n3)=0.44935 v(xdut.xbias.n3y)=0.44935
+ v(xdut.xbias.n4)=0.44966 v(xdut.xbias.n4y)=0.44966 v(xdut.xbias.n5)=0.44966 v(xdut.xbias.n6)=0.44966 v(xdut.xbias.n6y)=0.44966 v(xdut.xbias.na)=0.46139
+ v(xdut.xbias.noro)=1.6508 v(xdut.xbias.nr)=0.077332 v(xdut.xbias.nref)=0.44809 v(xdut.xbias.ns1)=0.091701 v(xdut.xbias.ns1y)=0.091701 v(xdut.xbias.ns2)=0.091701
+ v(xdut.xbias.ns2y)=0.091701 v(xdut.xbias.ns3)=0.091701 v(xdut.xbias.ns3y)=0.091701 v(xdut.xbias.nsd)=0.79503 v(xdut.xbias.nvd)=0.6068 v(xdut.xbias.nvdy)=0.6068
+ v(xdut.xbias.offall)=0.001401 v(xdut.xbias.pg)=0.93663 v(xdut.xbias.vcasn)=1.2614 v(xdut.xbias.vcasn_x)=1.2614 v(xdut.xbias.vcasn_y)=1.2614 v(xdut.xbias.vks)=0.01504
+ v(xdut.xbias.vpb)=1.0156 v(xdut.xbias.vpb_x)=1.0156 v(xdut.xbias.vpb_y)=1.0156 v(xdut.xbias.vsu)=0.0054013 v(xdut.xclamp_x.an)=1.001 v(xdut.xclamp_x.ap)=1.001
+ v(xdut.xclamp_x.well_5_5_193_78)=1.001 v(xdut.xclamp_x.well_n88_5_193_78)=1.001 v(xdut.xclamp_y.an)=1.001 v(xdut.xclamp_y.ap)=1.001 v(xdut.xclamp_y.well_5_5_193_78)=1.001 v(xdut.xclamp_y.well_n88_5_193_78)=1.001
+ v(xdut.xcore_x.cbn)=0.001401 v(xdut.xcore_x.cbp)=0.001401 v(xdut.xcore_x.xbank_hall_bn0)=0.001401 v(xdut.xcore_x.xbank_hall_bn1)=0.001401 v(xdut.xcore_x.xbank_hall_bn2)=0.001401 v(xdut.xcore_x.xbank_hall_bn3)=0.001401
+ v(xdut.xcore_x.xbank_hall_bp0)=0.001401 v(xdut.xcore_x.xbank_hall_bp1)=0.001401 v(xdut.xcore_x.xbank_hall_bp2)=0.001401 v(xdut.xcore_x.xbank_hall_bp3)=0.001401 v(xdut.xcore_x.xcin_mcm_src)=1.6173 v(xdut.xcore_x.xcin_mln_src)=1.6175
+ v(xdut.xcore_x.xcin_mlp_src)=1.6175 v(xdut.xcore_x.xcin_mnb_src)=0.12129 v(xdut.xcore_x.xcin_mpib_src)=1.619 v(xdut.xcore_x.xcin_mpnb_src)=1.6185 v(xdut.xcore_x.xcin_mtn_src)=0.1208 v(xdut.xcore_x.xcin_mtp_src)=0.1208
+ v(xdut.xcore_x.xcin_mtra_src)=0.12075 v(xdut.xcore_x.xcin_mtrb_src)=0.12075 v(xdut.xcore_x.xcin_mtsa_src)=0.12074 v(xdut.xcore_x.xcin_mtsb_src)=0.12074 v(xdut.xcore_x.xcin_nbias)=0.79683 v(xdut.xcore_x.xcin_ra)=0.47148
+ v(xdut.xcore_x.xcin_rb)=0.47148 v(xdut.xcore_x.xcin_sa)=0.46931 v(xdut.xcore_x.xcin_sb)=0.4693 v(xdut.xcore_x.xcin_sn)=0.48441 v(xdut.xcore_x.xcin_sp)=0.48441 v(xdut.xcore_x.xhall_fn)=0.49378
+ v(xdut.xcore_x.xhall_fp)=0.49053 v(xdut.xcore_x.xhall_mcm_src)=1.6188 v(xdut.xcore_x.xhall_mlfn_src)=1.6233 v(xdut.xcore_x.xhall_mlfp_src)=1.6233 v(xdut.xcore_x.xhall_mln_src)=1.6235 v(xdut.xcore_x.xhall_mlp_src)=1.6235
+ v(xdut.xcore_x.xhall_mnb_src)=0.12129 v(xdut.xcore_x.xhall_mpib_src)=1.619 v(xdut.xcore_x.xhall_mpnb_src)=1.6185 v(xdut.xcore_x.xhall_mtfn_src)=0.12079 v(xdut.xcore_x.xhall_mtfp_src)=0.12078 v(xdut.xcore_x.xhall_mtn_src)=0.1208
+ v(xdut.xcore_x.xhall_mtp_src)=0.1208 v(xdut.xcore_x.xhall_mtra_src)=0.12075 v(xdut.xcore_x.xhall_mtrb_src)=0.12075 v(xdut.xcore_x.xhall_mtsa_src)=0.12075 v(xdut.xcore_x.xhall_mtsb_src)=0.12074 v(xdut.xcore_x.xhall_nbias)=0.79683
+ v(xdut.xcore_x.xhall_ra)=0.47205 v(xdut.xcore_x.xhall_rb)=0.47158 v(xdut.xcore_x.xhall_sa)=0.47286 v(xdut.xcore_x.xhall_sb)=0.46984 v(xdut.xcore_x.xhall_sn)=0.48311 v(xdut.xcore_x.xhall_sp)=0.48459
+ v(xdut.xcore_x.xloss_mcm_src)=1.6177 v(xdut.xcore_x.xloss_mln_src)=1.6177 v(xdut.xcore_x.xloss_mlp_src)=1.6177 v(xdut.xcore_x.xloss_mnb_src)=0.12121 v(xdut.xcore_x.xloss_mpib_src)=1.619 v(xdut.xcore_x.xloss_mpnb_src)=1.6185
+ v(xdut.xcore_x.xloss_mtra_src)=0.12069 v(xdut.xcore_x.xloss_mtrb_src)=0.12069 v(xdut.xcore_x.xloss_mtsa_src)=0.12068 v(xdut.xcore_x.xloss_mtsb_src)=0.12068 v(xdut.xcore_x.xloss_mtsn_src)=0.12073 v(xdut.xcore_x.xloss_mtsp_src)=0.12073
+ v(xdut.xcore_x.xloss_nbias)=0.79672 v(xdut.xcore_x.xloss_ra)=0.47156 v(xdut.xcore_x.xloss_rb)=0.47156 v(xdut.xcore_x.xloss_sa)=0.46927 v(xdut.xcore_x.xloss_sb)=0.46926 v(xdut.xcore_x.xloss_sn)=0.4934
+ v(xdut.xcore_x.xloss_sp)=0.49339 v(xdut.xcore_y.cbn)=0.001401 v(xdut.xcore_y.cbp)=0.001401 v(xdut.xcore_y.xbank_hall_bn0)=0.001401 v(xdut.xcore_y.xbank_hall_bn1)=0.001401 v(xdut.xcore_y.xbank_hall_bn2)=0.001401
+ v(xdut.xcore_y.xbank_hall_bn3)=0.001401 v(xdut.xcore_y.xbank_hall_bp0)=0.001401 v(xdut.xcore_y.xbank_hall_bp1)=0.001401 v(xdut.xcore_y.xbank_hall_bp2)=0.001401 v(xdut.xcore_y.xbank_hall_bp3)=0.001401 v(xdut.xcore_y.xcin_mcm_src)=1.6173
+ v(xdut.xcore_y.xcin_mln_src)=1.6175 v(xdut.xcore_y.xcin_mlp_src)=1.6175 v(xdut.xcore_y.xcin_mnb_src)=0.12129 v(xdut.xcore_y.xcin_mpib_src)=1.619 v(xdut.xcore_y.xcin_mpnb_src)=1.6185 v(xdut.xcore_y.xcin_mtn_src)=0.1208
+ v(xdut.xcore_y.xcin_mtp_src)=0.1208 v(xdut.xcore_y.xcin_mtra_src)=0.12075 v(xdut.xcore_y.xcin_mtrb_src)=0.12075 v(xdut.xcore_y.xcin_mtsa_src)=0.12074 v(xdut.xcore_y.xcin_mtsb_src)=0.12074 v(xdut.xcore_y.xcin_nbias)=0.79683
+ v(xdut.xcore_y.xcin_ra)=0.47148 v(xdut.xcore_y.xcin_rb)=0.47148 v(xdut.xcore_y.xcin_sa)=0.46931 v(xdut.xcore_y.xcin_sb)=0.4693 v(xdut.xcore_y.xcin_sn)=0.48441 v(xdut.xcore_y.xcin_sp)=0.48441
+ v(xdut.xcore_y.xhall_fn)=0.49378 v(xdut.xcore_y.xhall_fp)=0.49053 v(xdut.xcore_y.xhall_mcm_src)=1.6188 v(xdut.xcore_y.xhall_mlfn_src)=1.6233 v(xdut.xcore_y.xhall_mlfp_src)=1.6233 v(xdut.xcore_y.xhall_mln_src)=1.6235
+ v(xdut.xcore_y.xhall_mlp_src)=1.6235 v(xdut.xcore_y.xhall_mnb_src)=0.12129 v(xdut.xcore_y.xhall_mpib_src)=1.619 v(xdut.xcore_y.xhall_mpnb_src)=1.6185 v(xdut.xcore_y.xhall_mtfn_src)=0.12079 v(xdut.xcore_y.xhall_mtfp_src)=0.12078
+ v(xdut.xcore_y.xhall_mtn_src)=0.1208 v(xdut.xcore_y.xhall_mtp_src)=0.1208 v(xdut.xcore_y.xhall_mtra_src)=0.12075 v(xdut.xcore_y.xhall_mtrb_src)=0.12075 v(xdut.xcore_y.xhall_mtsa_src)=0.12075 v(xdut.xcore_y.xhall_mtsb_src)=0.12074
+ v(xdut.xcore_y.xhall_nbias)=0.79683 v(xdut.xcore_y.xhall_ra)=0.47205 v(xdut.xcore_y.xhall_rb)=0.47158 v(xdut.xcore_y.xhall_sa)=0.47286 v(xdut.xcore_y.xhall_sb)=0.46984 v(xdut.xcore_y.xhall_sn)=0.48311
+ v(xdut.xcore_y.xhall_sp)=0.48459 v(xdut.xcore_y.xloss_mcm_src)=1.6177 v(xdut.xcore_y.xloss_mln_src)=1.6177 v(xdut.xcore_y.xloss_mlp_src)=1.6177 v(xdut.xcore_y.xloss_mnb_src)=0.12121 v(xdut.xcore_y.xloss_mpib_src)=1.619
+ v(xdut.xcore_y.xloss_mpnb_src)=1.6185 v(xdut.xcore_y.xloss_mtra_src)=0.12069 v(xdut.xcore_y.xloss_mtrb_src)=0.12069 v(xdut.xcore_y.xloss_mtsa_src)=0.12068 v(xdut.xcore_y.xloss_mtsb_src)=0.12068 v(xdut.xcore_y.xloss_mtsn_src)=0.12073
+ v(xdut.xcore_y.xloss_mtsp_src)=0.12073 v(xdut.xcore_y.xloss_nbias)=0.79672 v(xdut.xcore_y.xloss_ra)=0.47156 v(xdut.xcore_y.xloss_rb)=0.47156 v(xdut.xcore_y.xloss_sa)=0.46927 v(xdut.xcore_y.xloss_sb)=0.46926
+ v(xdut.xcore_y.xloss_sn)=0.4934 v(xdut.xcore_y.xloss_sp)=0.49339 v(xdut.xout_x.enb)=0.0014016 v(xdut.xout_x.sumn)=0.96917 v(xdut.xout_x.sump)=0.96918 v(xdut.xout_x.xcoil_an0)=0.98271
+ v(xdut.xout_x.xcoil_an1)=0.98209 v(xdut.xout_x.xcoil_an2)=0.98085 v(xdut.xout_x.xcoil_an3)=0.97837 v(xdut.xout_x.xcoil_an4)=0.98049 v(xdut.xout_x.xcoil_ap0)=0.98271 v(xdut.xout_x.xcoil_ap1)=0.98209
+ v(xdut.xout_x.xcoil_ap2)=0.98085 v(xdut.xout_x.xcoil_ap3)=0.97837 v(xdut.xout_x.xcoil_ap4)=0.9805 v(xdut.xout_x.xcoil_dump)=0.98332 v(xdut.xout_x.xcoil_ln0)=0.98332 v(xdut.xout_x.xcoil_ln1)=0.98332
+ v(xdut.xout_x.xcoil_ln2)=0.98332 v(xdut.xout_x.xcoil_ln3)=0.9692 v(xdut.xout_x.xcoil_ln4)=0.9692 v(xdut.xout_x.xcoil_ln5)=0.98334 v(xdut.xout_x.xcoil_lp0)=0.98332 v(xdut.xout_x.xcoil_lp1)=0.98332
+ v(xdut.xout_x.xcoil_lp2)=0.98332 v(xdut.xout_x.xcoil_lp3)=0.96921 v(xdut.xout_x.xcoil_lp4)=0.96921 v(xdut.xout_x.xcoil_lp5)=0.98334 v(xdut.xout_x.xcoil_ltn)=0.98332 v(xdut.xout_x.xcoil_ltp)=0.98332
+ v(xdut.xout_x.xcore_cm)=1.0104 v(xdut.xout_x.xcore_cmd)=1.0466 v(xdut.xout_x.xcore_nb)=0.75807 v(xdut.xout_x.xcore_tail)=0.38165 v(xdut.xout_x.xcore_tc)=0.34196 v(xdut.xout_x.xcore_xn)=1.1154
+ v(xdut.xout_x.xcore_xp)=1.1148 v(xdut.xout_x.xcore_zn)=1.1154 v(xdut.xout_x.xcore_zp)=1.1148 v(xdut.xout_x.xhall_an0)=0.94834 v(xdut.xout_x.xhall_an1)=0.95014 v(xdut.xout_x.xhall_an2)=0.95374
+ v(xdut.xout_x.xhall_an3)=0.94963 v(xdut.xout_x.xhall_an4)=0.94707 v(xdut.xout_x.xhall_ap0)=0.94846 v(xdut.xout_x.xhall_ap1)=0.95039 v(xdut.xout_x.xhall_ap2)=0.95424 v(xdut.xout_x.xhall_ap3)=0.95063
+ v(xdut.xout_x.xhall_ap4)=0.94907 v(xdut.xout_x.xhall_dump)=0.94653 v(xdut.xout_x.xhall_gb0)=1.7986 v(xdut.xout_x.xhall_gb1)=1.7986 v(xdut.xout_x.xhall_gb2)=0.0014016 v(xdut.xout_x.xhall_gb3)=1.7986
+ v(xdut.xout_x.xhall_gb4)=0.0014016 v(xdut.xout_x.xhall_gb5)=1.7986 v(xdut.xout_x.xhall_ln0)=0.94654 v(xdut.xout_x.xhall_ln1)=0.94654 v(xdut.xout_x.xhall_ln2)=0.96912 v(xdut.xout_x.xhall_ln3)=0.94654
+ v(xdut.xout_x.xhall_ln4)=0.9691 v(xdut.xout_x.xhall_ln5)=0.94649 v(xdut.xout_x.xhall_lp0)=0.94654 v(xdut.xout_x.xhall_lp1)=0.94654 v(xdut.xout_x.xhall_lp2)=0.96914 v(xdut.xout_x.xhall_lp3)=0.94655
+ v(xdut.xout_x.xhall_lp4)=0.96912 v(xdut.xout_x.xhall_lp5)=0.9465 v(xdut.xout_x.xhall_ltn)=0.94654 v(xdut.xout_x.xhall_ltp)=0.94654 v(xdut.xout_x.xoffset_bus)=0.96918 v(xdut.xout_x.xoffset_lbus)=0.96917
+ v(xdut.xout_x.xoffset_nd)=0.68194 v(xdut.xout_x.xoffset_vg)=0.89705 v(xdut.xout_x.xoffset_vgs)=1.7885 v(xdut.xout_y.enb)=0.0014016 v(xdut.xout_y.sumn)=0.96917 v(xdut.xout_y.sump)=0.96918
+ v(xdut.xout_y.xcoil_an0)=0.98271 v(xdut.xout_y.xcoil_an1)=0.98209 v(xdut.xout_y.xcoil_an2)=0.98085 v(xdut.xout_y.xcoil_an3)=0.97837 v(xdut.xout_y.xcoil_an4)=0.98049 v(xdut.xout_y.xcoil_ap0)=0.98271
+ v(xdut.xout_y.xcoil_ap1)=0.98209 v(xdut.xout_y.xcoil_ap2)=0.98085 v(xdut.xout_y.xcoil_ap3)=0.97837 v(xdut.xout_y.xcoil_ap4)=0.9805 v(xdut.xout_y.xcoil_dump)=0.98332 v(xdut.xout_y.xcoil_ln0)=0.98332
+ v(xdut.xout_y.xcoil_ln1)=0.98332 v(xdut.xout_y.xcoil_ln2)=0.98332 v(xdut.xout_y.xcoil_ln3)=0.9692 v(xdut.xout_y.xcoil_ln4)=0.9692 v(xdut.xout_y.xcoil_ln5)=0.98334 v(xdut.xout_y.xcoil_lp0)=0.98332
+ v(xdut.xout_y.xcoil_lp1)=0.98332 v(xdut.xout_y.xcoil_lp2)=0.98332 v(xdut.xout_y.xcoil_lp3)=0.96921 v(xdut.xout_y.xcoil_lp4)=0.96921 v(xdut.xout_y.xcoil_lp5)=0.98334 v(xdut.xout_y.xcoil_ltn)=0.98332
+ v(xdut.xout_y.xcoil_ltp)=0.98332 v(xdut.xout_y.xcore_cm)=1.0104 v(xdut.xout_y.xcore_cmd)=1.0466 v(xdut.xout_y.xcore_nb)=0.75807 v(xdut.xout_y.xcore_tail)=0.38165 v(xdut.xout_y.xcore_tc)=0.34196
+ v(xdut.xout_y.xcore_xn)=1.1154 v(xdut.xout_y.xcore_xp)=1.1148 v(xdut.xout_y.xcore_zn)=1.1154 v(xdut.xout_y.xcore_zp)=1.1148 v(xdut.xout_y.xhall_an0)=0.94834 v(xdut.xout_y.xhall_an1)=0.95014
+ v(xdut.xout_y.xhall_an2)=0.95374 v(xdut.xout_y.xhall_an3)=0.94963 v(xdut.xout_y.xhall_an4)=0.94707 v(xdut.xout_y.xhall_ap0)=0.94846 v(xdut.xout_y.xhall_ap1)=0.95039 v(xdut.xout_y.xhall_ap2)=0.95424
+ v(xdut.xout_y.xhall_ap3)=0.95063 v(xdut.xout_y.xhall_ap4)=0.94907 v(xdut.xout_y.xhall_dump)=0.94653 v(xdut.xout_y.xhall_gb0)=1.7986 v(xdut.xout_y.xhall_gb1)=1.7986 v(xdut.xout_y.xhall_gb2)=0.0014016
+ v(xdut.xout_y.xhall_gb3)=1.7986 v(xdut.xout_y.xhall_gb4)=0.0014016 v(xdut.xout_y.xhall_gb5)=1.7986 v(xdut.xout_y.xhall_ln0)=0.94654 v(xdut.xout_y.xhall_ln1)=0.94654 v(xdut.xout_y.xhall_ln2)=0.96912
+ v(xdut.xout_y.xhall_ln3)=0.94654 v(xdut.xout_y.xhall_ln4)=0.9691 v(xdut.xout_y.xhall_ln5)=0.94649 v(xdut.xout_y.xhall_lp0)=0.94654 v(xdut.xout_y.xhall_lp1)=0.94654 v(xdut.xout_y.xhall_lp2)=0.96914
+ v(xdut.xout_y.xhall_lp3)=0.94655 v(xdut.xout_y.xhall_lp4)=0.96912 v(xdut.xout_y.xhall_lp5)=0.9465 v(xdut.xout_y.xhall_ltn)=0.94654 v(xdut.xout_y.xhall_ltp)=0.94654 v(xdut.xout_y.xoffset_bus)=0.96918
+ v(xdut.xout_y.xoffset_lbus)=0.96917 v(xdut.xout_y.xoffset_nd)=0.68194 v(xdut.xout_y.xoffset_vg)=0.89705 v(xdut.xout_y.xoffset_vgs)=1.7885

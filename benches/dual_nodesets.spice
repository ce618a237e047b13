* Operating point of the two-axis fixture at tt, as nodesets
* Written by benches/nodesets.py from the dual_idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* Nodes that the codes drive or the temperature range moves far, resistor head nodes
* and the extraction's position-named nets are left out, so that a trim at other codes
* or a run at another temperature still reaches its operating point in a few Newton
* iterations.
.nodeset v(xdut.cm_cin_x)=0.95789 v(xdut.cm_cin_y)=0.95789 v(xdut.cm_hall_x)=0.96053 v(xdut.cm_hall_y)=0.96053 v(xdut.cm_loss_x)=0.95855 v(xdut.cm_loss_y)=0.95855
+ v(xdut.cm_out_x)=1.0282 v(xdut.cm_out_y)=1.0282 v(xdut.gn_x)=1.0009 v(xdut.gn_y)=1.0009 v(xdut.gp_x)=1.0009 v(xdut.gp_y)=1.0009
+ v(xdut.ib_cin_x)=0.9606 v(xdut.ib_cin_y)=0.9606 v(xdut.ib_dac_x)=1.0086 v(xdut.ib_dac_y)=1.0086 v(xdut.ib_hall_x)=0.9606 v(xdut.ib_hall_y)=0.9606
+ v(xdut.ib_loss_x)=0.9606 v(xdut.ib_loss_y)=0.9606 v(xdut.ib_out_x)=1.0157 v(xdut.ib_out_y)=1.0157 v(xdut.vcm_x)=1.0009 v(xdut.vcm_y)=1.0009
+ v(xdut.vcn_x)=0.98824 v(xdut.vcn_y)=0.98824 v(xdut.vcp_x)=0.98825 v(xdut.vcp_y)=0.98825 v(xdut.vhn_x)=0.93344 v(xdut.vhn_y)=0.93344
+ v(xdut.vhp_x)=0.93743 v(xdut.vhp_y)=0.93743 v(xdut.xbias.anyon)=1.7986 v(xdut.xbias.enb)=0.0013772 v(xdut.xbias.enb_y)=0.0013772 v(xdut.xbias.irefi)=0.823
+ v(xdut.xbias.n1)=0.44933 v(xdut.xbias.n1y)=0.44933 v(xdut.xbias.n2)=0.44933 v(xdut.xbias.n2y)=0.44933 v(xdut.xbias.n3)=0.44933 v(xdut.xbias.n3y)=0.44933
+ v(xdut.xbias.n4)=0.44964 v(xdut.xbias.n4y)=0.44964 v(xdut.xbias.n5)=0.44964 v(xdut.xbias.n6)=0.44959 v(xdut.xbias.n6y)=0.44959 v(xdut.xbias.na)=0.46136
+ v(xdut.xbias.noro)=1.5586 v(xdut.xbias.nr)=0.077308 v(xdut.xbias.nref)=0.44806 v(xdut.xbias.ns1)=0.091678 v(xdut.xbias.ns1y)=0.091678 v(xdut.xbias.ns2)=0.091678
+ v(xdut.xbias.ns2y)=0.091678 v(xdut.xbias.ns3)=0.091678 v(xdut.xbias.ns3y)=0.091678 v(xdut.xbias.nsd)=0.795 v(xdut.xbias.nvd)=0.60678 v(xdut.xbias.nvdy)=0.60678
+ v(xdut.xbias.offall)=0.0013766 v(xdut.xbias.pg)=0.93665 v(xdut.xbias.vcasn)=1.2613 v(xdut.xbias.vcasn_x)=1.2613 v(xdut.xbias.vcasn_y)=1.2613 v(xdut.xbias.vks)=0.015016
+ v(xdut.xbias.vpb)=1.0157 v(xdut.xbias.vpb_x)=1.0157 v(xdut.xbias.vpb_y)=1.0157 v(xdut.xbias.vsu)=0.0053772 v(xdut.xclamp_x.an)=1.0009 v(xdut.xclamp_x.ap)=1.0009
+ v(xdut.xclamp_x.well_5_5_193_78)=0.88487 v(xdut.xclamp_x.well_n88_5_193_78)=0.88487 v(xdut.xclamp_y.an)=1.0009 v(xdut.xclamp_y.ap)=1.0009 v(xdut.xclamp_y.well_5_5_193_78)=0.88487 v(xdut.xclamp_y.well_n88_5_193_78)=0.88487
+ v(xdut.xcore_x.cbn)=0.0013766 v(xdut.xcore_x.cbp)=0.0013766 v(xdut.xcore_x.xbank_hall_bn0)=0.0013766 v(xdut.xcore_x.xbank_hall_bn1)=0.0013766 v(xdut.xcore_x.xbank_hall_bn2)=0.0013766 v(xdut.xcore_x.xbank_hall_bn3)=0.00078978
+ v(xdut.xcore_x.xbank_hall_bp0)=0.0013766 v(xdut.xcore_x.xbank_hall_bp1)=0.0013766 v(xdut.xcore_x.xbank_hall_bp2)=0.0013766 v(xdut.xcore_x.xbank_hall_bp3)=0.00078978 v(xdut.xcore_x.xcin_mcm_src)=1.6173 v(xdut.xcore_x.xcin_mln_src)=1.6175
+ v(xdut.xcore_x.xcin_mlp_src)=1.6175 v(xdut.xcore_x.xcin_mnb_src)=0.12127 v(xdut.xcore_x.xcin_mpib_src)=1.619 v(xdut.xcore_x.xcin_mpnb_src)=1.6185 v(xdut.xcore_x.xcin_mtn_src)=0.12078 v(xdut.xcore_x.xcin_mtp_src)=0.12078
+ v(xdut.xcore_x.xcin_mtra_src)=0.12072 v(xdut.xcore_x.xcin_mtrb_src)=0.12072 v(xdut.xcore_x.xcin_mtsa_src)=0.12072 v(xdut.xcore_x.xcin_mtsb_src)=0.12072 v(xdut.xcore_x.xcin_nbias)=0.7968 v(xdut.xcore_x.xcin_ra)=0.47145
+ v(xdut.xcore_x.xcin_rb)=0.47145 v(xdut.xcore_x.xcin_sa)=0.46928 v(xdut.xcore_x.xcin_sb)=0.46928 v(xdut.xcore_x.xcin_sn)=0.48437 v(xdut.xcore_x.xcin_sp)=0.48437 v(xdut.xcore_x.xhall_fn)=0.49375
+ v(xdut.xcore_x.xhall_fp)=0.4905 v(xdut.xcore_x.xhall_mcm_src)=1.6188 v(xdut.xcore_x.xhall_mlfn_src)=1.6233 v(xdut.xcore_x.xhall_mlfp_src)=1.6234 v(xdut.xcore_x.xhall_mln_src)=1.6235 v(xdut.xcore_x.xhall_mlp_src)=1.6235
+ v(xdut.xcore_x.xhall_mnb_src)=0.12127 v(xdut.xcore_x.xhall_mpib_src)=1.619 v(xdut.xcore_x.xhall_mpnb_src)=1.6185 v(xdut.xcore_x.xhall_mtfn_src)=0.12077 v(xdut.xcore_x.xhall_mtfp_src)=0.12076 v(xdut.xcore_x.xhall_mtn_src)=0.12077
+ v(xdut.xcore_x.xhall_mtp_src)=0.12078 v(xdut.xcore_x.xhall_mtra_src)=0.12073 v(xdut.xcore_x.xhall_mtrb_src)=0.12072 v(xdut.xcore_x.xhall_mtsa_src)=0.12073 v(xdut.xcore_x.xhall_mtsb_src)=0.12072 v(xdut.xcore_x.xhall_nbias)=0.7968
+ v(xdut.xcore_x.xhall_ra)=0.47202 v(xdut.xcore_x.xhall_rb)=0.47156 v(xdut.xcore_x.xhall_sa)=0.47283 v(xdut.xcore_x.xhall_sb)=0.46981 v(xdut.xcore_x.xhall_sn)=0.48311 v(xdut.xcore_x.xhall_sp)=0.48459
+ v(xdut.xcore_x.xloss_mcm_src)=1.6177 v(xdut.xcore_x.xloss_mln_src)=1.6178 v(xdut.xcore_x.xloss_mlp_src)=1.6178 v(xdut.xcore_x.xloss_mnb_src)=0.12119 v(xdut.xcore_x.xloss_mpib_src)=1.619 v(xdut.xcore_x.xloss_mpnb_src)=1.6185
+ v(xdut.xcore_x.xloss_mtra_src)=0.12067 v(xdut.xcore_x.xloss_mtrb_src)=0.12067 v(xdut.xcore_x.xloss_mtsa_src)=0.12066 v(xdut.xcore_x.xloss_mtsb_src)=0.12066 v(xdut.xcore_x.xloss_mtsn_src)=0.12071 v(xdut.xcore_x.xloss_mtsp_src)=0.12071
+ v(xdut.xcore_x.xloss_nbias)=0.7967 v(xdut.xcore_x.xloss_ra)=0.47154 v(xdut.xcore_x.xloss_rb)=0.47154 v(xdut.xcore_x.xloss_sa)=0.46924 v(xdut.xcore_x.xloss_sb)=0.46923 v(xdut.xcore_x.xloss_sn)=0.49337
+ v(xdut.xcore_x.xloss_sp)=0.49336 v(xdut.xcore_y.cbn)=0.0013766 v(xdut.xcore_y.cbp)=0.0013766 v(xdut.xcore_y.xbank_hall_bn0)=0.0013766 v(xdut.xcore_y.xbank_hall_bn1)=0.0013766 v(xdut.xcore_y.xbank_hall_bn2)=0.0013766
+ v(xdut.xcore_y.xbank_hall_bn3)=0.00078978 v(xdut.xcore_y.xbank_hall_bp0)=0.0013766 v(xdut.xcore_y.xbank_hall_bp1)=0.0013766 v(xdut.xcore_y.xbank_hall_bp2)=0.0013766 v(xdut.xcore_y.xbank_hall_bp3)=0.00078978 v(xdut.xcore_y.xcin_mcm_src)=1.6173
+ v(xdut.xcore_y.xcin_mln_src)=1.6175 v(xdut.xcore_y.xcin_mlp_src)=1.6175 v(xdut.xcore_y.xcin_mnb_src)=0.12127 v(xdut.xcore_y.xcin_mpib_src)=1.619 v(xdut.xcore_y.xcin_mpnb_src)=1.6185 v(xdut.xcore_y.xcin_mtn_src)=0.12078
+ v(xdut.xcore_y.xcin_mtp_src)=0.12078 v(xdut.xcore_y.xcin_mtra_src)=0.12072 v(xdut.xcore_y.xcin_mtrb_src)=0.12072 v(xdut.xcore_y.xcin_mtsa_src)=0.12072 v(xdut.xcore_y.xcin_mtsb_src)=0.12072 v(xdut.xcore_y.xcin_nbias)=0.7968
+ v(xdut.xcore_y.xcin_ra)=0.47145 v(xdut.xcore_y.xcin_rb)=0.47145 v(xdut.xcore_y.xcin_sa)=0.46928 v(xdut.xcore_y.xcin_sb)=0.46928 v(xdut.xcore_y.xcin_sn)=0.48437 v(xdut.xcore_y.xcin_sp)=0.48437
+ v(xdut.xcore_y.xhall_fn)=0.49375 v(xdut.xcore_y.xhall_fp)=0.4905 v(xdut.xcore_y.xhall_mcm_src)=1.6188 v(xdut.xcore_y.xhall_mlfn_src)=1.6233 v(xdut.xcore_y.xhall_mlfp_src)=1.6234 v(xdut.xcore_y.xhall_mln_src)=1.6235
+ v(xdut.xcore_y.xhall_mlp_src)=1.6235 v(xdut.xcore_y.xhall_mnb_src)=0.12127 v(xdut.xcore_y.xhall_mpib_src)=1.619 v(xdut.xcore_y.xhall_mpnb_src)=1.6185 v(xdut.xcore_y.xhall_mtfn_src)=0.12077 v(xdut.xcore_y.xhall_mtfp_src)=0.12076
+ v(xdut.xcore_y.xhall_mtn_src)=0.12077 v(xdut.xcore_y.xhall_mtp_src)=0.12078 v(xdut.xcore_y.xhall_mtra_src)=0.12073 v(xdut.xcore_y.xhall_mtrb_src)=0.12072 v(xdut.xcore_y.xhall_mtsa_src)=0.12073 v(xdut.xcore_y.xhall_mtsb_src)=0.12072
+ v(xdut.xcore_y.xhall_nbias)=0.7968 v(xdut.xcore_y.xhall_ra)=0.47202 v(xdut.xcore_y.xhall_rb)=0.47156 v(xdut.xcore_y.xhall_sa)=0.47283 v(xdut.xcore_y.xhall_sb)=0.46981 v(xdut.xcore_y.xhall_sn)=0.48311
+ v(xdut.xcore_y.xhall_sp)=0.48459 v(xdut.xcore_y.xloss_mcm_src)=1.6177 v(xdut.xcore_y.xloss_mln_src)=1.6178 v(xdut.xcore_y.xloss_mlp_src)=1.6178 v(xdut.xcore_y.xloss_mnb_src)=0.12119 v(xdut.xcore_y.xloss_mpib_src)=1.619
+ v(xdut.xcore_y.xloss_mpnb_src)=1.6185 v(xdut.xcore_y.xloss_mtra_src)=0.12067 v(xdut.xcore_y.xloss_mtrb_src)=0.12067 v(xdut.xcore_y.xloss_mtsa_src)=0.12066 v(xdut.xcore_y.xloss_mtsb_src)=0.12066 v(xdut.xcore_y.xloss_mtsn_src)=0.12071
+ v(xdut.xcore_y.xloss_mtsp_src)=0.12071 v(xdut.xcore_y.xloss_nbias)=0.7967 v(xdut.xcore_y.xloss_ra)=0.47154 v(xdut.xcore_y.xloss_rb)=0.47154 v(xdut.xcore_y.xloss_sa)=0.46924 v(xdut.xcore_y.xloss_sb)=0.46923
+ v(xdut.xcore_y.xloss_sn)=0.49337 v(xdut.xcore_y.xloss_sp)=0.49336 v(xdut.xout_x.enb)=0.0013772 v(xdut.xout_x.sumn)=0.96912 v(xdut.xout_x.sump)=0.96913 v(xdut.xout_x.xcoil_an0)=0.98267
+ v(xdut.xout_x.xcoil_an1)=0.98205 v(xdut.xout_x.xcoil_an2)=0.98081 v(xdut.xout_x.xcoil_an3)=0.97833 v(xdut.xout_x.xcoil_an4)=0.98045 v(xdut.xout_x.xcoil_ap0)=0.98267 v(xdut.xout_x.xcoil_ap1)=0.98205
+ v(xdut.xout_x.xcoil_ap2)=0.98081 v(xdut.xout_x.xcoil_ap3)=0.97834 v(xdut.xout_x.xcoil_ap4)=0.98046 v(xdut.xout_x.xcoil_dump)=0.98329 v(xdut.xout_x.xcoil_ln0)=0.98329 v(xdut.xout_x.xcoil_ln1)=0.98328
+ v(xdut.xout_x.xcoil_ln2)=0.98328 v(xdut.xout_x.xcoil_ln3)=0.96915 v(xdut.xout_x.xcoil_ln4)=0.96916 v(xdut.xout_x.xcoil_ln5)=0.9833 v(xdut.xout_x.xcoil_lp0)=0.98329 v(xdut.xout_x.xcoil_lp1)=0.98328
+ v(xdut.xout_x.xcoil_lp2)=0.98328 v(xdut.xout_x.xcoil_lp3)=0.96916 v(xdut.xout_x.xcoil_lp4)=0.96917 v(xdut.xout_x.xcoil_lp5)=0.9833 v(xdut.xout_x.xcoil_ltn)=0.98329 v(xdut.xout_x.xcoil_ltp)=0.98329
+ v(xdut.xout_x.xcore_cm)=1.0103 v(xdut.xout_x.xcore_cmd)=1.0466 v(xdut.xout_x.xcore_nb)=0.75805 v(xdut.xout_x.xcore_tail)=0.38161 v(xdut.xout_x.xcore_tc)=0.34193 v(xdut.xout_x.xcore_xn)=1.1154
+ v(xdut.xout_x.xcore_xp)=1.1148 v(xdut.xout_x.xcore_zn)=1.1154 v(xdut.xout_x.xcore_zp)=1.1148 v(xdut.xout_x.xhall_an0)=0.9483 v(xdut.xout_x.xhall_an1)=0.9501 v(xdut.xout_x.xhall_an2)=0.9537
+ v(xdut.xout_x.xhall_an3)=0.94959 v(xdut.xout_x.xhall_an4)=0.94704 v(xdut.xout_x.xhall_ap0)=0.94842 v(xdut.xout_x.xhall_ap1)=0.95035 v(xdut.xout_x.xhall_ap2)=0.9542 v(xdut.xout_x.xhall_ap3)=0.9506
+ v(xdut.xout_x.xhall_ap4)=0.94904 v(xdut.xout_x.xhall_dump)=0.94649 v(xdut.xout_x.xhall_gb0)=1.7986 v(xdut.xout_x.xhall_gb1)=1.7986 v(xdut.xout_x.xhall_gb2)=0.0013772 v(xdut.xout_x.xhall_gb3)=1.7986
+ v(xdut.xout_x.xhall_gb4)=0.0013772 v(xdut.xout_x.xhall_gb5)=1.7986 v(xdut.xout_x.xhall_ln0)=0.9465 v(xdut.xout_x.xhall_ln1)=0.94651 v(xdut.xout_x.xhall_ln2)=0.96908 v(xdut.xout_x.xhall_ln3)=0.9465
+ v(xdut.xout_x.xhall_ln4)=0.96906 v(xdut.xout_x.xhall_ln5)=0.94645 v(xdut.xout_x.xhall_lp0)=0.9465 v(xdut.xout_x.xhall_lp1)=0.94651 v(xdut.xout_x.xhall_lp2)=0.96909 v(xdut.xout_x.xhall_lp3)=0.94651
+ v(xdut.xout_x.xhall_lp4)=0.96908 v(xdut.xout_x.xhall_lp5)=0.94647 v(xdut.xout_x.xhall_ltn)=0.9465 v(xdut.xout_x.xhall_ltp)=0.9465 v(xdut.xout_x.xoffset_bus)=0.96912 v(xdut.xout_x.xoffset_lbus)=0.96913
+ v(xdut.xout_x.xoffset_vg)=0.43238 v(xdut.xout_x.xoffset_vgs)=0.0057027 v(xdut.xout_y.enb)=0.0013772 v(xdut.xout_y.sumn)=0.96912 v(xdut.xout_y.sump)=0.96913 v(xdut.xout_y.xcoil_an0)=0.98267
+ v(xdut.xout_y.xcoil_an1)=0.98205 v(xdut.xout_y.xcoil_an2)=0.98081 v(xdut.xout_y.xcoil_an3)=0.97833 v(xdut.xout_y.xcoil_an4)=0.98045 v(xdut.xout_y.xcoil_ap0)=0.98267 v(xdut.xout_y.xcoil_ap1)=0.98205
+ v(xdut.xout_y.xcoil_ap2)=0.98081 v(xdut.xout_y.xcoil_ap3)=0.97834 v(xdut.xout_y.xcoil_ap4)=0.98046 v(xdut.xout_y.xcoil_dump)=0.98329 v(xdut.xout_y.xcoil_ln0)=0.98329 v(xdut.xout_y.xcoil_ln1)=0.98328
+ v(xdut.xout_y.xcoil_ln2)=0.98328 v(xdut.xout_y.xcoil_ln3)=0.96915 v(xdut.xout_y.xcoil_ln4)=0.96916 v(xdut.xout_y.xcoil_ln5)=0.9833 v(xdut.xout_y.xcoil_lp0)=0.98329 v(xdut.xout_y.xcoil_lp1)=0.98328
+ v(xdut.xout_y.xcoil_lp2)=0.98328 v(xdut.xout_y.xcoil_lp3)=0.96916 v(xdut.xout_y.xcoil_lp4)=0.96917 v(xdut.xout_y.xcoil_lp5)=0.9833 v(xdut.xout_y.xcoil_ltn)=0.98329 v(xdut.xout_y.xcoil_ltp)=0.98329
+ v(xdut.xout_y.xcore_cm)=1.0103 v(xdut.xout_y.xcore_cmd)=1.0466 v(xdut.xout_y.xcore_nb)=0.75805 v(xdut.xout_y.xcore_tail)=0.38161 v(xdut.xout_y.xcore_tc)=0.34193 v(xdut.xout_y.xcore_xn)=1.1154
+ v(xdut.xout_y.xcore_xp)=1.1148 v(xdut.xout_y.xcore_zn)=1.1154 v(xdut.xout_y.xcore_zp)=1.1148 v(xdut.xout_y.xhall_an0)=0.9483 v(xdut.xout_y.xhall_an1)=0.9501 v(xdut.xout_y.xhall_an2)=0.9537
+ v(xdut.xout_y.xhall_an3)=0.94959 v(xdut.xout_y.xhall_an4)=0.94704 v(xdut.xout_y.xhall_ap0)=0.94842 v(xdut.xout_y.xhall_ap1)=0.95035 v(xdut.xout_y.xhall_ap2)=0.9542 v(xdut.xout_y.xhall_ap3)=0.9506
+ v(xdut.xout_y.xhall_ap4)=0.94904 v(xdut.xout_y.xhall_dump)=0.94649 v(xdut.xout_y.xhall_gb0)=1.7986 v(xdut.xout_y.xhall_gb1)=1.7986 v(xdut.xout_y.xhall_gb2)=0.0013772 v(xdut.xout_y.xhall_gb3)=1.7986
+ v(xdut.xout_y.xhall_gb4)=0.0013772 v(xdut.xout_y.xhall_gb5)=1.7986 v(xdut.xout_y.xhall_ln0)=0.9465 v(xdut.xout_y.xhall_ln1)=0.94651 v(xdut.xout_y.xhall_ln2)=0.96908 v(xdut.xout_y.xhall_ln3)=0.9465
+ v(xdut.xout_y.xhall_ln4)=0.96906 v(xdut.xout_y.xhall_ln5)=0.94645 v(xdut.xout_y.xhall_lp0)=0.9465 v(xdut.xout_y.xhall_lp1)=0.94651 v(xdut.xout_y.xhall_lp2)=0.96909 v(xdut.xout_y.xhall_lp3)=0.94651
+ v(xdut.xout_y.xhall_lp4)=0.96908 v(xdut.xout_y.xhall_lp5)=0.94647 v(xdut.xout_y.xhall_ltn)=0.9465 v(xdut.xout_y.xhall_ltp)=0.9465 v(xdut.xout_y.xoffset_bus)=0.96912 v(xdut.xout_y.xoffset_lbus)=0.96913
+ v(xdut.xout_y.xoffset_vg)=0.43238 v(xdut.xout_y.xoffset_vgs)=0.0057027

* Operating point of the channel fixture at tt, as nodesets
* Written by benches/nodesets.py from the idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* Nodes that the codes drive or the temperature range moves far, resistor head nodes
* and the extraction's position-named nets are left out, so that a trim at other codes
* or a run at another temperature still reaches its operating point in a few Newton
* iterations.
.nodeset v(xdut.cm_cin)=0.95924 v(xdut.cm_hall)=0.96187 v(xdut.cm_loss)=0.9599 v(xdut.cm_out)=1.0296 v(xdut.gn)=0.99961 v(xdut.gp)=0.99961
+ v(xdut.ib_cin)=0.96195 v(xdut.ib_cin_y)=1.8 v(xdut.ib_dac)=1.01 v(xdut.ib_dac_y)=1.8 v(xdut.ib_hall)=0.96195 v(xdut.ib_hall_y)=1.8
+ v(xdut.ib_loss)=0.96195 v(xdut.ib_loss_y)=1.8 v(xdut.ib_out)=1.017 v(xdut.ib_out_y)=1.8 v(xdut.vcm)=0.99962 v(xdut.vcm_y)=0.065056
+ v(xdut.vcn)=0.98694 v(xdut.vcp)=0.98694 v(xdut.vhn)=0.93213 v(xdut.vhp)=0.93612 v(xdut.xbias.anyon)=1.8 v(xdut.xbias.enb)=6.2204e-07
+ v(xdut.xbias.enb_y)=1.8 v(xdut.xbias.irefi)=0.82162 v(xdut.xbias.n1)=0.44803 v(xdut.xbias.n1y)=3.4715e-09 v(xdut.xbias.n2)=0.44803 v(xdut.xbias.n2y)=3.4715e-09
+ v(xdut.xbias.n3)=0.44803 v(xdut.xbias.n3y)=3.4715e-09 v(xdut.xbias.n4)=0.44835 v(xdut.xbias.n4y)=3.4959e-09 v(xdut.xbias.n5)=0.44835 v(xdut.xbias.n6)=0.4483
+ v(xdut.xbias.n6y)=3.4959e-09 v(xdut.xbias.na)=0.46 v(xdut.xbias.noro)=0.36098 v(xdut.xbias.nr)=0.07596 v(xdut.xbias.nref)=0.44676 v(xdut.xbias.ns1)=0.09034
+ v(xdut.xbias.ns1y)=2.4216e-09 v(xdut.xbias.ns2)=0.09034 v(xdut.xbias.ns2y)=2.4216e-09 v(xdut.xbias.ns3)=0.09034 v(xdut.xbias.ns3y)=2.4216e-09 v(xdut.xbias.nsd)=0.79371
+ v(xdut.xbias.nvd)=0.60541 v(xdut.xbias.nvdy)=0.065055 v(xdut.xbias.offall)=3.4015e-07 v(xdut.xbias.pg)=0.93796 v(xdut.xbias.vcasn)=1.26 v(xdut.xbias.vcasn_x)=1.26
+ v(xdut.xbias.vcasn_y)=1.3026e-07 v(xdut.xbias.vks)=0.013688 v(xdut.xbias.vpb)=1.017 v(xdut.xbias.vpb_x)=1.017 v(xdut.xbias.vpb_y)=1.8 v(xdut.xbias.vsu)=0.0040155
+ v(xdut.xclamp.an)=0.99961 v(xdut.xclamp.ap)=0.99961 v(xdut.xcore.cbn)=-8.9881e-105 v(xdut.xcore.cbp)=-8.9881e-105 v(xdut.xcore.xbank_hall_bn0)=2.825e-62 v(xdut.xcore.xbank_hall_bn1)=-9.7151e-63
+ v(xdut.xcore.xbank_hall_bn2)=3.8286e-62 v(xdut.xcore.xbank_hall_bn3)=-7.2618e-34 v(xdut.xcore.xbank_hall_bp0)=2.825e-62 v(xdut.xcore.xbank_hall_bp1)=-9.7151e-63 v(xdut.xcore.xbank_hall_bp2)=3.8286e-62 v(xdut.xcore.xbank_hall_bp3)=-7.2618e-34
+ v(xdut.xcore.xcin_mcm_src)=1.6187 v(xdut.xcore.xcin_mln_src)=1.6189 v(xdut.xcore.xcin_mlp_src)=1.6189 v(xdut.xcore.xcin_mnb_src)=0.11991 v(xdut.xcore.xcin_mpib_src)=1.6203 v(xdut.xcore.xcin_mpnb_src)=1.6199
+ v(xdut.xcore.xcin_mtn_src)=0.11942 v(xdut.xcore.xcin_mtp_src)=0.11942 v(xdut.xcore.xcin_mtra_src)=0.11936 v(xdut.xcore.xcin_mtrb_src)=0.11936 v(xdut.xcore.xcin_mtsa_src)=0.11936 v(xdut.xcore.xcin_mtsb_src)=0.11936
+ v(xdut.xcore.xcin_nbias)=0.79546 v(xdut.xcore.xcin_ra)=0.47015 v(xdut.xcore.xcin_rb)=0.47015 v(xdut.xcore.xcin_sa)=0.46798 v(xdut.xcore.xcin_sb)=0.46798 v(xdut.xcore.xcin_sn)=0.48304
+ v(xdut.xcore.xcin_sp)=0.48304 v(xdut.xcore.xhall_fn)=0.49243 v(xdut.xcore.xhall_fp)=0.48918 v(xdut.xcore.xhall_mcm_src)=1.6202 v(xdut.xcore.xhall_mlfn_src)=1.6247 v(xdut.xcore.xhall_mlfp_src)=1.6247
+ v(xdut.xcore.xhall_mln_src)=1.6248 v(xdut.xcore.xhall_mlp_src)=1.6248 v(xdut.xcore.xhall_mnb_src)=0.11991 v(xdut.xcore.xhall_mpib_src)=1.6203 v(xdut.xcore.xhall_mpnb_src)=1.6199 v(xdut.xcore.xhall_mtfn_src)=0.11941
+ v(xdut.xcore.xhall_mtfp_src)=0.1194 v(xdut.xcore.xhall_mtn_src)=0.11942 v(xdut.xcore.xhall_mtp_src)=0.11942 v(xdut.xcore.xhall_mtra_src)=0.11936 v(xdut.xcore.xhall_mtrb_src)=0.11936 v(xdut.xcore.xhall_mtsa_src)=0.11937
+ v(xdut.xcore.xhall_mtsb_src)=0.11936 v(xdut.xcore.xhall_nbias)=0.79546 v(xdut.xcore.xhall_ra)=0.47072 v(xdut.xcore.xhall_rb)=0.47025 v(xdut.xcore.xhall_sa)=0.47153 v(xdut.xcore.xhall_sb)=0.46851
+ v(xdut.xcore.xhall_sn)=0.48291 v(xdut.xcore.xhall_sp)=0.4844 v(xdut.xcore.xloss_mcm_src)=1.6191 v(xdut.xcore.xloss_mln_src)=1.6191 v(xdut.xcore.xloss_mlp_src)=1.6191 v(xdut.xcore.xloss_mnb_src)=0.11983
+ v(xdut.xcore.xloss_mpib_src)=1.6203 v(xdut.xcore.xloss_mpnb_src)=1.6199 v(xdut.xcore.xloss_mtra_src)=0.1193 v(xdut.xcore.xloss_mtrb_src)=0.1193 v(xdut.xcore.xloss_mtsa_src)=0.1193 v(xdut.xcore.xloss_mtsb_src)=0.1193
+ v(xdut.xcore.xloss_mtsn_src)=0.11935 v(xdut.xcore.xloss_mtsp_src)=0.11935 v(xdut.xcore.xloss_nbias)=0.79535 v(xdut.xcore.xloss_ra)=0.47023 v(xdut.xcore.xloss_rb)=0.47023 v(xdut.xcore.xloss_sa)=0.46794
+ v(xdut.xcore.xloss_sb)=0.46794 v(xdut.xcore.xloss_sn)=0.49205 v(xdut.xcore.xloss_sp)=0.49205 v(xdut.xout.enb)=6.2204e-07 v(xdut.xout.sumn)=0.96782 v(xdut.xout.sump)=0.96783
+ v(xdut.xout.xcoil_an0)=0.98136 v(xdut.xout.xcoil_an1)=0.98074 v(xdut.xout.xcoil_an2)=0.9795 v(xdut.xout.xcoil_an3)=0.97703 v(xdut.xout.xcoil_an4)=0.97915 v(xdut.xout.xcoil_ap0)=0.98136
+ v(xdut.xout.xcoil_ap1)=0.98075 v(xdut.xout.xcoil_ap2)=0.97951 v(xdut.xout.xcoil_ap3)=0.97703 v(xdut.xout.xcoil_ap4)=0.97916 v(xdut.xout.xcoil_dump)=0.98198 v(xdut.xout.xcoil_ln0)=0.98198
+ v(xdut.xout.xcoil_ln1)=0.98198 v(xdut.xout.xcoil_ln2)=0.98198 v(xdut.xout.xcoil_ln3)=0.96785 v(xdut.xout.xcoil_ln4)=0.96785 v(xdut.xout.xcoil_ln5)=0.982 v(xdut.xout.xcoil_lp0)=0.98198
+ v(xdut.xout.xcoil_lp1)=0.98198 v(xdut.xout.xcoil_lp2)=0.98198 v(xdut.xout.xcoil_lp3)=0.96786 v(xdut.xout.xcoil_lp4)=0.96786 v(xdut.xout.xcoil_lp5)=0.982 v(xdut.xout.xcoil_ltn)=0.98198
+ v(xdut.xout.xcoil_ltp)=0.98198 v(xdut.xout.xcore_cm)=1.009 v(xdut.xout.xcore_cmd)=1.048 v(xdut.xout.xcore_nb)=0.75668 v(xdut.xout.xcore_tail)=0.38032 v(xdut.xout.xcore_tc)=0.34064
+ v(xdut.xout.xcore_xn)=1.1168 v(xdut.xout.xcore_xp)=1.1163 v(xdut.xout.xcore_zn)=1.1168 v(xdut.xout.xcore_zp)=1.1163 v(xdut.xout.xhall_an0)=0.94699 v(xdut.xout.xhall_an1)=0.94879
+ v(xdut.xout.xhall_an2)=0.95239 v(xdut.xout.xhall_an3)=0.94829 v(xdut.xout.xhall_an4)=0.94573 v(xdut.xout.xhall_ap0)=0.94711 v(xdut.xout.xhall_ap1)=0.94904 v(xdut.xout.xhall_ap2)=0.9529
+ v(xdut.xout.xhall_ap3)=0.94929 v(xdut.xout.xhall_ap4)=0.94773 v(xdut.xout.xhall_dump)=0.94519 v(xdut.xout.xhall_gb0)=1.8 v(xdut.xout.xhall_gb1)=1.8 v(xdut.xout.xhall_gb2)=6.2204e-07
+ v(xdut.xout.xhall_gb3)=1.8 v(xdut.xout.xhall_gb4)=6.2204e-07 v(xdut.xout.xhall_gb5)=1.8 v(xdut.xout.xhall_ln0)=0.94519 v(xdut.xout.xhall_ln1)=0.9452 v(xdut.xout.xhall_ln2)=0.96777
+ v(xdut.xout.xhall_ln3)=0.9452 v(xdut.xout.xhall_ln4)=0.96775 v(xdut.xout.xhall_ln5)=0.94514 v(xdut.xout.xhall_lp0)=0.94519 v(xdut.xout.xhall_lp1)=0.9452 v(xdut.xout.xhall_lp2)=0.96778
+ v(xdut.xout.xhall_lp3)=0.9452 v(xdut.xout.xhall_lp4)=0.96777 v(xdut.xout.xhall_lp5)=0.94516 v(xdut.xout.xhall_ltn)=0.94519 v(xdut.xout.xhall_ltp)=0.94519 v(xdut.xout.xoffset_bus)=0.96781
+ v(xdut.xout.xoffset_lbus)=0.96782 v(xdut.xout.xoffset_vg)=0.431 v(xdut.xout.xoffset_vgs)=0.0043263

* Operating point of the channel fixture at tt, as nodesets
* Written by benches/nodesets.py from the idd bench, and written again by it
* whenever a cell or the drawn core changes. Do not edit.
* Nodes that the codes drive or the temperature range moves far, resistor head nodes
* and the extraction's position-named nets are left out, so that a trim at other codes
* or a run at another temperature still reaches its operating point in a few Newton
* iterations.
.nodeset v(xdut.cm_cin)=0.96333 v(xdut.cm_hall)=0.96331 v(xdut.cm_loss)=0.96337 v(xdut.cm_out)=1.0287 v(xdut.gn)=0.99938 v(xdut.gp)=0.99938
+ v(xdut.ib_cin)=0.96158 v(xdut.ib_cin_y)=1.8 v(xdut.ib_hall)=0.96158 v(xdut.ib_hall_y)=1.8 v(xdut.ib_loss)=0.96158 v(xdut.ib_loss_y)=1.8
+ v(xdut.ib_out)=1.017 v(xdut.ib_out_y)=1.8 v(xdut.vcm)=0.99938 v(xdut.vcm_y)=0.06659 v(xdut.vcn)=0.99059 v(xdut.vcp)=0.9906
+ v(xdut.vhn)=0.98859 v(xdut.vhp)=0.99257 v(xdut.xbias.anyon)=1.8 v(xdut.xbias.enb)=6.2204e-07 v(xdut.xbias.enb_y)=1.8 v(xdut.xbias.irefi)=0.83233
+ v(xdut.xbias.n1)=0.38355 v(xdut.xbias.n2)=0.38355 v(xdut.xbias.n3)=0.38355 v(xdut.xbias.n4)=0.38391 v(xdut.xbias.n5)=0.38391 v(xdut.xbias.n6)=3.5307e-09
+ v(xdut.xbias.n7)=3.5307e-09 v(xdut.xbias.n8)=3.5307e-09 v(xdut.xbias.n9)=3.5307e-09 v(xdut.xbias.noro)=0.36121 v(xdut.xbias.nref)=0.3826 v(xdut.xbias.nvd)=0.60542
+ v(xdut.xbias.nvdy)=0.066589 v(xdut.xbias.offall)=3.4204e-07 v(xdut.xbias.vcasn)=1.183 v(xdut.xbias.vcasn_x)=1.183 v(xdut.xbias.vcasn_y)=1.298e-07 v(xdut.xbias.vpb)=1.017
+ v(xdut.xbias.vpb_x)=1.017 v(xdut.xbias.vpb_y)=1.8 v(xdut.xbias.vsu)=0.0044889 v(xdut.xclamp.an)=0.99938 v(xdut.xclamp.ap)=0.99938 v(xdut.xclamp.dfn)=0.99937
+ v(xdut.xclamp.dfp)=0.99937 v(xdut.xclamp.xdfn0.a1)=0.99938 v(xdut.xclamp.xdfn1.a1)=0.99937 v(xdut.xclamp.xdfp0.a1)=0.99938 v(xdut.xclamp.xdfp1.a1)=0.99937 v(xdut.xclamp.xdnn.a1)=2.5015e-12
+ v(xdut.xclamp.xdnp.a1)=2.5015e-12 v(xdut.xclamp.xdpn.a1)=0.99938 v(xdut.xclamp.xdpp.a1)=0.99938 v(xdut.xcore.cbn)=-2.4554e-72 v(xdut.xcore.cbp)=-2.4554e-72 v(xdut.xcore.xbank_hall_bn0)=2.6301e-63
+ v(xdut.xcore.xbank_hall_bn1)=-2.4949e-62 v(xdut.xcore.xbank_hall_bn2)=2.8879e-62 v(xdut.xcore.xbank_hall_bn3)=-1.9722e-26 v(xdut.xcore.xbank_hall_bp0)=2.6301e-63 v(xdut.xcore.xbank_hall_bp1)=-2.4949e-62 v(xdut.xcore.xbank_hall_bp2)=2.8879e-62
+ v(xdut.xcore.xbank_hall_bp3)=-1.9722e-26 v(xdut.xcore.xcin_mcm_src)=1.621 v(xdut.xcore.xcin_mln_src)=1.6212 v(xdut.xcore.xcin_mlp_src)=1.6212 v(xdut.xcore.xcin_mnb_src)=0.12005 v(xdut.xcore.xcin_mpib_src)=1.6201
+ v(xdut.xcore.xcin_mpnb_src)=1.6197 v(xdut.xcore.xcin_mtn_src)=0.11953 v(xdut.xcore.xcin_mtp_src)=0.11953 v(xdut.xcore.xcin_mtra_src)=0.11938 v(xdut.xcore.xcin_mtrb_src)=0.11938 v(xdut.xcore.xcin_mtsa_src)=0.11938
+ v(xdut.xcore.xcin_mtsb_src)=0.11938 v(xdut.xcore.xcin_nbias)=0.79572 v(xdut.xcore.xcin_ra)=0.41344 v(xdut.xcore.xcin_rb)=0.41344 v(xdut.xcore.xcin_sa)=0.41394 v(xdut.xcore.xcin_sb)=0.41393
+ v(xdut.xcore.xcin_sn)=0.46813 v(xdut.xcore.xcin_sp)=0.46813 v(xdut.xcore.xhall_fn)=0.44697 v(xdut.xcore.xhall_fp)=0.44377 v(xdut.xcore.xhall_mcm_src)=1.621 v(xdut.xcore.xhall_mlfn_src)=1.6211
+ v(xdut.xcore.xhall_mlfp_src)=1.6211 v(xdut.xcore.xhall_mln_src)=1.6212 v(xdut.xcore.xhall_mlp_src)=1.6212 v(xdut.xcore.xhall_mnb_src)=0.12005 v(xdut.xcore.xhall_mpib_src)=1.6201 v(xdut.xcore.xhall_mpnb_src)=1.6197
+ v(xdut.xcore.xhall_mtfn_src)=0.11946 v(xdut.xcore.xhall_mtfp_src)=0.11945 v(xdut.xcore.xhall_mtn_src)=0.11953 v(xdut.xcore.xhall_mtp_src)=0.11953 v(xdut.xcore.xhall_mtra_src)=0.11938 v(xdut.xcore.xhall_mtrb_src)=0.11938
+ v(xdut.xcore.xhall_mtsa_src)=0.11938 v(xdut.xcore.xhall_mtsb_src)=0.11937 v(xdut.xcore.xhall_nbias)=0.79572 v(xdut.xcore.xhall_ra)=0.4137 v(xdut.xcore.xhall_rb)=0.41318 v(xdut.xcore.xhall_sa)=0.41537
+ v(xdut.xcore.xhall_sb)=0.41248 v(xdut.xcore.xhall_sn)=0.46878 v(xdut.xcore.xhall_sp)=0.47027 v(xdut.xcore.xloss_mcm_src)=1.6211 v(xdut.xcore.xloss_mln_src)=1.6211 v(xdut.xcore.xloss_mlp_src)=1.6211
+ v(xdut.xcore.xloss_mnb_src)=0.11997 v(xdut.xcore.xloss_mpib_src)=1.6201 v(xdut.xcore.xloss_mpnb_src)=1.6197 v(xdut.xcore.xloss_mtra_src)=0.11932 v(xdut.xcore.xloss_mtrb_src)=0.11932 v(xdut.xcore.xloss_mtsa_src)=0.11932
+ v(xdut.xcore.xloss_mtsb_src)=0.11932 v(xdut.xcore.xloss_mtsn_src)=0.11939 v(xdut.xcore.xloss_mtsp_src)=0.11939 v(xdut.xcore.xloss_nbias)=0.79561 v(xdut.xcore.xloss_ra)=0.41345 v(xdut.xcore.xloss_rb)=0.41345
+ v(xdut.xcore.xloss_sa)=0.41397 v(xdut.xcore.xloss_sb)=0.41397 v(xdut.xcore.xloss_sn)=0.44541 v(xdut.xcore.xloss_sp)=0.4454 v(xdut.xout.enb)=6.2204e-07 v(xdut.xout.fn1)=1.0086
+ v(xdut.xout.fn2)=1.0036 v(xdut.xout.fn3)=0.99851 v(xdut.xout.fp1)=1.0027 v(xdut.xout.fp2)=0.99959 v(xdut.xout.fp3)=0.99653 v(xdut.xout.sumn)=0.99346
+ v(xdut.xout.sump)=0.99347 v(xdut.xout.xcoil.an0)=0.99143 v(xdut.xout.xcoil.an1)=0.99153 v(xdut.xout.xcoil.an2)=0.99171 v(xdut.xout.xcoil.an3)=0.99208 v(xdut.xout.xcoil.an4)=0.99176
+ v(xdut.xout.xcoil.ap0)=0.99143 v(xdut.xout.xcoil.ap1)=0.99153 v(xdut.xout.xcoil.ap2)=0.99171 v(xdut.xout.xcoil.ap3)=0.99209 v(xdut.xout.xcoil.ap4)=0.99177 v(xdut.xout.xcoil.dump)=0.99134
+ v(xdut.xout.xcoil.fn1)=0.99131 v(xdut.xout.xcoil.fn2)=0.99203 v(xdut.xout.xcoil.fn3)=0.99275 v(xdut.xout.xcoil.fp1)=0.99132 v(xdut.xout.xcoil.fp2)=0.99204 v(xdut.xout.xcoil.fp3)=0.99275
+ v(xdut.xout.xcoil.ln0)=0.99134 v(xdut.xout.xcoil.ln1)=0.99134 v(xdut.xout.xcoil.ln2)=0.99134 v(xdut.xout.xcoil.ln3)=0.99346 v(xdut.xout.xcoil.ln4)=0.99346 v(xdut.xout.xcoil.ln5)=0.99134
+ v(xdut.xout.xcoil.lp0)=0.99134 v(xdut.xout.xcoil.lp1)=0.99134 v(xdut.xout.xcoil.lp2)=0.99134 v(xdut.xout.xcoil.lp3)=0.99347 v(xdut.xout.xcoil.lp4)=0.99347 v(xdut.xout.xcoil.lp5)=0.99134
+ v(xdut.xout.xcoil.ltn)=0.99134 v(xdut.xout.xcoil.ltp)=0.99134 v(xdut.xout.xcoil.mn0)=0.99139 v(xdut.xout.xcoil.mn1)=0.99143 v(xdut.xout.xcoil.mn2)=0.99153 v(xdut.xout.xcoil.mn3)=0.99277
+ v(xdut.xout.xcoil.mn4)=0.99261 v(xdut.xout.xcoil.mn5)=0.99097 v(xdut.xout.xcoil.mp0)=0.99139 v(xdut.xout.xcoil.mp1)=0.99143 v(xdut.xout.xcoil.mp2)=0.99153 v(xdut.xout.xcoil.mp3)=0.99278
+ v(xdut.xout.xcoil.mp4)=0.99262 v(xdut.xout.xcoil.mp5)=0.99097 v(xdut.xout.xcoil.mtn)=0.99139 v(xdut.xout.xcoil.mtp)=0.99139 v(xdut.xout.xcore.cm)=1.0097 v(xdut.xout.xcore.cmd)=1.0489
+ v(xdut.xout.xcore.nb)=0.75669 v(xdut.xout.xcore.tail)=0.40262 v(xdut.xout.xcore.tc)=0.34081 v(xdut.xout.xcore.xn)=1.117 v(xdut.xout.xcore.xp)=1.1165 v(xdut.xout.xcore.zn)=1.117
+ v(xdut.xout.xcore.zp)=1.1165 v(xdut.xout.xhall.an0)=0.99163 v(xdut.xout.xhall.an1)=0.99172 v(xdut.xout.xhall.an2)=0.99192 v(xdut.xout.xhall.an3)=0.99134 v(xdut.xout.xhall.an4)=0.99066
+ v(xdut.xout.xhall.ap0)=0.99175 v(xdut.xout.xhall.ap1)=0.99197 v(xdut.xout.xhall.ap2)=0.99242 v(xdut.xout.xhall.ap3)=0.99233 v(xdut.xout.xhall.ap4)=0.99265 v(xdut.xout.xhall.dump)=0.99153
+ v(xdut.xout.xhall.fn1)=0.98981 v(xdut.xout.xhall.fn2)=0.99103 v(xdut.xout.xhall.fn3)=0.99225 v(xdut.xout.xhall.fp1)=0.99279 v(xdut.xout.xhall.fp2)=0.99302 v(xdut.xout.xhall.fp3)=0.99325
+ v(xdut.xout.xhall.gb0)=1.8 v(xdut.xout.xhall.gb1)=1.8 v(xdut.xout.xhall.gb2)=6.2204e-07 v(xdut.xout.xhall.gb3)=1.8 v(xdut.xout.xhall.gb4)=6.2204e-07 v(xdut.xout.xhall.gb5)=1.8
+ v(xdut.xout.xhall.ln0)=0.99153 v(xdut.xout.xhall.ln1)=0.99153 v(xdut.xout.xhall.ln2)=0.99346 v(xdut.xout.xhall.ln3)=0.99153 v(xdut.xout.xhall.ln4)=0.99346 v(xdut.xout.xhall.ln5)=0.99152
+ v(xdut.xout.xhall.lp0)=0.99153 v(xdut.xout.xhall.lp1)=0.99153 v(xdut.xout.xhall.lp2)=0.99347 v(xdut.xout.xhall.lp3)=0.99153 v(xdut.xout.xhall.lp4)=0.99347 v(xdut.xout.xhall.lp5)=0.99153
+ v(xdut.xout.xhall.ltn)=0.99153 v(xdut.xout.xhall.ltp)=0.99153 v(xdut.xout.xhall.mn0)=0.99158 v(xdut.xout.xhall.mn1)=0.99163 v(xdut.xout.xhall.mn2)=0.99269 v(xdut.xout.xhall.mn3)=0.99143
+ v(xdut.xout.xhall.mn4)=0.99206 v(xdut.xout.xhall.mn5)=0.99006 v(xdut.xout.xhall.mp0)=0.99164 v(xdut.xout.xhall.mp1)=0.99175 v(xdut.xout.xhall.mp2)=0.99294 v(xdut.xout.xhall.mp3)=0.99193
+ v(xdut.xout.xhall.mp4)=0.99306 v(xdut.xout.xhall.mp5)=0.99205 v(xdut.xout.xhall.mtn)=0.99158 v(xdut.xout.xhall.mtp)=0.99164 v(xdut.xout.xoffset.bus)=0.99348 v(xdut.xout.xoffset.lbus)=0.99347
+ v(xdut.xout.xoffset.nd)=0.68055 v(xdut.xout.xoffset.vgs)=1.7802

* Ortblend headroom at full-scale peaks
.include channel.spice

vdd vdd 0 {vdd}
iprim 0 ip dc 0 sin(0 10 100k)

.control
set wr_singlescale
set wr_vecnames
option numdgt=6

* margins beyond saturation and switch overdrives
save @m.xdut.xcore.xhall.xmtp0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtp0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmtn0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmtfp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtfp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmtfn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtfn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmtsa.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmtra.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtra.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmtsb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtsb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmtrb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xhall.xmtrb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xhall.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xhall.xmln0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xmln0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xhall.xmlfp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xmlfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xhall.xmlfn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xmlfn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xhall.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xhall.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xhall.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xhall.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xhall.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcin.xmtp0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcin.xmtp0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcin.xmtn0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcin.xmtn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcin.xmtsa.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcin.xmtsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcin.xmtra.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcin.xmtra.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcin.xmtsb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcin.xmtsb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcin.xmtrb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcin.xmtrb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcin.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcin.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcin.xmln0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcin.xmln0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcin.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xcin.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcin.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xcin.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xloss.xmtsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xloss.xmtsp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xloss.xmtsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xloss.xmtsn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xloss.xmtsa.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xloss.xmtsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xloss.xmtra.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xloss.xmtra.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xloss.xmtsb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xloss.xmtsb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xloss.xmtrb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xloss.xmtrb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xloss.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xloss.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xloss.xmln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xloss.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xloss.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xloss.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xloss.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xloss.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xout.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xout.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xcore.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xmln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xcore.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xout.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xm7p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xout.xcore.xm7p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xout.xcore.xm7n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xout.xcore.xm7n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xout.xcore.xmct.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xout.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xout.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xout.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xout.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xout.xcoil.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xcoil.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xout.xcoil.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xcoil.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xout.xcoil.xmdp5.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xcoil.xmdp5.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xout.xcoil.xmdn5.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xcoil.xmdn5.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xout.xcoil.xmtp.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xcoil.xmtp.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xout.xcoil.xmtn.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xcoil.xmtn.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xout.xhall.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xhall.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xout.xhall.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xout.xhall.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdut.xcore.xbank_hall.xms0p.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xbank_hall.xms0p.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcore.xbank_hall.xms0n.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xbank_hall.xms0n.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcore.xbank_hall.xms2p.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xbank_hall.xms2p.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcore.xbank_coil.xms3p.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xbank_coil.xms3p.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xcore.xbank_coil.xms3n.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xbank_coil.xms3n.msky130_fd_pr__nfet_01v8[vth]

* Hall path extremes, primary current at plus and minus full scale
dc iprim -10 10 10
* hall OTA
let sat_xhall_mtp0 = abs(@m.xdut.xcore.xhall.xmtp0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtp0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtn0 = abs(@m.xdut.xcore.xhall.xmtn0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtn0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtfp = abs(@m.xdut.xcore.xhall.xmtfp.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtfp.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtfn = abs(@m.xdut.xcore.xhall.xmtfn.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtfn.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtsa = abs(@m.xdut.xcore.xhall.xmtsa.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtsa.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtra = abs(@m.xdut.xcore.xhall.xmtra.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtra.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtsb = abs(@m.xdut.xcore.xhall.xmtsb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtsb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtrb = abs(@m.xdut.xcore.xhall.xmtrb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtrb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mlp0 = abs(@m.xdut.xcore.xhall.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_mln0 = abs(@m.xdut.xcore.xhall.xmln0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmln0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_mlfp = abs(@m.xdut.xcore.xhall.xmlfp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmlfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_mlfn = abs(@m.xdut.xcore.xhall.xmlfn.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmlfn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_m1 = abs(@m.xdut.xcore.xhall.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xhall_m2 = abs(@m.xdut.xcore.xhall.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xhall_m3 = abs(@m.xdut.xcore.xhall.xm3.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xhall_m4 = abs(@m.xdut.xcore.xhall.xm4.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* coil input OTA
let sat_xcin_mtp0 = abs(@m.xdut.xcore.xcin.xmtp0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtp0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtn0 = abs(@m.xdut.xcore.xcin.xmtn0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtn0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtsa = abs(@m.xdut.xcore.xcin.xmtsa.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtsa.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtra = abs(@m.xdut.xcore.xcin.xmtra.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtra.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtsb = abs(@m.xdut.xcore.xcin.xmtsb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtsb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtrb = abs(@m.xdut.xcore.xcin.xmtrb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtrb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mlp0 = abs(@m.xdut.xcore.xcin.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcin_mln0 = abs(@m.xdut.xcore.xcin.xmln0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xmln0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcin_m1 = abs(@m.xdut.xcore.xcin.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcin_m2 = abs(@m.xdut.xcore.xcin.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* loss OTA
let sat_xloss_mtsp = abs(@m.xdut.xcore.xloss.xmtsp.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsp.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtsn = abs(@m.xdut.xcore.xloss.xmtsn.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsn.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtsa = abs(@m.xdut.xcore.xloss.xmtsa.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsa.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtra = abs(@m.xdut.xcore.xloss.xmtra.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtra.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtsb = abs(@m.xdut.xcore.xloss.xmtsb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtrb = abs(@m.xdut.xcore.xloss.xmtrb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtrb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mlp = abs(@m.xdut.xcore.xloss.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xloss_mln = abs(@m.xdut.xcore.xloss.xmln.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xloss_m1 = abs(@m.xdut.xcore.xloss.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xloss_m2 = abs(@m.xdut.xcore.xloss.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* output amplifier
let sat_xcore_mt = abs(@m.xdut.xout.xcore.xmt.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_m1 = abs(@m.xdut.xout.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcore_m2 = abs(@m.xdut.xout.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcore_mlp = abs(@m.xdut.xout.xcore.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_mln = abs(@m.xdut.xout.xcore.xmln.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_mcp = abs(@m.xdut.xout.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_mcn = abs(@m.xdut.xout.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_m5p = abs(@m.xdut.xout.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_m5n = abs(@m.xdut.xout.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_m7p = abs(@m.xdut.xout.xcore.xm7p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xm7p.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_m7n = abs(@m.xdut.xout.xcore.xm7n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xm7n.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_mct = abs(@m.xdut.xout.xcore.xmct.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_mc1 = abs(@m.xdut.xout.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcore_mc2 = abs(@m.xdut.xout.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* bias outputs
let sat_xbias_m1 = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_m2 = abs(@m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_m3 = abs(@m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_m4 = abs(@m.xdut.xbias.xm4.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc1 = abs(@m.xdut.xbias.xmc1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc2 = abs(@m.xdut.xbias.xmc2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc3 = abs(@m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc4 = abs(@m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[vdsat])
* coil array
let on_xcoil_msp4 = abs(@m.xdut.xout.xcoil.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_msn4 = abs(@m.xdut.xout.xcoil.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mdp5 = abs(@m.xdut.xout.xcoil.xmdp5.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmdp5.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mdn5 = abs(@m.xdut.xout.xcoil.xmdn5.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmdn5.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mtp = abs(@m.xdut.xout.xcoil.xmtp.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmtp.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mtn = abs(@m.xdut.xout.xcoil.xmtn.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmtn.msky130_fd_pr__pfet_01v8_lvt[vth])
* Hall array
let on_xhall_msp4 = abs(@m.xdut.xout.xhall.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xhall.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xhall_msn4 = abs(@m.xdut.xout.xhall.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xhall.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vth])
* Hall bank
let on_xbank_hall_ms0p = abs(@m.xdut.xcore.xbank_hall.xms0p.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_hall.xms0p.msky130_fd_pr__nfet_01v8[vth])
let on_xbank_hall_ms0n = abs(@m.xdut.xcore.xbank_hall.xms0n.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_hall.xms0n.msky130_fd_pr__nfet_01v8[vth])
let on_xbank_hall_ms2p = abs(@m.xdut.xcore.xbank_hall.xms2p.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_hall.xms2p.msky130_fd_pr__nfet_01v8[vth])
* coil bank
let on_xbank_coil_ms3p = abs(@m.xdut.xcore.xbank_coil.xms3p.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_coil.xms3p.msky130_fd_pr__nfet_01v8[vth])
let on_xbank_coil_ms3n = abs(@m.xdut.xcore.xbank_coil.xms3n.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_coil.xms3n.msky130_fd_pr__nfet_01v8[vth])
wrdata headroom_dc.txt sat_xhall_mtp0 sat_xhall_mtn0 sat_xhall_mtfp sat_xhall_mtfn sat_xhall_mtsa sat_xhall_mtra sat_xhall_mtsb sat_xhall_mtrb sat_xhall_mlp0 sat_xhall_mln0 sat_xhall_mlfp sat_xhall_mlfn sat_xhall_m1 sat_xhall_m2 sat_xhall_m3 sat_xhall_m4 sat_xcin_mtp0 sat_xcin_mtn0 sat_xcin_mtsa sat_xcin_mtra sat_xcin_mtsb sat_xcin_mtrb sat_xcin_mlp0 sat_xcin_mln0 sat_xcin_m1 sat_xcin_m2 sat_xloss_mtsp sat_xloss_mtsn sat_xloss_mtsa sat_xloss_mtra sat_xloss_mtsb sat_xloss_mtrb sat_xloss_mlp sat_xloss_mln sat_xloss_m1 sat_xloss_m2 sat_xcore_mt sat_xcore_m1 sat_xcore_m2 sat_xcore_mlp sat_xcore_mln sat_xcore_mcp sat_xcore_mcn sat_xcore_m5p sat_xcore_m5n sat_xcore_m7p sat_xcore_m7n sat_xcore_mct sat_xcore_mc1 sat_xcore_mc2 sat_xbias_m1 sat_xbias_m2 sat_xbias_m3 sat_xbias_m4 sat_xbias_mc1 sat_xbias_mc2 sat_xbias_mc3 sat_xbias_mc4
wrdata switch_dc.txt on_xcoil_msp4 on_xcoil_msn4 on_xcoil_mdp5 on_xcoil_mdn5 on_xcoil_mtp on_xcoil_mtn on_xhall_msp4 on_xhall_msn4 on_xbank_hall_ms0p on_xbank_hall_ms0n on_xbank_hall_ms2p on_xbank_coil_ms3p on_xbank_coil_ms3n

* coil path extremes, full scale at 100 kHz, two periods after settling
tran 20n 80u 60u
* hall OTA
let sat_xhall_mtp0 = abs(@m.xdut.xcore.xhall.xmtp0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtp0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtn0 = abs(@m.xdut.xcore.xhall.xmtn0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtn0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtfp = abs(@m.xdut.xcore.xhall.xmtfp.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtfp.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtfn = abs(@m.xdut.xcore.xhall.xmtfn.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtfn.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtsa = abs(@m.xdut.xcore.xhall.xmtsa.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtsa.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtra = abs(@m.xdut.xcore.xhall.xmtra.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtra.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtsb = abs(@m.xdut.xcore.xhall.xmtsb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtsb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mtrb = abs(@m.xdut.xcore.xhall.xmtrb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xhall.xmtrb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xhall_mlp0 = abs(@m.xdut.xcore.xhall.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_mln0 = abs(@m.xdut.xcore.xhall.xmln0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmln0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_mlfp = abs(@m.xdut.xcore.xhall.xmlfp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmlfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_mlfn = abs(@m.xdut.xcore.xhall.xmlfn.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xmlfn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xhall_m1 = abs(@m.xdut.xcore.xhall.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xhall_m2 = abs(@m.xdut.xcore.xhall.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xhall_m3 = abs(@m.xdut.xcore.xhall.xm3.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xhall_m4 = abs(@m.xdut.xcore.xhall.xm4.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xhall.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* coil input OTA
let sat_xcin_mtp0 = abs(@m.xdut.xcore.xcin.xmtp0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtp0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtn0 = abs(@m.xdut.xcore.xcin.xmtn0.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtn0.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtsa = abs(@m.xdut.xcore.xcin.xmtsa.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtsa.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtra = abs(@m.xdut.xcore.xcin.xmtra.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtra.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtsb = abs(@m.xdut.xcore.xcin.xmtsb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtsb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mtrb = abs(@m.xdut.xcore.xcin.xmtrb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xcin.xmtrb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcin_mlp0 = abs(@m.xdut.xcore.xcin.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xmlp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcin_mln0 = abs(@m.xdut.xcore.xcin.xmln0.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xmln0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcin_m1 = abs(@m.xdut.xcore.xcin.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcin_m2 = abs(@m.xdut.xcore.xcin.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xcin.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* loss OTA
let sat_xloss_mtsp = abs(@m.xdut.xcore.xloss.xmtsp.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsp.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtsn = abs(@m.xdut.xcore.xloss.xmtsn.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsn.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtsa = abs(@m.xdut.xcore.xloss.xmtsa.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsa.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtra = abs(@m.xdut.xcore.xloss.xmtra.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtra.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtsb = abs(@m.xdut.xcore.xloss.xmtsb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtsb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mtrb = abs(@m.xdut.xcore.xloss.xmtrb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcore.xloss.xmtrb.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xloss_mlp = abs(@m.xdut.xcore.xloss.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xloss_mln = abs(@m.xdut.xcore.xloss.xmln.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xloss_m1 = abs(@m.xdut.xcore.xloss.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xloss_m2 = abs(@m.xdut.xcore.xloss.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xcore.xloss.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* output amplifier
let sat_xcore_mt = abs(@m.xdut.xout.xcore.xmt.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_m1 = abs(@m.xdut.xout.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcore_m2 = abs(@m.xdut.xout.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcore_mlp = abs(@m.xdut.xout.xcore.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_mln = abs(@m.xdut.xout.xcore.xmln.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmln.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_mcp = abs(@m.xdut.xout.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_mcn = abs(@m.xdut.xout.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_m5p = abs(@m.xdut.xout.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_m5n = abs(@m.xdut.xout.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xm5n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_xcore_m7p = abs(@m.xdut.xout.xcore.xm7p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xm7p.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_m7n = abs(@m.xdut.xout.xcore.xm7n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xm7n.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_mct = abs(@m.xdut.xout.xcore.xmct.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xout.xcore.xmct.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xcore_mc1 = abs(@m.xdut.xout.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_xcore_mc2 = abs(@m.xdut.xout.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xdut.xout.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* bias outputs
let sat_xbias_m1 = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_m2 = abs(@m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_m3 = abs(@m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_m4 = abs(@m.xdut.xbias.xm4.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc1 = abs(@m.xdut.xbias.xmc1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc2 = abs(@m.xdut.xbias.xmc2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc3 = abs(@m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc3.msky130_fd_pr__nfet_01v8[vdsat])
let sat_xbias_mc4 = abs(@m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xbias.xmc4.msky130_fd_pr__nfet_01v8[vdsat])
* coil array
let on_xcoil_msp4 = abs(@m.xdut.xout.xcoil.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_msn4 = abs(@m.xdut.xout.xcoil.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mdp5 = abs(@m.xdut.xout.xcoil.xmdp5.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmdp5.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mdn5 = abs(@m.xdut.xout.xcoil.xmdn5.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmdn5.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mtp = abs(@m.xdut.xout.xcoil.xmtp.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmtp.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xcoil_mtn = abs(@m.xdut.xout.xcoil.xmtn.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xcoil.xmtn.msky130_fd_pr__pfet_01v8_lvt[vth])
* Hall array
let on_xhall_msp4 = abs(@m.xdut.xout.xhall.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xhall.xmsp4.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_xhall_msn4 = abs(@m.xdut.xout.xhall.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xout.xhall.xmsn4.msky130_fd_pr__pfet_01v8_lvt[vth])
* Hall bank
let on_xbank_hall_ms0p = abs(@m.xdut.xcore.xbank_hall.xms0p.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_hall.xms0p.msky130_fd_pr__nfet_01v8[vth])
let on_xbank_hall_ms0n = abs(@m.xdut.xcore.xbank_hall.xms0n.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_hall.xms0n.msky130_fd_pr__nfet_01v8[vth])
let on_xbank_hall_ms2p = abs(@m.xdut.xcore.xbank_hall.xms2p.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_hall.xms2p.msky130_fd_pr__nfet_01v8[vth])
* coil bank
let on_xbank_coil_ms3p = abs(@m.xdut.xcore.xbank_coil.xms3p.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_coil.xms3p.msky130_fd_pr__nfet_01v8[vth])
let on_xbank_coil_ms3n = abs(@m.xdut.xcore.xbank_coil.xms3n.msky130_fd_pr__nfet_01v8[vgs])-abs(@m.xdut.xcore.xbank_coil.xms3n.msky130_fd_pr__nfet_01v8[vth])
wrdata headroom_tran.txt sat_xhall_mtp0 sat_xhall_mtn0 sat_xhall_mtfp sat_xhall_mtfn sat_xhall_mtsa sat_xhall_mtra sat_xhall_mtsb sat_xhall_mtrb sat_xhall_mlp0 sat_xhall_mln0 sat_xhall_mlfp sat_xhall_mlfn sat_xhall_m1 sat_xhall_m2 sat_xhall_m3 sat_xhall_m4 sat_xcin_mtp0 sat_xcin_mtn0 sat_xcin_mtsa sat_xcin_mtra sat_xcin_mtsb sat_xcin_mtrb sat_xcin_mlp0 sat_xcin_mln0 sat_xcin_m1 sat_xcin_m2 sat_xloss_mtsp sat_xloss_mtsn sat_xloss_mtsa sat_xloss_mtra sat_xloss_mtsb sat_xloss_mtrb sat_xloss_mlp sat_xloss_mln sat_xloss_m1 sat_xloss_m2 sat_xcore_mt sat_xcore_m1 sat_xcore_m2 sat_xcore_mlp sat_xcore_mln sat_xcore_mcp sat_xcore_mcn sat_xcore_m5p sat_xcore_m5n sat_xcore_m7p sat_xcore_m7n sat_xcore_mct sat_xcore_mc1 sat_xcore_mc2 sat_xbias_m1 sat_xbias_m2 sat_xbias_m3 sat_xbias_m4 sat_xbias_mc1 sat_xbias_mc2 sat_xbias_mc3 sat_xbias_mc4
wrdata switch_tran.txt on_xcoil_msp4 on_xcoil_msn4 on_xcoil_mdp5 on_xcoil_mdn5 on_xcoil_mtp on_xcoil_mtn on_xhall_msp4 on_xhall_msn4 on_xbank_hall_ms0p on_xbank_hall_ms0n on_xbank_hall_ms2p on_xbank_coil_ms3p on_xbank_coil_ms3n
.endc

* Six-bit gain steering array

.subckt garray6 vdd vss inp inn sump sumn g0 g1 g2 g3 g4 g5

* code inverters
xmpi0 gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni0 gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi1 gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni1 gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi2 gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni2 gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi3 gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni3 gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi4 gb4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni4 gb4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
xmpi5 gb5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
xmni5 gb5 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* fixed leg, p side
xrfp1 inp fp1 vss sky130_fd_pr__res_high_po w=1 l=172.02 $ four units, 225k
xrfp2 fp1 fp2 vss sky130_fd_pr__res_high_po w=1 l=172.02
xrfp3 fp2 fp3 vss sky130_fd_pr__res_high_po w=1 l=172.02
xrfp4 fp3 sump vss sky130_fd_pr__res_high_po w=1 l=172.02

* ladder series arms, p side
xrsp5 inp ap4 vss sky130_fd_pr__res_high_po w=1 l=170.63 $ 55.8k
xrsp4 ap4 ap3 vss sky130_fd_pr__res_high_po w=1 l=170.63
xrsp3 ap3 ap2 vss sky130_fd_pr__res_high_po w=1 l=170.63
xrsp2 ap2 ap1 vss sky130_fd_pr__res_high_po w=1 l=170.63
xrsp1 ap1 ap0 vss sky130_fd_pr__res_high_po w=1 l=170.63

* ladder legs, p side
xrlp5a inp mp5 vss sky130_fd_pr__res_high_po w=1 l=170.17 $ two pieces plus switch, 111.6k
xrlp5b mp5 lp5 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsp5 sump gb5 lp5 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 0.27% of leg at tt
xmdp5 dump g5 lp5 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrlp4a ap4 mp4 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrlp4b mp4 lp4 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsp4 sump gb4 lp4 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdp4 dump g4 lp4 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrlp3a ap3 mp3 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrlp3b mp3 lp3 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsp3 sump gb3 lp3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdp3 dump g3 lp3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrlp2a ap2 mp2 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrlp2b mp2 lp2 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsp2 sump gb2 lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdp2 dump g2 lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrlp1a ap1 mp1 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrlp1b mp1 lp1 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsp1 sump gb1 lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdp1 dump g1 lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrlp0a ap0 mp0 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrlp0b mp0 lp0 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsp0 sump gb0 lp0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdp0 dump g0 lp0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ladder termination, p side
xrtpa ap0 mtp vss sky130_fd_pr__res_high_po w=1 l=170.17
xrtpb mtp ltp vss sky130_fd_pr__res_high_po w=1 l=170.17
xmtp dump vss ltp vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ always on, matches legs

* fixed leg, n side
xrfn1 inn fn1 vss sky130_fd_pr__res_high_po w=1 l=172.02 $ four units, 225k
xrfn2 fn1 fn2 vss sky130_fd_pr__res_high_po w=1 l=172.02
xrfn3 fn2 fn3 vss sky130_fd_pr__res_high_po w=1 l=172.02
xrfn4 fn3 sumn vss sky130_fd_pr__res_high_po w=1 l=172.02

* ladder series arms, n side
xrsn5 inn an4 vss sky130_fd_pr__res_high_po w=1 l=170.63 $ 55.8k
xrsn4 an4 an3 vss sky130_fd_pr__res_high_po w=1 l=170.63
xrsn3 an3 an2 vss sky130_fd_pr__res_high_po w=1 l=170.63
xrsn2 an2 an1 vss sky130_fd_pr__res_high_po w=1 l=170.63
xrsn1 an1 an0 vss sky130_fd_pr__res_high_po w=1 l=170.63

* ladder legs, n side
xrln5a inn mn5 vss sky130_fd_pr__res_high_po w=1 l=170.17 $ two pieces plus switch, 111.6k
xrln5b mn5 ln5 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsn5 sumn gb5 ln5 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 0.27% of leg at tt
xmdn5 dump g5 ln5 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrln4a an4 mn4 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrln4b mn4 ln4 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsn4 sumn gb4 ln4 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdn4 dump g4 ln4 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrln3a an3 mn3 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrln3b mn3 ln3 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsn3 sumn gb3 ln3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdn3 dump g3 ln3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrln2a an2 mn2 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrln2b mn2 ln2 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsn2 sumn gb2 ln2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdn2 dump g2 ln2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrln1a an1 mn1 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrln1b mn1 ln1 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsn1 sumn gb1 ln1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdn1 dump g1 ln1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrln0a an0 mn0 vss sky130_fd_pr__res_high_po w=1 l=170.17
xrln0b mn0 ln0 vss sky130_fd_pr__res_high_po w=1 l=170.17
xmsn0 sumn gb0 ln0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmdn0 dump g0 ln0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ladder termination, n side
xrtna an0 mtn vss sky130_fd_pr__res_high_po w=1 l=170.17
xrtnb mtn ltn vss sky130_fd_pr__res_high_po w=1 l=170.17
xmtn dump vss ltn vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ always on, matches legs


.ends garray6

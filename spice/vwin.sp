.subckt vwin vctrl en low high vdd vss

* enable
Xenbn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* threshold ladder, 44 equal units of about 30 kohm
* the thresholds are fractions of vdd, 32/44 for high and 8/44 for low, so they follow the pump's headroom
* high is 8/11 of vdd so that at 1.71 V it lands just above 1.25 V, below where the slow pump rests a loop
* 40 ps off T
Xrtop1 vdd top1 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop4 top3 top4 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop5 top4 top5 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop6 top5 top6 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop7 top6 top7 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop8 top7 top8 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop9 top8 top9 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop10 top9 top10 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop11 top10 top11 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrtop12 top11 ref_high vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid1 ref_high mid1 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid2 mid1 mid2 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid3 mid2 mid3 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid4 mid3 mid4 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid5 mid4 mid5 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid6 mid5 mid6 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid7 mid6 mid7 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid8 mid7 mid8 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid9 mid8 mid9 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid10 mid9 mid10 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid11 mid10 mid11 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid12 mid11 mid12 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid13 mid12 mid13 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid14 mid13 mid14 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid15 mid14 mid15 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid16 mid15 mid16 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid17 mid16 mid17 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid18 mid17 mid18 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid19 mid18 mid19 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid20 mid19 mid20 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrmid21 mid20 hyst vss sky130_fd_pr__res_high_po_0p35 l=29
Xrhys1 hyst hys1 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrhys2 hys1 hys2 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrhys3 hys2 ref_low vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot1 ref_low bot1 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot2 bot1 bot2 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot3 bot2 bot3 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot4 bot3 bot4 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot5 bot4 bot5 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot6 bot5 bot6 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot7 bot6 bot7 vss sky130_fd_pr__res_high_po_0p35 l=29
Xrbot8 bot7 ladder_off vss sky130_fd_pr__res_high_po_0p35 l=29
Xladderon ladder_off en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, three units shorted while either flag is set
* this raises the ladder current, so at 1.8 V ref_low rises about 24 mV and ref_high falls about 36 mV
Xhyst hyst hys_on ref_low vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, about 1 uA
Xrbias1 vdd rb1 vss sky130_fd_pr__res_high_po_0p35 l=250
Xrbias2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=250
Xrbias3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=250
Xrbias4 rb3 bias_off vss sky130_fd_pr__res_high_po_0p35 l=250
Xbiason bias_off en nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbiasoff nbias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpfeed pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the bias current, as every tail
Xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpbiasoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high comparator, nmos pair
* vctrl drives the diode side and ref_high the output side, so no node that swings couples to vctrl
* beyond the input device's overlap capacitance
Xhin hdiode vctrl htail vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair and loads sized for about 4 mV of offset (sigma)
Xhref hout ref_high htail vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhloadd hdiode hdiode vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhloado hout hdiode vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhtail htail nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low comparator, pmos pair, arranged as the high one
Xlin ldiode vctrl ltail vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 7 mV of offset (sigma)
Xlref lout ref_low ltail vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlloadd ldiode ldiode vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlloado lout ldiode vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xltail ltail pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* flags, gated by en so they read 0 and draw nothing while the comparators are off
Xnhp1 nh hout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnhp2 nh en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnhn1 nh hout nhstack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnhn2 nhstack en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhighn high nh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhighp high nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xplp1 plstack lout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xplp2 pl enb plstack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpln1 pl lout vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpln2 pl enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnln nl pl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnlp nl pl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlown low nl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlowp low nl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hysteresis drive, either flag set
Xhysp1 hys_on nh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhysp2 hys_on nl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhysn1 hys_on nh hysstack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhysn2 hysstack nl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vwin

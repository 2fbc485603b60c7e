.subckt bias en iamp vcal vdd vss

* enable
Xenbn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* threshold-referenced loop, the current is the sense gate voltage over rset, about 5 uA
Xsense loop top vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its vgs is about 0.64 V at 10 uA
Xfollow mirror loop top vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short and wide for 0.9 V vsg, since longer pmos need 1.15 V and starve the follower
Xfeed loop mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRset1 top mid1 vss sky130_fd_pr__res_high_po_0p35 l=22 $ six units, about 128 kohm
XRset2 mid1 mid2 vss sky130_fd_pr__res_high_po_0p35 l=22
XRset3 mid2 mid3 vss sky130_fd_pr__res_high_po_0p35 l=22
XRset4 mid3 mid4 vss sky130_fd_pr__res_high_po_0p35 l=22
XRset5 mid4 mid5 vss sky130_fd_pr__res_high_po_0p35 l=22
XRset6 mid5 vss vss sky130_fd_pr__res_high_po_0p35 l=22

* outputs, vcal on eight units against six, so about 4/3 of the sense vgs
Xampout iamp mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcalout vcal mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRcal1 vcal cal1 vss sky130_fd_pr__res_high_po_0p35 l=22.1
XRcal2 cal1 cal2 vss sky130_fd_pr__res_high_po_0p35 l=22.1
XRcal3 cal2 cal3 vss sky130_fd_pr__res_high_po_0p35 l=22.1
XRcal4 cal3 cal4 vss sky130_fd_pr__res_high_po_0p35 l=22.1
XRcal5 cal4 cal5 vss sky130_fd_pr__res_high_po_0p35 l=22.1
XRcal6 cal5 cal6 vss sky130_fd_pr__res_high_po_0p35 l=22.1
XRcal7 cal6 cal7 vss sky130_fd_pr__res_high_po_0p35 l=22.1
XRcal8 cal7 vss vss sky130_fd_pr__res_high_po_0p35 l=22.1

* off state
Xmirroroff mirror en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xloopoff loop enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
Xkickn1 kick loop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkickn2 kick enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkickp1 kickstack enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkickp2 kick loop kickstack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkickpull mirror kick vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the kick stays weak
.ends bias

.subckt line lout lin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 ring0 ring1 ring2 ring3
+ rout0 rout1 rout2 rout3 ringclk band0 band1
+ s0trim0 s0trim1 s0trim2 s0trim3 s1trim0 s1trim1 s1trim2 s1trim3
+ s2trim0 s2trim1 s2trim2 s2trim3 s3trim0 s3trim1 s3trim2 s3trim3
+ vctrl en vbn vbp icp vdd vss

* replica in front, dummy behind
xcell0 lout lin vss band0 band1 vbn vbp vdd vss endcell
xcell13 t12 t13 ring3 band0 band1 vbn vbp vdd vss endcell

* sections
xsec0 lin t1 t2 t3 ring0 vss rout0 band0 band1 s0trim0 s0trim1 s0trim2 s0trim3 vbn vbp vdd vss section
xsec1 t3 t4 t5 t6 ring1 ring0 rout1 band0 band1 s1trim0 s1trim1 s1trim2 s1trim3 vbn vbp vdd vss section
xsec2 t6 t7 t8 t9 ring2 ring1 rout2 band0 band1 s2trim0 s2trim1 s2trim2 s2trim3 vbn vbp vdd vss section
xsec3 t9 t10 t11 t12 ring3 ring2 rout3 band0 band1 s3trim0 s3trim1 s3trim2 s3trim3 vbn vbp vdd vss section

* bias
xbias vctrl en vbn vbp icp vdd vss linebias

* ring output gate, ringclk is low while a ring output is high
* two nor2 and a nand2 instead of one nor4, whose four pmos in series could not follow a ring near 2 GHz
Xrg1 rga rout0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrg2 rn01 rout1 rga vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrg3 rn01 rout0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrg4 rn01 rout1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrg5 rgb rout3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrg6 rn23 rout2 rgb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xrg7 rn23 rout2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrg8 rn23 rout3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrg9 rnand rn01 rgc vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrg10 rgc rn23 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrg11 rnand rn01 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrg12 rnand rn23 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrg13 ringclk rnand vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrg14 ringclk rnand vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* pfd input dummies, lin and t12 carry the real pfd inputs
* gate capacitors with an inverter's input charge, 1.61 fF, and no output to switch on the slow tap edges
Xpd1n vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd1p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd2n vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd2p vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd3n vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd3p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd4n vss t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd4p vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd5n vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd5p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd6n vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd6p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd7n vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd7p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd8n vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd8p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd9n vss t9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd9p vdd t9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd10n vss t10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd10p vdd t10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd11n vss t11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xpd11p vdd t11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates from the floor plan, until the line is drawn
Cwvbn vbn vss 24f
Cwvbp vbp vss 24f
Cwvctrl vctrl vss 8f
Cwrout0 rout0 vss 14f
Cwrout1 rout1 vss 14f
Cwrout2 rout2 vss 14f
Cwrout3 rout3 vss 14f
Cwringclk ringclk vss 9f
.ends line

.subckt linebias vctrl en vbn vbp icp vdd vss

* enable
Xienn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vctrl to current
Xvi vbp vctrl vs vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ conducts from about 0.6 V, so the window's low end rests on the supply share
Xrvi vs ve vss sky130_fd_pr__res_high_po_0p35 l=7 $ about 6.5 kohm, sets the control gain
Xvie ve en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, wide so it drops a few mV

* supply share, rises with vdd
* this current sets the floor of the replica current (about 30 uA at tt) and compensates the line for supply ripple
Xrsup vbp re vss sky130_fd_pr__res_high_po_0p35 l=20
Xsupe re en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replicas of the starving legs, same length as the cells' legs
Xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a third of a cell's pmos driven leg
Xmp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity copy into the nmos replica
Xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a cell's nmos driven leg

* pump reference
Xcp icp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the replica current

* off state
Xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends linebias

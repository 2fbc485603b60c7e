.subckt linebias vctrl en vbn vbp icp vdd vss

* enable
Xienn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vctrl to current
Xvi vbp vctrl vs vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrvi vs ve vss sky130_fd_pr__res_high_po_0p35 l=9
Xvie ve en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply share, rises with vdd
Xrsup vbp re vss sky130_fd_pr__res_high_po_0p35 l=39
Xsupe re en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replicas
Xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump reference
Xcp icp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off state
Xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends linebias

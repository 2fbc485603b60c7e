.subckt linebias vctrl en vbn vbp icp vdd vss

* enable
Xienn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vctrl to current
* each rail has its own feed, so neither rail's pole stands in series with the other's
Xvi pref vctrl vs vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short and wide, conducts from below 0.5 V at ff and -40 C
Xrvi vs ve vss sky130_fd_pr__res_high_po_0p35 l=11 $ about 10 kohm, sets the control gain
Xvie ve en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light reference, about 13 uA at vcal
Xpoff pref en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vbn, fed from the reference
* the diodes keep the legs' current density, so each rail's pole is bought with its current
Xmp vbn pref vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=3.6 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xdn dnd vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.84 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
Xdne vbn en dnd vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.6 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ wide, vbn leaves it only about 0.9 V of drive

* vbp, fed by a scaled copy of the control stage
Xvp vbp vctrl vps vss sky130_fd_pr__nfet_01v8 L=0.15 W=42 ad=12.18 as=12.18 pd=84.58 ps=84.58
Xrvp vps vpe vss sky130_fd_pr__res_high_po_0p35 l=2.619 $ about 2.4 kohm
Xvpe vpe en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xdp dpd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=10.08 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 2.1 times the legs' unit, for 72 MHz at ss
Xdpe dpd en vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98

* floor current, keeps the slowest band running at the bottom of the window
Xfne fnx enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrfn fnx vbn vss sky130_fd_pr__res_high_po_0p35 l=43.48 $ about 40 kohm
Xrsup vbp re vss sky130_fd_pr__res_high_po_0p35 l=16.67 $ about 15 kohm
Xsupe re en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump reference
Xcp cpd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xcpe cpd en icp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both types, because the pump can hold icp too high for an nmos alone
Xcpf cpd enb icp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
* vbn goes to vdd and vbp to vss, so every cell is a plain inverter and the quiet line settles at the rails
* the diodes, the reference and the pump copy are opened meanwhile, or they would conduct from rail to rail
Xoffn vbn en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp vbp enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends linebias

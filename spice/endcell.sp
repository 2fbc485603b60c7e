.subckt endcell in out hold band0 band1 vbn vbp vdd vss

* control complements
Xiband0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiband0p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiband1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiband1p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiholdn holdb hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiholdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input switches and hold, as in a section's first cell
* the second switch is open and ties the output to the input node, so the output also carries an open switch
Xwan in holdb a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwap in hold a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwbn out vss a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwbp out vdd a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh a hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell with its trim legs fixed at code 8, every size as in a section cell
Xc1n out a n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1p out a p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1n n1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xb1n0 n1b0 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xb1n0s n1 band0 n1b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xb1p0 p1b0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb1p0s p1 band0b p1b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb1n1 n1b1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xb1n1s n1 band1 n1b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xb1p1 p1b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xb1p1s p1 band1b p1b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xr1n0 n1r0 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1n0s n1 vss n1r0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p0 p1r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1p0s p1 vdd p1r0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1n1 n1r1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1n1s n1 vss n1r1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p1 p1r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1p1s p1 vdd p1r1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1n2 n1r2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1n2s n1 vss n1r2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p2 p1r2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr1p2s p1 vdd p1r2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr1n3 n1r3 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1n3s n1 vdd n1r3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1p3 p1r3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66
Xr1p3s p1 vss p1r3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66

* ring output dummy, as on a section tap
Xopa ox vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xopb d out ox vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xona d out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xonb d vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwout out vss 3f $ wire estimate as on a section tap
.ends endcell

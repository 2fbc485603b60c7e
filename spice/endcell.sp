.subckt endcell in out hold band0 band1 vbn vbp vdd vss

* control complements
Xiband0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiband0p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiband1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiband1p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiholdn holdb hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiholdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input switch as in a section's first cell
Xwan in holdb a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwap in hold a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwbn out vss a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwbp out vdd a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh a hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell at trim code 8
Xc1n out a n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1p out a p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1n n1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb1n0 n1 vbn n1b0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb1n0s n1b0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb1p0 p1 vbp p1b0 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1p0s p1b0 band0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1n1 n1 vbn n1b1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1n1s n1b1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1p1 p1 vbp p1b1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb1p1s p1b1 band1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr1n0 n1 vbn n1r0 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1n0s n1r0 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p0 p1 vbp p1r0 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p0s p1r0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1n1 n1 vbn n1r1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1n1s n1r1 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p1 p1 vbp p1r1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p1s p1r1 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1n2 n1 vbn n1r2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1n2s n1r2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p2 p1 vbp p1r2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1p2s p1r2 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1n3 n1 vbn n1r3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1n3s n1r3 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1p3 p1 vbp p1r3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xr1p3s p1r3 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ring output dummy and wiring, as on a section tap
Xopa ox vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xopb d out ox vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xona d out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xonb d vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwout out vss 3f
.ends endcell

.subckt endcell in out hold band0 band1 vbn vbp vdd vss

* control complements
Xiband0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiband0p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiband1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiband1p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiholdnn holdb hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiholdnp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* band 3 decode
Xd3pa d3x band0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd3pb band3 band1b d3x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd3na band3 band0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd3nb band3 band1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3pa band3b band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe3pb band3b band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe3na band3b band0 e3x vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3nb e3x band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band leg gates
* an unused leg has its gate off the rail, so the rail carries only the legs in use
Xbg0na bg0n band0 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbg0nb bg0n band0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbg0pa bg0p band0 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos, vbp sits below mid-rail
Xbg0pb bg0p band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbg1na bg1n band1 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbg1nb bg1n band1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbg1pa bg1p band1 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbg1pb bg1p band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbg2na bg2n band3 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbg2nb bg2n band3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbg2pa bg2p band3 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbg2pb bg2p band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input switches and hold, as in a section's first cell
Xwan in holdb a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwap in hold a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwbn out vss a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xwbp out vdd a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh a hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell with its trim legs fixed at code 8, every size as in a section's first cell
Xc1n out a n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xc1p out a p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1n n1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xb1n0 n1b0 bg0n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.88 ad=1.125 as=1.125 pd=8.34 ps=8.34
Xb1n0s n1 band0 n1b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.94 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
Xb1p0 p1b0 bg0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.64 ad=3.376 as=3.376 pd=23.86 ps=23.86
Xb1p0s p1 band0b p1b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.82 ad=1.688 as=1.688 pd=12.22 ps=12.22
Xb1n1 n1b1 bg1n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=9.6 ad=2.784 as=2.784 pd=19.78 ps=19.78
Xb1n1s n1 band1 n1b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.8 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xb1p1 p1b1 bg1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=28.8 ad=8.352 as=8.352 pd=58.18 ps=58.18
Xb1p1s p1 band1b p1b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14.4 ad=4.176 as=4.176 pd=29.38 ps=29.38
Xb1n2 n1b2 bg2n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.92 ad=1.137 as=1.137 pd=8.42 ps=8.42
Xb1n2s n1 band3 n1b2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.96 ad=0.5684 as=0.5684 pd=4.5 ps=4.5
Xb1p2 p1b2 bg2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.76 ad=3.41 as=3.41 pd=24.1 ps=24.1
Xb1p2s p1 band3b p1b2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.88 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xr1n0 n1 vss vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p0 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1n1 n1 vss vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1n2 n1 vss vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p2 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1n3 n1 vbn vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p3 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring output dummy, as on a section tap
Xopa ox vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xopb d out ox vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xona d out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xonb d vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoen e d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoep e d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwout out vss 3f $ wire estimate as on a section tap
.ends endcell

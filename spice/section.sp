.subckt section in t1 t2 t3 ring hold rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd vss

* control complements
Xiband0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
Xiband0p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiband1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiband1p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xitrim0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xitrim0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xitrim1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xitrim1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xitrim2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xitrim2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xitrim3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xitrim3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiringn ringb ring vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiringp ringb ring vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input select, open while ringing or held
Xselna sel ring vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselnb sel hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselpa selx ring vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselpb sel hold selx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiseln selb sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cell 1
Xw1an in sel a1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ input switch, kept small because it loads the tap
Xw1ap in selb a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw1bn t3 ring a1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw1bp t3 ringb a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh1 a1 hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the input low
Xc1n t1 a1 n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core, sets the unstarved edge
Xc1p t1 a1 p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
Xs1n n1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driven leg, long for mismatch and flicker
Xs1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same current as the nmos leg at vbp
Xb1n0 n1 vbn n1b0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ band0 leg
Xb1n0s n1b0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb1p0 p1 vbp p1b0 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1p0s p1b0 band0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1n1 n1 vbn n1b1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ band1 leg
Xb1n1s n1b1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb1p1 p1 vbp p1b1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb1p1s p1b1 band1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr1n0 n1 vbn n1r0 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim0 leg
Xr1n0s n1r0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p0 p1 vbp p1r0 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p0s p1r0 trim0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1n1 n1 vbn n1r1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim1 leg
Xr1n1s n1r1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p1 p1 vbp p1r1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p1s p1r1 trim1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1n2 n1 vbn n1r2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim2 leg
Xr1n2s n1r2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p2 p1 vbp p1r2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1p2s p1r2 trim2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1n3 n1 vbn n1r3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ trim3 leg
Xr1n3s n1r3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1p3 p1 vbp p1r3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xr1p3s p1r3 trim3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 2
Xw2an t1 vdd a2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw2ap t1 vss a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw2bn t1 vss a2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw2bp t1 vdd a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh2 a2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2n t2 a2 n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2p t2 a2 p2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2n n2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs2p p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb2n0 n2 vbn n2b0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb2n0s n2b0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb2p0 p2 vbp p2b0 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb2p0s p2b0 band0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb2n1 n2 vbn n2b1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb2n1s n2b1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb2p1 p2 vbp p2b1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb2p1s p2b1 band1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr2n0 n2 vbn n2r0 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2n0s n2r0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p0 p2 vbp p2r0 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2p0s p2r0 trim0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2n1 n2 vbn n2r1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2n1s n2r1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p1 p2 vbp p2r1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2p1s p2r1 trim1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2n2 n2 vbn n2r2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2n2s n2r2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2p2 p2 vbp p2r2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr2p2s p2r2 trim2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr2n3 n2 vbn n2r3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr2n3s n2r3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr2p3 p2 vbp p2r3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xr2p3s p2r3 trim3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 3
Xw3an t2 vdd a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3ap t2 vss a3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3bn t2 vss a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3bp t2 vdd a3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh3 a3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3n t3 a3 n3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc3p t3 a3 p3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3n n3 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs3p p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb3n0 n3 vbn n3b0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb3n0s n3b0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb3p0 p3 vbp p3b0 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb3p0s p3b0 band0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb3n1 n3 vbn n3b1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb3n1s n3b1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xb3p1 p3 vbp p3b1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xb3p1s p3b1 band1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr3n0 n3 vbn n3r0 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3n0s n3r0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p0 p3 vbp p3r0 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3p0s p3r0 trim0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3n1 n3 vbn n3r1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3n1s n3r1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p1 p3 vbp p3r1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3p1s p3r1 trim1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3n2 n3 vbn n3r2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3n2s n3r2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3p2 p3 vbp p3r2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr3p2s p3r2 trim2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr3n3 n3 vbn n3r3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr3n3s n3r3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr3p3 p3 vbp p3r3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xr3p3s p3r3 trim3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ring output and its dummies
Xo1pa o1x ringb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1pb d1 t1 o1x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1na d1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo1nb d1 ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo2pa o2x ringb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2pb d2 t2 o2x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2na d2 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo2nb d2 ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo3pa o3x ringb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo3pb rout t3 o3x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo3na rout t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo3nb rout ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring, 3 fF estimated for each tap until the section is drawn
Cwt1 t1 vss 3f
Cwt2 t2 vss 3f
Cwt3 t3 vss 3f
.ends section

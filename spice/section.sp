.subckt section in t1 t2 t3 ring hold rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd vss

* control complements
Xiband0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static levels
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

* cell 1, starved inverter
Xw1an in sel a1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ narrower switches add their rc to every cell
Xw1ap in selb a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw1bn t3 ring a1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw1bp t3 ringb a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh1 a1 hold h1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the input low
Xh1r h1 ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while this section rings, so a held ring is not loaded
Xc1n t1 a1 n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide enough that the legs, not the core, set the edge
Xc1p t1 a1 p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
Xs1n n1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ driven leg, twice the minimum length
Xs1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three times the nmos, pmos edges lag at low current
Xb1n0 n1b0 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ band0 leg, 0.44 of the driven leg
Xb1n0s n1 band0 n1b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ switch as wide as its leg
Xb1p0 p1b0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb1p0s p1 band0b p1b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb1n1 n1b1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ band1 leg, 0.94 of the driven leg
Xb1n1s n1 band1 n1b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xb1p1 p1b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xb1p1s p1 band1b p1b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xr1n0 n1r0 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim0 leg, 0.0262 of the driven leg
Xr1n0s n1 trim0 n1r0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p0 p1r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1p0s p1 trim0b p1r0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1n1 n1r1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim1 leg, 0.0525 of the driven leg
Xr1n1s n1 trim1 n1r1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p1 p1r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1p1s p1 trim1b p1r1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr1n2 n1r2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trim2 leg, 0.1050 of the driven leg
Xr1n2s n1 trim2 n1r2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr1p2 p1r2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr1p2s p1 trim2b p1r2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr1n3 n1r3 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ trim3 leg, 0.2100 of the driven leg
Xr1n3s n1 trim3 n1r3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr1p3 p1r3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66
Xr1p3s p1 trim3b p1r3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66

* cell 2, as cell 1
Xw2an t1 vdd a2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always on, as cell 1's input switch
Xw2ap t1 vss a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw2bn t1 vss a2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always open, as cell 1's ring switch
Xw2bp t1 vdd a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh2 a2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of the hold pull-down
Xc2n t2 a2 n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2p t2 a2 p2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2n n2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs2p p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xb2n0 n2b0 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xb2n0s n2 band0 n2b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xb2p0 p2b0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb2p0s p2 band0b p2b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb2n1 n2b1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xb2n1s n2 band1 n2b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xb2p1 p2b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xb2p1s p2 band1b p2b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xr2n0 n2r0 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2n0s n2 trim0 n2r0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p0 p2r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr2p0s p2 trim0b p2r0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr2n1 n2r1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2n1s n2 trim1 n2r1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p1 p2r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr2p1s p2 trim1b p2r1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr2n2 n2r2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2n2s n2 trim2 n2r2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2p2 p2r2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr2p2s p2 trim2b p2r2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr2n3 n2r3 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr2n3s n2 trim3 n2r3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr2p3 p2r3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66
Xr2p3s p2 trim3b p2r3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66

* cell 3, as cell 1
Xw3an t2 vdd a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3ap t2 vss a3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3bn t2 vss a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3bp t2 vdd a3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh3 a3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3n t3 a3 n3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc3p t3 a3 p3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3n n3 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xs3p p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xb3n0 n3b0 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xb3n0s n3 band0 n3b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xb3p0 p3b0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb3p0s p3 band0b p3b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
Xb3n1 n3b1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xb3n1s n3 band1 n3b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xb3p1 p3b1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xb3p1s p3 band1b p3b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=22.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xr3n0 n3r0 vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3n0s n3 trim0 n3r0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p0 p3r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr3p0s p3 trim0b p3r0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr3n1 n3r1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3n1s n3 trim1 n3r1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p1 p3r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr3p1s p3 trim1b p3r1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xr3n2 n3r2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3n2s n3 trim2 n3r2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr3p2 p3r2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr3p2s p3 trim2b p3r2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xr3n3 n3r3 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr3n3s n3 trim3 n3r3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xr3p3 p3r3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66
Xr3p3s p3 trim3b p3r3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66

* ring output and its dummies
* rout is t3 inverted while ringing and low otherwise, t1 and t2 drive unloaded copies
Xo1pa o1x ringb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum nor, the tap sees 0.42 and 0.84 um gates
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

* wire estimate, 3 fF a tap from cell to cell and to its buffer, until the section is drawn
Cwt1 t1 vss 3f
Cwt2 t2 vss 3f
Cwt3 t3 vss 3f
.ends section

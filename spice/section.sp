.subckt section in t1 t2 t3 ring hold rout band0 band1 trim0 trim1 trim2 trim3 vbn vbp vdd vss

* control complements
Xiband0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
Xbg0na bg0n band0 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbn to this band's legs in the three cells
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

* input select, open while ringing or held
Xselna sel ring vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselnb sel hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xselpa selx ring vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xselpb sel hold selx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiseln selb sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim leg gates
* trim legs hang on the starved nodes at every code and only their gates switch, so a step adds current and no charge
Xg0na g0n trim0 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg0nb g0n trim0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg0pa g0p trim0 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg0pb g0p trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1na g1n trim1 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1nb g1n trim1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1pa g1p trim1 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1pb g1p trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2na g2n trim2 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2nb g2n trim2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2pa g2p trim2 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2pb g2p trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3na g3n trim3 vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3nb g3n trim3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3pa g3p trim3 vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3pb g3p trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell 1, starved inverter
Xw1an in sel a1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw1ap in selb a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw1bn t3 ring a1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw1bp t3 ringb a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh1 a1 hold h1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only holds the input low
Xh1r h1 ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while this section rings, so a held ring is not loaded
Xc1n t1 a1 n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ core ratio sets the balance of rise and fall at low current
Xc1p t1 a1 p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1n n1 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ driven leg, twice the minimum length
Xs1p p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 times the nmos
Xb1n0 n1b0 bg0n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.88 ad=1.125 as=1.125 pd=8.34 ps=8.34 $ band0 leg, 0.97 of the driven leg
Xb1n0s n1 band0 n1b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.94 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ half the leg width, less diffusion on the starved node
Xb1p0 p1b0 bg0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.64 ad=3.376 as=3.376 pd=23.86 ps=23.86
Xb1p0s p1 band0b p1b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.82 ad=1.688 as=1.688 pd=12.22 ps=12.22
Xb1n1 n1b1 bg1n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=9.6 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ band1 leg, 2.4 of the driven leg
Xb1n1s n1 band1 n1b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.8 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xb1p1 p1b1 bg1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=28.8 ad=8.352 as=8.352 pd=58.18 ps=58.18
Xb1p1s p1 band1b p1b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14.4 ad=4.176 as=4.176 pd=29.38 ps=29.38
Xb1n2 n1b2 bg2n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.92 ad=1.137 as=1.137 pd=8.42 ps=8.42 $ band3 leg, 0.98 of the driven leg
Xb1n2s n1 band3 n1b2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.96 ad=0.5684 as=0.5684 pd=4.5 ps=4.5
Xb1p2 p1b2 bg2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.76 ad=3.41 as=3.41 pd=24.1 ps=24.1
Xb1p2s p1 band3b p1b2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.88 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xr1n0 n1 g0n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim0, 1 unit leg of 0.42/1.3 um
Xr1p0 p1 g0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit leg of 0.42/0.65 um
Xr1n1 n1 g1n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim1, 2 unit legs of 0.42/1.3 um
Xr1p1 p1 g1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 unit legs of 0.42/0.65 um
Xr1n2 n1 g2n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim2, 4 unit legs of 0.42/1.3 um
Xr1p2 p1 g2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 unit legs of 0.42/0.65 um
Xr1n3 n1 g3n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trim3, 8 unit legs of 0.42/1.3 um
Xr1p3 p1 g3p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 unit legs of 0.42/0.65 um

* cell 2, as cell 1
Xw2an t1 vdd a2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always on, as cell 1's input switch
Xw2ap t1 vss a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw2bn t1 vss a2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always open, as cell 1's ring switch
Xw2bp t1 vdd a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh2 a2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of the hold pull-down
Xc2n t2 a2 n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xc2p t2 a2 p2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2n n2 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2p p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xb2n0 n2b0 bg0n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.88 ad=1.125 as=1.125 pd=8.34 ps=8.34
Xb2n0s n2 band0 n2b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.94 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
Xb2p0 p2b0 bg0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.64 ad=3.376 as=3.376 pd=23.86 ps=23.86
Xb2p0s p2 band0b p2b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.82 ad=1.688 as=1.688 pd=12.22 ps=12.22
Xb2n1 n2b1 bg1n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=9.6 ad=2.784 as=2.784 pd=19.78 ps=19.78
Xb2n1s n2 band1 n2b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.8 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xb2p1 p2b1 bg1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=28.8 ad=8.352 as=8.352 pd=58.18 ps=58.18
Xb2p1s p2 band1b p2b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14.4 ad=4.176 as=4.176 pd=29.38 ps=29.38
Xb2n2 n2b2 bg2n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.92 ad=1.137 as=1.137 pd=8.42 ps=8.42
Xb2n2s n2 band3 n2b2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.96 ad=0.5684 as=0.5684 pd=4.5 ps=4.5
Xb2p2 p2b2 bg2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.76 ad=3.41 as=3.41 pd=24.1 ps=24.1
Xb2p2s p2 band3b p2b2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.88 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xr2n0 n2 g0n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p0 p2 g0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2n1 n2 g1n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p1 p2 g1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2n2 n2 g2n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p2 p2 g2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2n3 n2 g3n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p3 p2 g3p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell 3, as cell 1
Xw3an t2 vdd a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3ap t2 vss a3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3bn t2 vss a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xw3bp t2 vdd a3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xh3 a3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3n t3 a3 n3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xc3p t3 a3 p3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3n n3 vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs3p p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xb3n0 n3b0 bg0n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.88 ad=1.125 as=1.125 pd=8.34 ps=8.34
Xb3n0s n3 band0 n3b0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.94 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
Xb3p0 p3b0 bg0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.64 ad=3.376 as=3.376 pd=23.86 ps=23.86
Xb3p0s p3 band0b p3b0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.82 ad=1.688 as=1.688 pd=12.22 ps=12.22
Xb3n1 n3b1 bg1n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=9.6 ad=2.784 as=2.784 pd=19.78 ps=19.78
Xb3n1s n3 band1 n3b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.8 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xb3p1 p3b1 bg1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=28.8 ad=8.352 as=8.352 pd=58.18 ps=58.18
Xb3p1s p3 band1b p3b1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14.4 ad=4.176 as=4.176 pd=29.38 ps=29.38
Xb3n2 n3b2 bg2n vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=3.92 ad=1.137 as=1.137 pd=8.42 ps=8.42
Xb3n2s n3 band3 n3b2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.96 ad=0.5684 as=0.5684 pd=4.5 ps=4.5
Xb3p2 p3b2 bg2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=11.76 ad=3.41 as=3.41 pd=24.1 ps=24.1
Xb3p2s p3 band3b p3b2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.88 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xr3n0 n3 g0n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p0 p3 g0p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3n1 n3 g1n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p1 p3 g1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3n2 n3 g2n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p2 p3 g2p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=1.68 nf=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3n3 n3 g3n vss vss sky130_fd_pr__nfet_01v8 L=1.3 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p3 p3 g3p vdd vdd sky130_fd_pr__pfet_01v8 L=0.65 W=3.36 nf=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring output and its dummies
* rout is t3 inverted while ringing and low otherwise, t1 and t2 drive copies up to the first inverter
* the nor stays minimum to keep the tap load low, and two inverters drive the rout wire
Xo1pa o1x ringb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1pb d1 t1 o1x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1na d1 t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo1nb d1 ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe1n e1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe1p e1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2pa o2x ringb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2pb d2 t2 o2x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2na d2 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo2nb d2 ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2n e2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2p e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo3pa o3x ringb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo3pb d3 t3 o3x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo3na d3 t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo3nb d3 ringb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3n e3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3p e3 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrdn rout e3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrdp rout e3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate, 3 fF a tap from cell to cell and to its buffer, until the section is drawn
Cwt1 t1 vss 3f
Cwt2 t2 vss 3f
Cwt3 t3 vss 3f
.ends section

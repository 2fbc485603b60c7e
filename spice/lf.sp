.subckt lf vctrl band0 band1 vdd vss
* plates on in bands 0 to 3: c1 in band 0, c2 in bands 0 and 1, c3 in bands 0 to 2, none in band 3, so vctrl
* holds about 1, 0.65, 0.25 and 0.15 of band 0's charge a volt with the 0.1 pF of gates on it, as the line's
* gain falls with the band
XC1 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 $ about 0.26 pF
XC2 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 $ about 0.30 pF
XC3 vctrl plate3 sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0 $ about 0.075 pF

* band decode: on1 in band 0, on2 in bands 0 and 1, on3 in bands 0 to 2
Xnor1a on1 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor1b on1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor1c nor1mid band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnor1d on1 band1 nor1mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon2n on2 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon2p on2 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnand3a on3 band0 nand3mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand3b nand3mid band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand3c on3 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand3d on3 band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff1n off1 on1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff1p off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoff2n off2 on2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff2p off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoff3n off3 on3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff3p off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* an active plate's lower side is held at vss. An idle one is tied to vctrl, so it holds no charge, leaves no
* node floating and is charged from the preset when its band comes back
Xsw1 plate1 on1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.3 kohm, zero near 2 ghz
Xsw2 plate2 on2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw3 plate3 on3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtie1n plate1 off1 vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtie1p plate1 on1 vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtie2n plate2 off2 vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtie2p plate2 on2 vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtie3n plate3 off3 vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtie3p plate3 on3 vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lf

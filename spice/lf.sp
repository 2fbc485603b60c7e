.subckt lf vctrl band0 band1 vdd vss
* plates on in bands 0 to 3: c1 in band 0, c2 in bands 0 and 1, c3 in bands 0 to 2, none in band 3, so vctrl
* holds about 1, 0.65, 0.25 and 0.15 of band 0's charge a volt with the 0.1 pF of gates on it, as the line's
* gain falls with the band
XC1 plate1 vss sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 $ about 0.24 pF
XC2 plate2 vss sky130_fd_pr__cap_mim_m3_1 W=11.8 L=11.8 $ about 0.29 pF
XC3 plate3 vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 $ about 0.06 pF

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

* each plate hangs on vctrl through a transmission gate, because vctrl spans 0.5 to 1.2 V. An idle plate
* floats and keeps the charge it had at vcal, where the preset holds vctrl while the band changes, so it
* comes back without pulling vctrl away from vcal
Xsw1n vctrl on1 plate1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with its pmos, puts the plate's zero near 0.3 ghz at ss, far above the loop
Xsw1p vctrl off1 plate1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsw2n vctrl on2 plate2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsw2p vctrl off2 plate2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsw3n vctrl on3 plate3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw3p vctrl off3 plate3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lf

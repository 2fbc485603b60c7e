.subckt div8 ref en clk8 vdd vss

* release synchroniser
* en low clears both flops at once, and its rise reaches run on the second ref edge, so a cut ref pulse
* at wake can upset only the first flop
* their clock stops once run is high, and the gate's falling edge is the capture edge
Xirunn runb run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xirunp runb run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsgp1 syncclkb ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsgp2 syncclkb runb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsgn1 syncclkb ref sgx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsgn2 sgx runb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsync1 syncclkb vdd en vss vss vdd vdd armed sky130_fd_sc_hd__dfrtn_1
Xsync2 syncclkb armed en vss vss vdd vdd run sky130_fd_sc_hd__dfrtn_1

* johnson counter
* run clears it at once, so a clk8 high under way when en falls ends early, 0.8 ns at tt for en falling
* 0.3 ns after clk8 rises
Xj0 ref j3b run vss vss vdd vdd j0 sky130_fd_sc_hd__dfrtp_1
Xj1 ref j0 run vss vss vdd vdd j1 sky130_fd_sc_hd__dfrtp_1
Xj2 ref j1 run vss vss vdd vdd j2 sky130_fd_sc_hd__dfrtp_1
Xj3 ref j2 run vss vss vdd vdd j3 j3b sky130_fd_sc_hd__dfrbp_1

* output
Xiclk8n clk8 j3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ root of the logic clock tree, about 30 fF
Xiclk8p clk8 j3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends div8

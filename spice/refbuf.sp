.subckt refbuf in stop en rout lout vdd vss

* input gate
Xistopn open stop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xistopp open stop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgp1 gateb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ in drives only this nand, 1.5 um keeps its edge near the reference
Xgp2 gateb open vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xgn1 gateb open gmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ open sits at the output, so in cannot disturb it while closed
Xgn2 gmid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xiroutn rout gateb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ div8 and the line flop, about 20 fF
Xiroutp rout gateb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 ad=0.986 as=0.986 pd=7.38 ps=7.38

* line gate, retimed on the falling edge and cleared by stop
Xhold rout en open vss vss vdd vdd lineon sky130_fd_sc_hd__dfrtn_1
Xlp1 loutb rout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the input nand, for the same edge
Xlp2 loutb lineon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xln1 loutb rout lmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xln2 lmid lineon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xiloutn lout loutb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cell0 input and wire, about 20 fF
Xiloutp lout loutb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends refbuf

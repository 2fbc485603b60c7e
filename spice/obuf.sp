* obuf: non-inverting phase buffer
.subckt obuf in en out vdd vss

* input nand, the same in obufi
* 1.05 um of pmos against the nmos stack puts the threshold at mid-rail at tt, input load near 2 ff
xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xp1e a en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds a high
xn1e a en n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ trims the ss skew against tt
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input at the rail keeps miller low

* driver
* the fall of a is set by the input nmos stack, which the weak middle stack of obufi tracks over temperature
xp3 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.35 ad=0.9715 as=0.9715 pd=7.28 ps=7.28 $ rise set against obufi at tt, ss, ff
xn3 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.18 ad=0.6322 as=0.6322 pd=4.94 ps=4.94 $ loads a to set its fall
.ends obuf

* obufi: inverting phase buffer
.subckt obufi in en out vdd vss

* input nand, the same as obuf
xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xp1e a en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1e a en n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.47 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second nand holds out low when en is low
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.625 ad=0.1813 as=0.1813 pd=1.83 ps=1.83 $ light load keeps the rise of a short
xp2e b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2e b en n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack, the nmos delay that matches obuf
xn2 n2 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver
xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.94 ad=1.433 as=1.433 pd=10.46 ps=10.46 $ wider than obuf to absorb the extra stage
xn3 out b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends obufi

* interp: one lane, two-tap phase interpolator
.subckt interp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 sele0 sele1 sele2 selo0 selo1 selo2
+ w0 w1 w2 w3 w4 w5 w6 w7 en out vdd vss

* fixed sizes, because ngspice expands a parameterised subcircuit in a time that grows with the
* square of its instances
.subckt interp_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends interp_inv

.subckt interp_inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends interp_inv2

.subckt interp_inv3 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends interp_inv3

* static gates, minimum devices
.subckt interp_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb m b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends interp_nand2

.subckt interp_nand4 a b c d y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends interp_nand4

* tri-state inverter with the data devices at the rails
* a phase sees the same gate load whether its switch is on or off
.subckt interp_tri a on onb y vdd vss
xpa mp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpe y onb mp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xne y on mn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna mn a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends interp_tri

* weight unit, long enables
.subckt interp_unit a on onb y vdd vss
xpa mp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe y onb mp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne y on mn vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna mn a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends interp_unit

* six-way select with its decoder
.subckt interp_mux6 i0 i1 i2 i3 i4 i5 s0 s1 s2 en y vdd vss
xs0 s0 n0 vdd vss interp_inv
xs1 s1 n1 vdd vss interp_inv
xs2 s2 n2 vdd vss interp_inv
xd0 en n2 n1 n0 db0 vdd vss interp_nand4
xd1 en n2 n1 s0 db1 vdd vss interp_nand4
xd2 en n2 s1 n0 db2 vdd vss interp_nand4
xd3 en n2 s1 s0 db3 vdd vss interp_nand4
xd4 en s2 n1 n0 db4 vdd vss interp_nand4
xd5 en s2 n1 s0 db5 vdd vss interp_nand4
xe0 db0 d0 vdd vss interp_inv
xe1 db1 d1 vdd vss interp_inv
xe2 db2 d2 vdd vss interp_inv
xe3 db3 d3 vdd vss interp_inv
xe4 db4 d4 vdd vss interp_inv
xe5 db5 d5 vdd vss interp_inv

* one switch per tap, the only load a phase sees
xt0 i0 d0 db0 m vdd vss interp_tri
xt1 i1 d1 db1 m vdd vss interp_tri
xt2 i2 d2 db2 m vdd vss interp_tri
xt3 i3 d3 db3 m vdd vss interp_tri
xt4 i4 d4 db4 m vdd vss interp_tri
xt5 i5 d5 db5 m vdd vss interp_tri

* m is pulled high when en is low or the code is 6 or 7, so it never floats
xv0 s2 s1 valid vdd vss interp_nand2
xv1 en valid holdb vdd vss interp_nand2
xv2 holdb hold vdd vss interp_inv
xph m hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo m y vdd vss interp_inv2 $ drives eight unit inputs
.ends interp_mux6

xeven p0 p2 p4 p6 p8 p10 sele0 sele1 sele2 en e vdd vss interp_mux6
xodd p1 p3 p5 p7 p9 p11 selo0 selo1 selo2 en o vdd vss interp_mux6

* weight lines, both polarities from equal inverters
* x couples into the enable gates, and unequal drivers there skewed the even side by 10 ps
xw0 w0 wb0 vdd vss interp_inv2
xwt0 wb0 wt0 vdd vss interp_inv2
xw1 w1 wb1 vdd vss interp_inv2
xwt1 wb1 wt1 vdd vss interp_inv2
xw2 w2 wb2 vdd vss interp_inv2
xwt2 wb2 wt2 vdd vss interp_inv2
xw3 w3 wb3 vdd vss interp_inv2
xwt3 wb3 wt3 vdd vss interp_inv2
xw4 w4 wb4 vdd vss interp_inv2
xwt4 wb4 wt4 vdd vss interp_inv2
xw5 w5 wb5 vdd vss interp_inv2
xwt5 wb5 wt5 vdd vss interp_inv2
xw6 w6 wb6 vdd vss interp_inv2
xwt6 wb6 wt6 vdd vss interp_inv2
xw7 w7 wb7 vdd vss interp_inv2
xwt7 wb7 wt7 vdd vss interp_inv2

* units, the even one on while its line is low
* long enables and the mim keep x slower than the tap spacing, which keeps the steps even
xue0 e wb0 wt0 x vdd vss interp_unit
xuo0 o wt0 wb0 x vdd vss interp_unit
xue1 e wb1 wt1 x vdd vss interp_unit
xuo1 o wt1 wb1 x vdd vss interp_unit
xue2 e wb2 wt2 x vdd vss interp_unit
xuo2 o wt2 wb2 x vdd vss interp_unit
xue3 e wb3 wt3 x vdd vss interp_unit
xuo3 o wt3 wb3 x vdd vss interp_unit
xue4 e wb4 wt4 x vdd vss interp_unit
xuo4 o wt4 wb4 x vdd vss interp_unit
xue5 e wb5 wt5 x vdd vss interp_unit
xuo5 o wt5 wb5 x vdd vss interp_unit
xue6 e wb6 wt6 x vdd vss interp_unit
xuo6 o wt6 wb6 x vdd vss interp_unit
xue7 e wb7 wt7 x vdd vss interp_unit
xuo7 o wt7 wb7 x vdd vss interp_unit
xcx x vss sky130_fd_pr__cap_mim_m3_1 W=6.6 L=6.6 $ about 90 ff, sized for the fast corner

* output buffer, small first stage on the slow node
xb1 x y1 vdd vss interp_inv
xb2 y1 y2 vdd vss interp_inv2
xb3 y2 out vdd vss interp_inv3
.ends interp

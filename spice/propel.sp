* propel: the whole IP but the logic, with one lane
.subckt propel ref stop line_en pfd_en cp_en preset bias_en obuf_en fld_en fld_rst cnt_en cnt_rst
+ ring0 ring1 ring2 ring3 band0 band1
+ s0trim0 s0trim1 s0trim2 s0trim3 s1trim0 s1trim1 s1trim2 s1trim3
+ s2trim0 s2trim1 s2trim2 s2trim3 s3trim0 s3trim1 s3trim2 s3trim3
+ lane_en sele0 sele1 sele2 selo0 selo1 selo2 w0 w1 w2 w3 w4 w5 w6 w7
+ clk8 q0 q1 q2 q3 q4 q5 q6 q7 q8 ovf fl_fast fl_slow early late reflost vlow vhigh lane0
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vctrl
+ vdd_line vdd_buf vdd_lane vdd_loop vdd_dig vss

* reference and clock divider
xrefbuf ref stop line_en rout lout vdd_dig vss refbuf
xdiv8 rout run clk8 vdd_dig vss div8
xrunp run stop vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ run is stop inverted
xrunn run stop vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line with its bias and ring gate
* linebias runs from bias_en, because the rings need it while line_en holds lin quiet
xline lout lin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 ring0 ring1 ring2 ring3
+ rout0 rout1 rout2 rout3 ringclk band0 band1
+ s0trim0 s0trim1 s0trim2 s0trim3 s1trim0 s1trim1 s1trim2 s1trim3
+ s2trim0 s2trim1 s2trim2 s2trim3 s3trim0 s3trim1 s3trim2 s3trim3
+ vctrl bias_en vbn vbp icp vdd_line vss line

* phase detector, pump and filter
* the missing-edge guard watches the free-running reference and is armed from bias_en, so it also covers calibration
xpfd lin t12 rout pfd_en bias_en up upb dn dnb reflost vdd_loop vss pfd
xcp up upb dn dnb cp_en reflost preset vcal icp iamp vctrl vdd_loop vss cp
xlf vctrl band0 band1 vdd_loop vss lf
xbias bias_en iamp vcal vdd_loop vss bias

* vctrl window monitor, flags a railed vctrl for the logic
xvwin vctrl bias_en vlow vhigh vdd_loop vss vwin

* phase buffers, even taps straight and odd taps inverted
xb0 t12 obuf_en p0 vdd_buf vss obuf
xb1 t1 obuf_en p1 vdd_buf vss obufi
xb2 t2 obuf_en p2 vdd_buf vss obuf
xb3 t3 obuf_en p3 vdd_buf vss obufi
xb4 t4 obuf_en p4 vdd_buf vss obuf
xb5 t5 obuf_en p5 vdd_buf vss obufi
xb6 t6 obuf_en p6 vdd_buf vss obuf
xb7 t7 obuf_en p7 vdd_buf vss obufi
xb8 t8 obuf_en p8 vdd_buf vss obuf
xb9 t9 obuf_en p9 vdd_buf vss obufi
xb10 t10 obuf_en p10 vdd_buf vss obuf
xb11 t11 obuf_en p11 vdd_buf vss obufi

* phase wires, buffer to the lane row and along the four lanes (190 um)
Cwp0 p0 vss 29f
Cwp1 p1 vss 29f
Cwp2 p2 vss 29f
Cwp3 p3 vss 29f
Cwp4 p4 vss 29f
Cwp5 p5 vss 29f
Cwp6 p6 vss 29f
Cwp7 p7 vss 29f
Cwp8 p8 vss 29f
Cwp9 p9 vss 29f
Cwp10 p10 vss 29f
Cwp11 p11 vss 29f

* false-lock detector and ring counter
xfld lin p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 t13 fld_en fld_rst fl_fast fl_slow early late vdd_dig vss fld
xcounter ringclk cnt_en cnt_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 ovf vdd_dig vss counter

* lane 0
xlane0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 sele0 sele1 sele2 selo0 selo1 selo2
+ w0 w1 w2 w3 w4 w5 w6 w7 lane_en lane0 vdd_lane vss interp
.ends propel

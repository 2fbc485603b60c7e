.subckt fld lin p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 t13 en rst fl_fast fl_slow early late vdd vss

* sampling clock and early tap
* obuf and obufi are copied here up to their drivers, so lin, t13 and the inner nodes carry a phase buffer's
* loads. Each driver is scaled with its load to the flops it feeds, which keeps a phase's delay at a quarter to a
* third of the charge. A change to obuf or obufi must be copied here.
Xr1p ra lin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xr1ep ra en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1en ra en rn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.47 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
Xr1n rn1 lin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3p sclk ra vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.804 ad=0.2332 as=0.2332 pd=2.188 ps=2.188 $ 0.24 of obuf
Xr3n sclk ra vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.522 ad=0.1514 as=0.1514 pd=1.624 ps=1.624
Xr3pcap vdd ra vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 ad=0.7383 as=0.7383 pd=5.672 ps=5.672 $ gate load only, the rest of obuf's driver
Xr3ncap vss ra vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.66 ad=0.4808 as=0.4808 pd=3.896 ps=3.896
Xcrep sclk vss sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 $ with the clock pins and flag latches, 0.24 of a phase load plus the setup time

Xb1p ba t13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb1ep ba en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1en ba en bn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.47 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
Xb1n bn1 t13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2p bb ba vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.625 ad=0.1813 as=0.1813 pd=1.83 ps=1.83
Xb2ep bb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2en bb en bn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2n bn2 ba vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3p u13 bb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.34 of obufi
Xb3n u13 bb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 0.44 of obufi, so u13 falls before the sample at ss, 600 MHz and D = 1.3T
Xb3pcap vdd bb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.26 ad=0.9454 as=0.9454 pd=7.1 ps=7.1
Xb3ncap vss bb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xc13 u13 vss sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 $ with the flop's pin, 0.34 of a phase load

* a second sample of p9, two gate delays late, for fl_fast
* the fast edge rests on the fall of p9, which obufi delays more than its rise, and at ss and 600 MHz p9 was
* still high at the sample down to D = 0.58T; the slow edge rests on the rise of p9 and keeps the first sample
Xd9an sclk9b sclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd9ap sclk9b sclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd9bn sclk9 sclk9b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd9bp sclk9 sclk9b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs9f sclk9 p9 vss vss vdd vdd s9f s9fb sky130_fd_sc_hd__dfxbp_1

* samples
Xs3 sclk p3 vss vss vdd vdd s3 s3b sky130_fd_sc_hd__dfxbp_1
Xs6 sclk p6 vss vss vdd vdd s6 s6b sky130_fd_sc_hd__dfxbp_1
Xs9 sclk p9 vss vss vdd vdd s9 s9b sky130_fd_sc_hd__dfxbp_1
Xs11 sclk p11 vss vss vdd vdd s11 s11b sky130_fd_sc_hd__dfxbp_1
Xs13 sclk u13 vss vss vdd vdd s13 s13b sky130_fd_sc_hd__dfxbp_1

* dummy inputs, so that every phase carries two flop inputs like p9
* gate capacitors with the charge of the flop's own d input, 1.11 fF against 1.08 fF, and no output to switch
Xd0n vss p0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd0p vdd p0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd0xn vss p0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd0xp vdd p0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd1n vss p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd1p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd1xn vss p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd1xp vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd2n vss p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd2p vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd2xn vss p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd2xp vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd3n vss p3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd3p vdd p3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd4n vss p4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd4p vdd p4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd4xn vss p4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd4xp vdd p4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd5n vss p5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd5p vdd p5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd5xn vss p5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd5xp vdd p5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd6n vss p6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd6p vdd p6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd7n vss p7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd7p vdd p7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd7xn vss p7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd7xp vdd p7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd8n vss p8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd8p vdd p8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd8xn vss p8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd8xp vdd p8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd10n vss p10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd10p vdd p10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd10xn vss p10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd10xp vdd p10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
Xd11n vss p11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd11p vdd p11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.54 ad=0.1566 as=0.1566 pd=1.66 ps=1.66

* discard the first two lin edges
* valid rises on the third edge, and each flag flop takes the samples of the edge before, so samples from
* the first two edges never reach a flag
* the chain's clock stops once valid is high, and the gate's falling edge is its capture edge
Xivn validb valid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xivp validb valid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvgp1 vclkb sclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvgp2 vclkb validb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvgn1 vclkb sclk vgx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvgn2 vgx validb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv1 vclkb vdd en vss vss vdd vdd v1 sky130_fd_sc_hd__dfrtn_1
Xv2 vclkb v1 en vss vss vdd vdd v2 sky130_fd_sc_hd__dfrtn_1
Xv3 vclkb v2 en vss vss vdd vdd valid sky130_fd_sc_hd__dfrtn_1

* flag clear
Xienn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcn1 clear rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn2 clear enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp1 cx rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xcp2 clear enb cx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xiclrn clearb clear vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiclrp clearb clear vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* each flag is a pair of set-only latches in place of a flop, so only the samples clock at the reference rate
* the first is open while sclk is low, when the samples of the last lin edge stand still, and the second
* passes it on the next rise of sclk, when a flop would have taken it
Xiskn sclkb sclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiskp sclkb sclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast, set while neither p3, p6 nor p9 is high
* gates are minimum because they settle within a reference period
Xfn0 fastb fastm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfn1 fastb valid fx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfn2 fx1 s9fb fx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfn3 fx2 s6b fx3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfn4 fx3 s3b fx4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfn5 fx4 sclkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfp0 fxp fastm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfp1 fastb valid fxp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfp2 fastb s9fb fxp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfp3 fastb s6b fxp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfp4 fastb s3b fxp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfp5 fastb sclkb fxp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xofastn1 fastm fastb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofastn2 fastm clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofastp1 fastx fastb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xofastp2 fastm clearb fastx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfastsn0 fasts fl_fast vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfastsn1 fasts fastm fastsy vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfastsn2 fastsy sclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfastsp0 fastsz fl_fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfastsp1 fasts fastm fastsz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfastsp2 fasts sclk fastsz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfaston1 fl_fast fasts vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfaston2 fl_fast clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfastop1 fastsx fasts vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfastop2 fl_fast clearb fastsx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slow, set on p3 high or on p6 high with p9 low
Xsn0 slowb slowm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn1 slowb valid sxv vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn5 sxv sclkb sx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn2 sx1 s3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn3 sx1 s9b sx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn4 sx2 s6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp0 sxa slowm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsp1 slowb valid sxa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsp2 sxb s3 sxa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsp3 slowb s9b sxb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsp4 slowb s6 sxb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsp5 slowb sclkb sxa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoslown1 slowm slowb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoslown2 slowm clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoslowp1 slowx slowb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoslowp2 slowm clearb slowx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslowsn0 slows fl_slow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslowsn1 slows slowm slowsy vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslowsn2 slowsy sclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslowsp0 slowsz fl_slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslowsp1 slows slowm slowsz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslowsp2 slows sclk slowsz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslowon1 fl_slow slows vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslowon2 fl_slow clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslowop1 slowsx slows vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xslowop2 fl_slow clearb slowsx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* late, set while p11 is still low
Xln0 lateb latem vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xln1 lateb valid lx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xln2 lx1 s11b lx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xln3 lx2 sclkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlp0 lxa latem vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlp1 lateb valid lxa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlp2 lateb s11b lxa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlp3 lateb sclkb lxa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xolaten1 latem lateb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xolaten2 latem clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xolatep1 latex lateb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xolatep2 latem clearb latex vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlatesn0 lates late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatesn1 lates latem latesy vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatesn2 latesy sclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatesp0 latesz late vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlatesp1 lates latem latesz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlatesp2 lates sclk latesz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlateon1 late lates vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlateon2 late clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlateop1 latesx lates vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlateop2 late clearb latesx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* early, set once t13 is already high, and blocked by the slow condition because t13 aliases above
* D = 18T/13
Xen0 earlyb earlym vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen1 earlyb valid exv vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen6 exv sclkb ex1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen2 ex1 s13 ex2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen3 ex2 s3b ex3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen4 ex3 s9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen5 ex3 s6b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xep0 exa earlym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xep1 earlyb valid exa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xep2 earlyb s13 exa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xep3 earlyb s3b exa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xep4 exb s9 exa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xep5 earlyb s6b exb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xep6 earlyb sclkb exa vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoearlyn1 earlym earlyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoearlyn2 earlym clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoearlyp1 earlyx earlyb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoearlyp2 earlym clearb earlyx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xearlysn0 earlys early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearlysn1 earlys earlym earlysy vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearlysn2 earlysy sclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearlysp0 earlysz early vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xearlysp1 earlys earlym earlysz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xearlysp2 earlys sclk earlysz vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearlyon1 early earlys vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearlyon2 early clearb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearlyop1 earlysx earlys vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xearlyop2 early clearb earlysx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fld

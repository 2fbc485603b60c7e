.subckt pfd ref fb clk en guard up upb dn dnb reflost vdd vss

* input stages, the same pair the line places as a dummy on its other taps
Xrefinn refb ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrefinp refb ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfbinn fbb fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfbinp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrefclkn refclk refb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as small as the input pair, so its slow edge sees a light load
Xrefclkp refclk refb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfbclkn fbclk fbb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfbclkp fbclk fbb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase flops
Xupflop refclk vdd rstb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1
Xdnflop fbclk vdd rstb vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1

* arming flop discards the first ref edge after en, with a held twin on fb to match the clock loads
Xarmflop refclk vdd en vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
Xtwinflop fbclk vdd vss vss vss vdd vdd twinq sky130_fd_sc_hd__dfrtp_1

* reset path, minimum logic, since the flops alone give most of the 0.25 ns pulse
* both stack orders in parallel, so the reset comes equally fast whichever input arrives last
Xbothn1 both upq bothstack1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbothn2 bothstack1 dnq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbothn3 both dnq bothstack2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbothn4 bothstack2 upq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbothp1 both upq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbothp2 both dnq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbothhighn bothhigh both vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbothhighp bothhigh both vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xarmedbn armedb armed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xarmedbp armedb armed vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrstbn1 rstb bothhigh vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled on the timing input, which pulls two resets low
Xrstbn2 rstb armedb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrstbn3 rstb reflost vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrstbp1 rststack1 reflost vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
Xrstbp2 rststack2 armedb rststack1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xrstbp3 rstb bothhigh rststack2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* missing-edge guard on the free-running reference
* two timers, one charging while clk is low and one while it is high, so clk stuck at either level trips
* each charges through a pmos switch and a resistor, so it draws no current while the nmos holds it empty
Xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlowchg lowfeed clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlow1 lowfeed low1 vss sky130_fd_pr__res_high_po_0p35 l=32
XRlow2 low1 low2 vss sky130_fd_pr__res_high_po_0p35 l=32
XRlow3 low2 low3 vss sky130_fd_pr__res_high_po_0p35 l=32
XRlow4 low3 lowtimer vss sky130_fd_pr__res_high_po_0p35 l=32
Xlowclr lowtimer clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XClow lowtimer vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
Xhighchg highfeed clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhigh1 highfeed high1 vss sky130_fd_pr__res_high_po_0p35 l=32
XRhigh2 high1 high2 vss sky130_fd_pr__res_high_po_0p35 l=32
XRhigh3 high2 high3 vss sky130_fd_pr__res_high_po_0p35 l=32
XRhigh4 high3 hightimer vss sky130_fd_pr__res_high_po_0p35 l=32
Xhighclr hightimer clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XChigh hightimer vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
Xtripn1 tripb lowtimer vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak nmos and strong pmos put the trip point near 1 V, above the timers' swing at 400 MHz
Xtripn2 tripb hightimer vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtripp1 tripstack lowtimer vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xtripp2 tripb hightimer tripstack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xtripn trip tripb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtripp trip tripb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlostflop trip vdd guard vss vss vdd vdd reflost sky130_fd_sc_hd__dfrtp_1

* outputs, a pass gate stands in for the first inverter on the complement side
* last stages twice minimum for the pump's switch gates, the latches weak so they only align the crossings
Xupan upa upq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xupap upa upq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xupn up upa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xupp up upa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xuppassn upq vdd uppass vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuppassp upq vss uppass vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xupbn upb uppass vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xupbp upb uppass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xuplatchan upb up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuplatchap upb up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuplatchbn up upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuplatchbp up upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnan dna dnq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnap dna dnq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdnn dn dna vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdnp dn dna vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdnpassn dnq vdd dnpass vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnpassp dnq vss dnpass vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdnbn dnb dnpass vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdnbp dnb dnpass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdnlatchan dnb dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnlatchap dnb dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnlatchbn dn dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnlatchbp dn dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd

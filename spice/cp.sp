.subckt cp up upb dn dnb en reflost preset vcal icp iamp vctrl vdd vss

* pump enable, off while preset or reflost is high
Xenbn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpresetbn presetb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpresetbp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpumponn1 pumpon enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumponn2 pumpon preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumponn3 pumpon reflost vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumponp1 pumpstack1 enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xpumponp2 pumpstack2 preset pumpstack1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xpumponp3 pumpon reflost pumpstack2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xpumpoffn pumpoff pumpon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumpoffp pumpoff pumpon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sink mirror, wide-swing cascodes, biased whenever icp flows
* icp enters at the cascode gates and drops across a resistor to the mirror gates, so the cascode bias
* needs no branch of its own and comes up with icp
XRcas icp sinkgate vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ about 10 kohm, 0.1 to 0.35 V over the window
Xsinkdiode sinkin sinkgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the nmos mirrors, short so the gates settle within the bias start-up
Xsinkdiodecas sinkgate icp sinkin vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink1 sinkmid sinkgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsinkcas1 sinknode icp sinkmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink2 sinkmid sinkgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsinkcas2 sinknode icp sinkmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink3 sinkmid sinkgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsinkcas3 sinknode icp sinkmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror mirrormid sinkgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirrorcas srcgate icp mirrormid vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source mirror
Xsrcdiode srcin srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for headroom at vctrl 1.2 V and vdd 1.71 V
Xsrcdiodecas srcgate vcp srcin vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource1 sourcemid srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsourcecas1 sourcenode vcp sourcemid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource2 sourcemid srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsourcecas2 sourcenode vcp sourcemid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsource3 sourcemid srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsourcecas3 sourcenode vcp sourcemid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* source cascode gate, half of icp into a diode of a sixteenth of the unit's W/L
Xvcpfeed vcp sinkgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcpdiode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers, a gate and an inverter on every control line so all four see the same delay
* pumpoff forces every line to its dump side while the mirrors keep running
Xup1n1 upi up upstack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup1n2 upstack pumpon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup1p1 upi up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup1p2 upi pumpon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup2n upd upi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup2p upd upi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupb1n1 upbi upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xupb1n2 upbi pumpoff vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xupb1p1 upbi upb upbstack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xupb1p2 upbstack pumpoff vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xupb2n upbd upbi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupb2p upbd upbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdn1n1 dni dn dnstack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn1n2 dnstack pumpon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn1p1 dni dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn1p2 dni pumpon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn2n dnd dni vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn2p dnd dni vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdnb1n1 dnbi dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnb1n2 dnbi pumpoff vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnb1p1 dnbi dnb dnbstack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdnb1p2 dnbstack pumpoff vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdnb2n dnbd dnbi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnb2p dnbd dnbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering gates, transmission gates so the switch nodes stay near vctrl across the window
Xuponp vctrl upbd sourcenode vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuponn vctrl upd sourcenode vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupdumpp dump upd sourcenode vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xupdumpn dump upbd sourcenode vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdnonn vctrl dnd sinknode vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdnonp vctrl dnbd sinknode vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdndumpn dump dnbd sinknode vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdndumpp dump dnd sinknode vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies on vctrl, gated in antiphase to cancel the on gates' channel charge and feedthrough
Xupdummyn vctrl upbd vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupdummyp vctrl upd vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdndummyn vctrl dnbd vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdndummyp vctrl dnd vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier bias, one iamp in each tail
Xampdiode iamp iamp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.13 V saturation, so the tails hold at the window ends
Xtailn tailn iamp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpbiasmirror pbias iamp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpbiasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtailp tailp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complementary input pairs, the nmos pair for the top of the window and the pmos pair for the bottom
Xpairn1 na inp tailn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpairn2 nb dump tailn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloadn1 na na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadn2 nb nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpairp1 pa inp tailp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for a 0.7 V threshold, so the two pairs overlap mid window
Xpairp2 pb dump tailp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloadp1 pa pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadp2 pb pb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirrors, 2 load units each
Xoutsource1 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource2 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink1 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink2 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrossp nx nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirrors, since unequal widths fall in different model bins
Xcrossnd nx nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink1 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink2 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrossn px pb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosspd px px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource1 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource2 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input select and preset drive
Xselvctrln vctrl presetb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xselvctrlp vctrl preset inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xselvcaln vcal preset inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xselvcalp vcal presetb inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpresetn dump preset vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpresetp dump presetb vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ holds the output through switch edges and sets the dominant pole
.ends cp

.subckt cp up upb dn dnb en reflost preset vcal icp iamp vctrl vdd vss

* control logic, minimum size
Xenbn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpresetbn presetb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpresetbp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamponn1 ampon enb ampstack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamponn2 ampstack presetb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamponp1 ampon enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xamponp2 ampon presetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xampoffn ampoff ampon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xampoffp ampoff ampon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpumponn1 pumpon enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumponn2 pumpon preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumponn3 pumpon reflost vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumponp1 pumpstack1 enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xpumponp2 pumpstack2 preset pumpstack1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xpumponp3 pumpon reflost pumpstack2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xpumpoffn pumpoff pumpon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpumpoffp pumpoff pumpon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pump current mirrors, five times icp
Xdiode icp icp vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long, so down holds within 1.5 % from 0.5 to 1.2 V
Xgaten icp pumpon sinkgate vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switches carry no dc, minimum length
Xgatep icp pumpoff sinkgate vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsinkoff sinkgate pumpoff vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmirror srcgate sinkgate vss vss sky130_fd_pr__nfet_01v8 L=4 W=32.4 ad=9.396 as=9.396 pd=65.38 ps=65.38 $ 1.25 % wide to centre up on down
Xsrcdiode srcgate srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for 0.2 V saturation at vctrl 1.2 V
Xsrcoff srcgate pumpon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink1 sinknode sinkgate vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ five diode units, about 100 uA
Xsink2 sinknode sinkgate vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsink3 sinknode sinkgate vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsink4 sinknode sinkgate vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsink5 sinknode sinkgate vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsource1 sourcenode srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ five diode units
Xsource2 sourcenode srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsource3 sourcenode srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsource4 sourcenode srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsource5 sourcenode srcgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch drivers, two inverters on every control line so all four see the same delay
* they square the pfd's 150 ps edges, which left both gates of a pair half on for long enough to pull the switch nodes 0.1 V
Xup1n upi up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup1p upi up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xup2n upd upi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xup2p upd upi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xupb1n upbi upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xupb1p upbi upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xupb2n upbd upbi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xupb2p upbd upbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdn1n dni dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn1p dni dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn2n dnd dni vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn2p dnd dni vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdnb1n dnbi dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnb1p dnbi dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdnb2n dnbd dnbi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdnb2p dnbd dnbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering gates, transmission gates so the switch nodes stay near vctrl across the window
* single nmos or pmos switches left the sink node 0.26 V below vctrl near 1.06 V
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
Xampgaten iamp ampon nbias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xampgatep iamp ampoff nbias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xampnoff nbias ampoff vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtailn tailn nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpbiasmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpbiasdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, so the bias comes up within a few ns of preset
Xpbiasoff pbias ampon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtailp tailp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complementary input pairs, the nmos pair for the top of the window and the pmos pair for the bottom
Xpairn1 na inp tailn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gates keep the kick on vcal short at preset
Xpairn2 nb dump tailn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloadn1 na na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um for output resistance, which sets the follower's offset, and the pair still keeps 0.3 V
Xloadn2 nb nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpairp1 pa inp tailp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for a 0.7 V threshold, so the two pairs overlap mid window
Xpairp2 pb dump tailp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloadp1 pa pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for matching and output resistance
Xloadp2 pb pb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirrors, eight load units each, for 160 uA of drive with both pairs on
Xoutsource1 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource2 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource3 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource4 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource5 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource6 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource7 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsource8 dump na vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink1 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink2 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink3 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink4 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink5 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink6 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink7 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoutsink8 dump pa vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrossp nx nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirrors, since unequal widths fall in different model bins
Xcrossnd nx nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink1 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink2 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink3 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink4 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink5 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink6 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink7 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssink8 dump nx vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrossn px pb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosspd px px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource1 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource2 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource3 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource4 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource5 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource6 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource7 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrosssource8 dump px vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror gates parked while the amplifier is off, since they would otherwise float partly on
Xnaoff na ampon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnboff nb ampon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpxoff px ampon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpaoff pa ampoff vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpboff pb ampoff vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnxoff nx ampoff vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input select and preset drive
Xselvctrln vctrl presetb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xselvctrlp vctrl preset inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xselvcaln vcal preset inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xselvcalp vcal presetb inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpresetn dump preset vctrl vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 500 ohm, against 1.5 pF
Xpresetp dump presetb vctrl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 0.5 pF holds the output through switch edges and sets the dominant pole
.ends cp

.subckt counter clk en rst q0 q1 q2 q3 q4 q5 q6 q7 q8 ovf vdd vss

* reset and clock complements
Xirstn rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fans out to ten stages, static
Xirstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate flop clock only
Xiclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock gate
* en is taken on the falling clk edge and opens the and gate while clk is low, so a change of en mid-cycle
* never gives a partial pulse
Xgate en clkb rst rstb open openb vdd vss counter_dff
Xgp1 gclkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the tspc clock inverter
Xgp2 gclkb open vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xgn1 gclkb clk gmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xgn2 gmid open vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xigclkn gclk gclkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four tspc clock gates, sharp edges at 1.6 GHz
Xigclkp gclk gclkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18

* tspc first stage, divides gclk by two
* with the gate open and clk resting high, tx and ty float and leak to mid-rail, so rst must be held high
* outside count windows
Xt1 tn1 x0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tspc devices sized for 1.6 GHz at ss
Xt2 tx gclk tn1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt3 tx x0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt4 ty gclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt5 ty tx tn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt6 tn2 gclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt7 x0b ty vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xt8 x0b gclk tn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt9 tn3 ty vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtr x0b rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset to a count of zero, beats the keeper
* the state node floats while gclk is low, so a long weak keeper holds the count after en falls
Xtkn x0b q0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtkp x0b q0 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiq0n q0 x0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, next stage and logic input
Xiq0p q0 x0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xiq0bn q0b q0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiq0bp q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ripple stages, each toggles when the one before falls
Xs1 q1b q0b rst rstb q1 q1b vdd vss counter_dff
Xs2 q2b q1b rst rstb q2 q2b vdd vss counter_dff
Xs3 q3b q2b rst rstb q3 q3b vdd vss counter_dff
Xs4 q4b q3b rst rstb q4 q4b vdd vss counter_dff
Xs5 q5b q4b rst rstb q5 q5b vdd vss counter_dff
Xs6 q6b q5b rst rstb q6 q6b vdd vss counter_dff
Xs7 q7b q6b rst rstb q7 q7b vdd vss counter_dff
Xs8 q8b q7b rst rstb q8 q8b vdd vss counter_dff

* overflow, set when q8 falls past 511
Xovf vdd q8b rst rstb ovf ovfb vdd vss counter_dff
.ends counter

.subckt counter_dff d ck rst rstb q qb vdd vss

* local clocks
Xickbn ckb ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, short wires inside the stage
Xickbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xickin cki ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xickip cki ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master, open while ck is low
Xmin d ckb m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmip d cki m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp1 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, reset drives mb high
Xmp2 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn1 mb m mx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn2 mx rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Ximfn mf mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, weaker than the input gate
Ximfp mf mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmfn mf cki m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmfp mf ckb m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while ck is high
Xsin mb cki s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsip mb ckb s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn1 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, reset drives q low
Xsn2 q rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp1 sx s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsp2 q rst sx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xiqbn qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback and the next stage clock
Xiqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsfn qb ckb s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsfp qb cki s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends counter_dff

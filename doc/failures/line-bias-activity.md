# Ring and line disagree through the bias nodes

The spacing bench at tt, 500 MHz and mismatch sample 1 found each section's ring half period 4.3 to 7.0 % shorter than the same section's delay in the running line at the same vctrl. The ring period also drifted by 3.4 % over the first 25 ns after the rings started (1002 ps to 1036 ps), while vbp stepped by 7 mV and recovered over about 10 ns.

Cause: vbn and vbp are high-impedance nodes (about 1.5 pF of starving gates on a 30 to 60 µA replica), and the cells' switching couples charge into them. Their average level then depends on the activity, which differs between four rings at about 1 GHz and the line at the reference rate. The calibration assumes that a section's delay is the same in both modes.

Fix, not yet made: decouple vbn to vss and vbp to vdd inside linebias with capacitance well above the gate load, and check the ring against the line again. Until then the spacing bench lets the rings settle for 10 ns before each count, and ring_match_pct reports the disagreement.

The spacing bench first checked that its runs drew one mismatch sample by comparing the mid-code ring periods of two runs, and the bias history alone moved them by up to 3 %. It now compares vbn and vbp at the operating point of each run, which depend on the sample and not on the activity, and it logs the ring drift.

At 400 MHz the disagreement stops the calibration: with band 0 at vctrl 0.5 V the rings predict a line delay of 2.18 ns, while the bands bench measures 2.57 ns in the running line, so the spacing bench finds no vctrl for lock from the rings (tt, sample 1).

# Ring and line disagree through the bias nodes

The spacing bench at tt, 500 MHz and mismatch sample 1 found each section's ring half period 4.3 to 7.0 % shorter than the same section's delay in the running line at the same vctrl. The ring period also drifted by 3.4 % over the first 25 ns after the rings started (1002 ps to 1036 ps), while vbp stepped by 7 mV and recovered over about 10 ns.

Cause: vbn and vbp are high-impedance nodes (about 1.5 pF of starving gates on a 30 to 60 µA replica), and the cells' switching couples charge into them. Their average level then depends on the activity, which differs between four rings at about 1 GHz and the line at the reference rate. The calibration assumes that a section's delay is the same in both modes.

Fix, not yet made: decouple vbn to vss and vbp to vdd inside linebias with capacitance well above the gate load, and check the ring against the line again. Until then the spacing bench lets the rings settle for 10 ns before each count, and ring_match_pct reports the disagreement.

# Bias loop stuck against the supply

The first threshold-referenced loop used L=1 pmos mirrors. It settled with the loop node at 1.79 V, iamp at 6.7 uA and vcal at 0.70 V, and the sense device did not regulate.

pfet_01v8 has a threshold near 1 V for lengths of 0.25 um and more, so the diode took about 1.15 V. With the sense device's 0.62 V on top of the resistor, the follower between them was left with a few tens of mV and ran in triode. The loop then found a second operating point where the feeding pmos is in triode.

The mirror pmos are now W=20 L=0.25, with about 0.9 V across the diode, and the sense device was widened to W=8 so its gate voltage stays near 0.64 V. The loop now gives iamp 10.1 uA and vcal 0.855 V at tt.

# Band units on the pump's shared switch nodes

The first cut of the band-switched pump added the band units as parallel sinks and sources on the existing switch nodes, with their mirror gates switched to the base units' gates or held at the rail. The pump carried 3, 7, 15 and 24 times icp in bands 0 to 3, but the band-0 steering gates (4 µm pmos, 2 µm nmos) then carried up to 580 µA at vctrl 1.2 V. At tt the cp bench gave a mismatch of 4.1 % in band 1, 34 % in band 2 and 58 % in band 3 at 1.2 V, where the source cascode left saturation behind the switch drop, and the amplifier could no longer hold the idle switch nodes (offset down to -464 mV in band 3).

Band 0 suffered as well. The idle units' cascode drains loaded the switch nodes, so the charge a cycle with equal pulses moved from -0.50 to -2.02 fC and the start step from 7.1 to 42.3 mV.

Cause: steering gates sized for band 0's current, and switch nodes shared by units that are idle in band 0.

Fix: each band group is a slice with its own switch nodes, steering gates and dummies, sized in proportion to its units: the band0 slice (4 units, on in bands 1 and 3), the band1 slice (12 units, bands 2 and 3) and the band3 slice (5 units, band 3 alone). The mismatch is then 0.62 to 0.71 % in every band at tt, and band 0 keeps its own nodes.

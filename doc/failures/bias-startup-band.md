# Bias start-up timed in band 0 alone

The bias bench held the line's band pins at band 0, while the start-up row is set by relock at 600 MHz, where ss keeps band 3. In band 3 every cell's band legs hang on vbn and vbp, so vbn settles later. On the product before any pump band change the bench gave, schematic:

| Corner | Band 0 | Band 3 | Slowest trace in band 3 |
|---|---|---|---|
| tt | 35.0 ns | 46.8 ns | vbn |
| ss | 19.9 ns | 40.5 ns | vbn |
| ff | 15.4 ns | 22.4 ns | vbn |

Cause: the bench ran one band, and the band with the least load on the rails.

Fix: the bench runs band 0 and band 3, each in its own folder, and startup_ns is the slower of the two. vcal_v, iamp_ua and icp_ua stay band 0's, and cpu_s adds both runs (47.8, 40.9 and 60.2 CPU-s at tt, ss and ff). Every figure is within the 66.7 ns row.

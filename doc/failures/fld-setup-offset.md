# FLD early edge missed by the setup time

The first FLD bench point at 600 MHz with D = 0.911T (below the early edge at 12T/13) left `early` low, at tt and schematic level.

The sampling flops capture a rising input only when it leads the clock by their setup time, about 25 ps for 40 ps edges and close to 40 ps for the edges of a buffered phase. With the replica loaded by its clock pins and 28 fF, sclk also ran 11 ps ahead of the phases. The decision point therefore sat some 35 ps before the lin edge, which moves every window edge to a lower D (about 0.02T at 600 MHz).

The replica load was raised to 70 fF of MIM, so sclk lags the phases by the setup time. The points 0.915T and 0.931T then gave early high and low, and 1.083T and 1.099T gave late low and high. The trim was made against the bench's stand-in buffers and must be checked again once spice/obuf.sp exists.

# FLD early edge missed by the setup time

The first FLD bench point at 600 MHz with D = 0.911T, below the early edge at 12T/13, left `early` low (tt, schematic).

The sampling flops take a rising input only when it leads the clock by their setup time, about 25 ps for 40 ps edges and nearer 40 ps for the slower edges of a buffered phase. With the replica buffer loaded only by its clock pins and 28 fF, sclk also ran ahead of the phases. The decision point therefore sat before the lin edge, which moves every window edge to a lower D (about 0.02T at 600 MHz).

The replica output now carries more load than a phase, so sclk lags the phases by the setup time. It was first trimmed to 70 fF against stand-in buffers. With the project's obuf and obufi that lag was 57 ps and `fl_slow` stayed low at D = 1.345T, so the MIM was cut to 59 fF (W = L = 5.3 µm). At 600 MHz the early and late flags then changed between sweep points 0.005T either side of 12T/13 and 12T/11. The trim depends on the obuf drive and must be checked again whenever obuf changes.

# Cell bench stops on the coupled rows at ss

With a complementary row and starved cross-coupled inverters added to every line cell (Rise and fall of a line cell, attempt 6), the cell bench at ss stopped with `t12: only 1 rise edges after t11`. The run itself ended normally.

Cause: the couplers' gates and their fight with the starved drive lengthened the line. At ss, band 1 and vctrl = 0.5 V, D rose from 2686 ps to 2957 ps, about 1.48 T at 500 MHz. The bench reads the running line over 2.25 reference periods after the first skipped period, and at that delay t12 rises only once in the window, so the rising delay of the last cell has a single edge and the bench refuses it.

Fix: none in the product, because the candidate was not kept. The figures of that run were read again from its own output files with the bench's code, with the last cell's rising delay allowed to rest on its one edge, and they are marked as such in the record. A candidate that slows the line this much needs the bench's line window to grow with D before its figures at ss can be taken as a bench result.

# Ripple search runs started from the wrong bias point

The ripple bench finds the vctrl of D = T by short runs with vctrl forced, and at first each run started vbn and vbp (by .ic) where the run before had left them, to save their slow settling. When a secant step moved vctrl by 0.1 V, vbp had to travel about 0.17 V from that start, and t12 lost edges in the first cycles (tt, band 1, 550 MHz: eight lin edges, five on t12), so the run could not be measured.

A run from the operating point is not settled either. In the same case D still rose by about 3.5 ps a cycle after eight cycles and ended about 1 % short of its settled value, because the line's switching shifts vbn and vbp over tens of nanoseconds.

The search now fits that relaxation instead of waiting for it. Each run that starts from .ic places vbn and vbp at the quiet value for its own vctrl (from a DC sweep of linebias), plus the settled shift and less the kick of the first edges, both learnt from the run before. The bench logs the mean D - T over the ripple window and fails when it is more than 2 % of T.

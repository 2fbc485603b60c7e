# Loop at ff started from a false operating point

The run started in lock at ff and 500 MHz stopped with eight `lin` edges and one t12 edge: t12 toggled once, `lin` swung only between 0.8 and 1.6 V, and t1 never switched.

Cause: the operating point of the whole deck at ff (-40 C, 1.89 V) failed dynamic gmin stepping, and true gmin stepping ended on a point with every line node and `lout` near 0.9 V and the enable inverter of linebias at 0.79 V with its input high. vbp started at 1.19 V against 0.64 V in a correct solution, so the cells were nearly without current, and the transient began from that state. The line, its band and trims, the guard's .ic and refbuf were not at fault. The ring deck of the model fit, which holds the same cells and linebias, solves its operating point at ff correctly.

Fix: the loop deck gives a .nodeset for the quiet line (refbuf's line flop cleared, `lout` low, `lin` and the taps at alternating rails), which lets dynamic gmin stepping converge in about half the time. The bench also refuses a run whose `lin` starts near mid-supply.

# Line too slow for the fast band

## Seen

The first cell (core nfet 1 um and pfet 2 um, input switch 0.42 um each side, starving legs 8 um at L = 1 um) reached only 182 ps a cell with the starving legs fully on, about 460 MHz for the line at tt, where at least 600 MHz at ss is needed.

## Cause

The input transmission gate drives the core gates through roughly 3 kohm near mid-rail, which added about 40 ps a cell (a chain without the gate ran at 96 ps). The long starving legs then added their triode resistance in series with the core at the fast end.

## Fix

The switches were widened to 1.26 um, the core to 2 and 4 um, and the starving legs shortened to L = 0.5 um. The cell reaches about 107 ps fully on at tt and 141 ps at ss with 10 fF of tap load, which still leaves the ss corner short of 600 MHz (see the bands runs).

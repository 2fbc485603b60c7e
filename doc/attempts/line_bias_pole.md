# Pole of vctrl to the starving gates

The pole is read from an AC run of the line at tt, band 1, trims at mid code, `lin` held, with the AC source on vctrl, as the -3 dB point of vbn and of vbp. It must reach 160 MHz at every corner.

| Attempt | Change | vbn | vbp | Line and linebias power |
|---|---|---|---|---|
| 1 | First loop: PMOS replica diode 8/0.5 µm at about 40 µA, cell legs at L = 0.5 µm | 13.8 MHz | 15.0 MHz | 0.82 mW |
| 2 | Replica diodes 20/0.3 µm fed by a linear vctrl-to-current stage with a floor current, driven legs 16/0.3 and 32/0.3 µm | 12.7 MHz | 14.5 MHz | not measured |
| 3 | Driven legs 8/0.3 and 16/0.3 µm, floor mirror repaired | 22.8 MHz | 26.1 MHz | not measured |
| 4 | Driven legs 12/0.3 and 24/0.3 µm, nmos replica narrowed for rise and fall, wire estimates added | 19.7 MHz | 23.2 MHz | 0.83 mW |

## Analysis

At the static point of the AC run every starving leg has zero drain-source voltage, so each rail carries the full gate capacitance of its legs in all 14 cells, about 1.5 to 2 pF with the band and trim legs. A diode replica gives the rail a conductance of its own gm, so the pole is gm over that capacitance. It reaches 160 MHz only with about 2 mS on each rail, which is 100 to 150 µA in a diode at the legs' current density, or 0.4 to 0.5 mW for the two rails against the 0.6 mW share of the whole line. Narrower legs lower the capacitance but move the delay towards the fixed part of the cell (attempt 2 against 3).

Putting vctrl on the NMOS gates directly removes the vbn pole, but the cell current then follows the square law of vctrl. At tt the gain at 1.2 V falls to about a quarter of the gain at vcal and the line loses its pulses near 0.5 V, so that form fails the gain and band rows.

## Next step

A capacitor from vctrl to vbn of about the gain dvbn/dvctrl times the vbn rail capacitance cancels the vbn pole with its zero, because vbn moves with vctrl. The current budget can then go to vbp alone, with a replica of about 100 µA. The starving area per cell and the share of trim legs on the rails must be reviewed together with the matching budget.

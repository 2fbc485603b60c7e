# Pole of vctrl to the bias rails

The pole of vctrl to vbn and to vbp must reach 72 MHz at tt, ss and ff. It is read by benches/cell.py from an AC run of the line at its operating point in band 1, trims at code 8, `lin` held, as the −3 dB point of each rail. The first loop's line gave 13.8 MHz (vbn) and 15.0 MHz (vbp) at tt, and the first redesign of the bias (recorded in line_bias_pole) reached 19.7 and 23.2 MHz at 0.83 mW.

## Attempts

Each row is a schematic run of benches/cell.py at tt, rows 1 to 3 on private copies of the line and row 4 on the line as kept.

| Attempt | Change | vbn | vbp | Line and linebias power at 500 MHz |
|---|---|---|---|---|
| 1 | Starving legs at 0.3 µm (from 0.5 µm), replicas at 0.3 µm, band legs resized for the wider bands, trim legs as binary counts of one 0.42/1.3 µm unit | 12.2 MHz | 15.1 MHz | 0.80 mW |
| 2 | Band legs with their gates switched off the rails when the band does not use them (one pass device and one pull-off per band and rail in each section) | 18.2 MHz | 22.6 MHz | 0.80 mW |
| 3 | 8 × 8 µm MIM capacitor from vctrl to vbn, PMOS trim unit 0.84/1.3 µm instead of 1.26/1.3 µm | 16.8 MHz | 26.9 MHz | 0.82 mW |
| 4 | Capacitor 11 × 11 µm (about 0.25 pF), kept | 16.0 MHz | 28.5 MHz | 0.81 mW |

## Analysis

The rails carry the gates of every leg in use, and the trim legs are the largest share. A trim unit must be 0.42 µm wide and about 1.3 µm long to give a 0.8 % step, so at code 8 the trim legs hold about two thirds of the gate area on each rail in band 1. Switching the unused band legs off the rails (attempt 2) gave the largest gain.

The capacitor from vctrl to vbn lowered the vbn pole instead of raising it. vbn is driven from vbp through the PMOS copy, so its response already carries the vbp pole, and the capacitor only adds a path that settles to a different gain. A zero in vbn can cancel the vbn rail's own pole only where vbn is driven by a stage without the vbp pole in front of it.

## Next step

vbn needs its own vctrl-to-current stage into the NMOS replica, so that each rail has one pole, and then either the capacitor or a larger replica. vbp at 28.5 MHz needs about 2.5 times the replica transconductance, which is about 80 µA more in its replica and 0.15 mW more power, or trim legs on a separate low-current rail, which needs a new linebias port.

# Blind error of the window monitor

The row takes the largest phase error at which a railed loop rests short of vwin's thresholds, at most 40 ps. The vwin bench drives the pump from the PFD with vctrl held at points around each threshold, with ref and fb in phase and then 40 ps apart, and reads the net charge a cycle. Together with window_inside (at least 50 mV outside the control window) the row bounds the high threshold from both sides: it must lie at or above 1.25 V and no higher than where the pump rests a loop 40 ps off T.

## Starting point

The ladder set the high threshold at 30/41 of vdd. The last sign-off run (schematic) gave these figures.

| Corner | High threshold | Rest point, 40 ps off T | blind_error_ps |
|---|---|---|---|
| tt | 1.325 V | 1.372 V | 30.3 |
| ss | 1.260 V | 1.254 V | 41.4 |
| ff | 1.391 V | 1.495 V | 19.0 |

At ss (1.71 V, 105 °C) the pump already draws vctrl inwards with ref and fb in phase above the window (2.9 fC a cycle at 1.21 V, 4.4 fC at 1.26 V), and 40 ps of error adds about 4.2 fC a cycle, so a loop 40 ps off T rests 6 mV below the threshold.

## Attempt 1: high threshold at 8/11 of vdd

The ladder now has 44 equal units, with the high reference at 32/44 (8/11) of vdd and, as first drawn, the low one at 9/44. The comparator adds about 9 mV to its reference at every corner, so 8/11 puts the threshold near 1.252 V at 1.71 V, in the middle of the band that both rows allow at ss. The runs are the vwin bench on the schematic outside signoff, with the 20 ps time step.

| Corner | High threshold | Low threshold | margin_window_mv | Rest point, 40 ps off T | blind_error_ps | supply_ua | CPU |
|---|---|---|---|---|---|---|---|
| ss | 1.2527 V | 0.3457 V | 52.7 | 1.2549 V | 39.2 | 2.79 | 86.6 s |
| tt | 1.3170 V | 0.3636 V | 117.0 | 1.3711 V | 28.8 | 3.20 | 93.6 s |
| ff | 1.3823 V | 0.3831 V | 116.9 | 1.4941 V | 18.0 | 4.02 | 172.0 s |

The ff run needed a wider search for the low side's rest point (0.180 V), which is described in the note on the rest point search. A second ss run with a 10 ps step gave 39.5 ps and a rest point of 1.2541 V (128 s CPU), so at ss the 20 ps step is within 0.3 ps.

The low threshold at 9/44 rose by about 16 mV, and in the sign-off run that followed the model's false-lock sweep at ss ended one start code unlocked (see the note on the low threshold and a start from the rail), so the low reference was moved to 8/44. The same bench then gave:

| Corner | High threshold | Low threshold | margin_window_mv | blind_error_ps | supply_ua | CPU |
|---|---|---|---|---|---|---|
| ss | 1.2527 V | 0.3075 V | 52.7 | 39.2 | 2.79 | 60.2 s |
| tt | 1.3170 V | 0.3234 V | 117.0 | 28.8 | 3.20 | 104.7 s |
| ff | 1.3821 V | 0.3404 V | 159.6 | 18.0 | 4.02 | 117.5 s |

The pump rests a loop 40 ps off T at 0.258, 0.208 and 0.182 V on the low side at ss, tt and ff, below each low threshold, so the low side stays seen at every corner.

## Analysis

The row is met at tt, ss and ff with nominal devices, but ss leaves 2.7 mV to the 50 mV margin and 1 to 2 mV to the pump's rest point. Ten mismatch samples of the threshold ramp alone at ss (seeds 1 to 10, 28.7 s CPU) put the high threshold between 1.2456 and 1.2589 V, mean 1.2524 V and sigma 4.2 mV, and only 4 of the 10 fall inside the 1.250 to 1.254 V band. The band is narrower than the monitor's own offset, so no placement of the threshold holds both rows on a die with mismatch. Four times the input pair area would halve the offset and still leave the band under one sigma either side, at the cost of about four times the 8 fF that vwin adds to vctrl.

The lever is the pump's headroom at ss. For the threshold to keep three sigma (13 mV) of margin to both limits, the pump at ss must rest a loop 40 ps off T at 1.275 V or higher, 21 mV above its present 1.254 V. With 40 ps of error worth about 4.2 fC a cycle, the pump's inward charge with ref and fb in phase at 1.275 V must fall from about 5.1 fC a cycle (interpolated between the points at 1.253 and 1.303 V) to 4.2 fC or less.

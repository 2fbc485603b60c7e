# Agreement of the edge model with the transistors

The model_agreement row asks that the largest difference between the edge model's and the transistors' response to the same phase step stays within 20 % of the step, at tt, ss and ff and at 400, 500 and 600 MHz. The loop bench runs the model, with its line refitted from the running line, from the transistor run's start with the bench's 175 ps step and without it, and takes the model's response as the difference. The transistors' response is D - T less the loop's own course from the DLL fit, so a point without a passing fit gets no figure. Attempts 1 to 5 used steps of 20 and 40 ps and the model's line from block runs of separate cells.

## Attempts

Every run is a schematic run of benches/loop.py, against the edge model fitted in the same run. Attempt 1 comes from the last sign-off run, the others from runs outside signoff with the model header that the project's kit writes for the corner.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | Steps of ±20 ps in the whole run and ±40 ps in the short runs (the bench before this work) | last sign-off run, all nine points | 12.8 % at tt 500, 20.7 % at tt 400, 11.0 % at ss 400, 25.4 % at ff 400, 17.0 % at ff 600; no figure at ff 500, ss 500, ss 600 and tt 600 |
| 2 | Static error window moved, the loop's own fit once with device bypass and once without | tt, 500 MHz, whole run | 12.83 % (2.57 ps on 20 ps) in both runs, met |
| 3 | Short run of 25 cycles, steps at 12 and 18, loop's own fit with klu and device bypass | ff, 400 MHz | no figure, the steps' response not fitted (2.52 ps rms against 2 ps) |
| 4 | 28 cycles as in attempt 1, fit with klu and device bypass | ff, 400 MHz | no figure, the steps' response not fitted (2.32 ps rms against 2 ps) |
| 5 | The bench as kept (28 cycles, the fit without bypass) | ff, 400 MHz | 25.4 %, as in attempt 1 |
| 6 | One 175 ps step in the run released off lock, the model's line refitted from pump-off runs of the loop deck | tt, 500 MHz | 8.74 % (15.3 ps on 175 ps), met |
| 7 | As 6, the FLD's flags cleared four cycles after cp_en | tt, 500 MHz | 8.23 % (14.4 ps), met |
| 8 | As 7 | ss, 500 MHz | no figure, the step's response not fitted (the fits with the pole fitted and held disagree) |
| 9 | As 7 | tt, 600 MHz and ff, 500 MHz | no figure, the step's response not fitted (the fits with the pole fitted and held disagree) |
| 10 | The step's own cycle and the one before left out, pump on after 12 cycles | tt, 500 MHz | 6.59 % (11.5 ps; 14.0 ps in the step's own cycle not counted), met |
| 11 | As 10 | ff, 500 MHz | 7.42 % (13.0 ps; 18.6 ps in the step's own cycle not counted), met |
| 12 | Run of 100 cycles | tt, 500 MHz | 8.17 % (14.3 ps; 12.7 ps in the step's own cycle not counted), met |
| 13 | As 12 | ss, 500 MHz | no figure, the step's response not fitted (the fits with the pole fitted and held disagree) |

## Analysis

Where the row is missed (tt and ff at 400 MHz), the transistors' gain is higher than the model's: at tt 400 the fit gives 0.36 a cycle against the model's 0.24, and at ff 400 0.43 against 0.34. The model takes its line law from cells timed in a section bench at the reference period, whose bias rails carry five switching cells against the twelve of the running line, which is the likely reason that the model's delay falls less for a given rise of vctrl. The difference also holds the transistors' cycle-to-cycle scatter of 1 to 2 ps, which is 3 to 5 % of a 40 ps step.

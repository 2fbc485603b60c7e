# PFD pulses resolved to one time step in the closed loop

With ngspice's default truncation tolerance (trtol=7) the step never shrank below the largest step, so in the closed run every edge inside the loop, including the sharpened lin and t12 at the PFD's inputs, fell within one step of 40 ps (T/50) or 26.7 ps (T/75). The up and down widths that the loop bench printed moved in whole steps (282 against 242 ps at tt and 500 MHz, 232 against 200 ps at ff and 400 MHz), and the pump's charge a cycle came in the same quanta. The loop then had a dead band of about one step around lock and answered the 175 ps step like a bang-bang loop.

At T/50 the answer at tt and 500 MHz fell by about 4 ps a cycle, in a straight line, where the model decays exponentially, and the fit with the answer's size free read a gain of 0.456 a cycle and 55.1 MHz against the model's 0.141. At T/75 tt and 500 MHz fitted with the size tied (0.126 a cycle, 10.99 MHz), but ff 400, ff 500 and ff 600 still needed the size free and read 44 to 52 MHz, and tt 400 and ss 400 gave fits that disagreed by more than 20 %, so those points counted as not locked (sign-off run of commit eb0cec5).

Runs of the closed deck of that sign-off run at ff and 400 MHz with trtol=1 and a largest step of T/25, T/50 and T/75 gave the same answer within about 1.5 ps in every cycle, with a peak of +38 ps over the baseline one cycle after the step and a decay of about 0.6 a cycle, close to the model. The same change at tt and 400 MHz lowered the settled D - T from +19.4 to about +12.8 ps.

Cause: the default trtol lets the trapezoidal rule step across a switching edge, so a timing error of up to one step enters the PFD every cycle.

Fix: the loop bench's decks run with trtol=1 and the largest step at T/50. Schematic, loop bench, commit after eb0cec5:

| Point | Gain a cycle (fit, model) | Bandwidth | Static error | Model error | CPU |
|---|---|---|---|---|---|
| tt, 500 MHz | 0.140 tied, 0.143 | 12.74 MHz | +7.14 ps | 3.3 % | 480 s |
| ff, 400 MHz | 0.316 tied, 0.307 | 29.37 MHz | +6.11 ps | 4.7 % | 559 s |

Against T/75 with the default trtol the pump-off runs cost about 2.5 times as much (69 against 28 CPU-s at tt and 500 MHz) and the closed run about 1.8 times. Both points were run while other simulations shared the machine.

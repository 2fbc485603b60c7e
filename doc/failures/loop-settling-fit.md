# Loop bandwidth and static error taken from an unsettled start

The first loop bench fitted one exponential to the whole lock transient from a preset vctrl and took the static error as the mean of the last 20 cycles. The transient first moved the wrong way and then overshot, so the fit left a 69 ps residual and was still accepted, and the hold window began while D was still moving, which gave the static error the wrong sign. The same bench held cp_en high from the operating point, so it never showed the pump's cold start, and at ff and 500 MHz it ended after its band choice with no figure and no message.

The bench now starts the transistor deck with the logic's own sequence (bias_en, settling, preset, then line_en, pfd_en and fld_en, then cp_en) and takes its codes from the model's ring counts. The static error is taken only from a window that passes the settling test, and the bandwidth comes from a first-order fit to the response to reference phase steps of +20 ps and -20 ps, which refuses a poor fit and an overshooting response. Every stop is written to bench.log and stderr with its reason, and the figures measured before it are still printed.

Note that a reference phase step enters the line and the PFD's reference input together, so D - T moves by only g times the step (about 3.4 ps for a 20 ps step at a gain of 0.17 a cycle) and then decays as (1 - g)^n.

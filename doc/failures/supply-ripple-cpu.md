# Ripple bench over its CPU budget

The first ripple bench took 275 s at tt and 500 MHz, 444 s at ss and 400 MHz and 667 s at ff and 600 MHz, against 150 s a run. A model fit took 75 to 100 s, a search of 8-cycle runs from the operating point 39 to 185 s, and the ripple run itself (20 ns of settling and two ripple periods on the whole deck but the FLD, counter and lane) 230 to 380 s.

Most of that time waited for the bias rails. vbn and vbp relax with a time constant of 9 to 11 ns (D after a 50 mV step on vctrl, tt, 500 MHz), and the line's first edges kick them by about +6 to +7 mV (vbn) and -4.5 to -5.5 mV (vbp) from their quiet values, so D rose by 31 ps (1.6 % of T) over 45 ns after the operating point. A band change settles within one cycle. The ripple itself starts a transient of its own, because the rails lag the supply: started flat at the supply's zero crossing, the last tap's offset began 12.5 ps away from its steady state and was still 5 ps away 10 ns later.

The bench now learns the rails instead of waiting for them:

- The model fit is gone. A DC sweep of linebias gives the quiet rails against vctrl, and the bias block gives vcal.
- One short run at 50 steps a cycle walks the bands at vcal with vctrl forced and measures the kick of the first cycle. Each band starts from its own operating point, because on the line with wider bands a band switch under a running edge swallowed edges on t12.
- Each search run (50 steps a cycle, three cycles) holds vctrl on the MIM from its operating point, as the ripple run does, and starts the rails at quiet value plus settled shift less kick, all from the run before. On the line with wider bands a capacitor from vctrl to vbn carries the kick into the floating vctrl, so a search run with vctrl forced learns a kick that the ripple run does not see. D then moves by 0.1 to 4 ps over the run, most where the kick was learnt at another vctrl, so the ripple run takes its kick from the last search run. Its AC response of the rails to the supply at 25 MHz, with vctrl tied to its value through 1 MΩ so that the pump's leakage cannot move it at 105 °C, gives where the steady ripple has the rails at its zero crossing. That quadrature part is scaled by 1.6, because the switching line lags more than the quiet operating point: at tt the ripple's steady state had vbn 2.5 mV low and vbp 2.6 mV high at its zero crossing, where the AC response with vctrl forced gave 1.5 and 1.8 mV. With vctrl on the MIM the AC response is about 9 % larger, and the scaled values at tt (2.7 and 3.3 mV) left a drift of 1.0 ps over the window.
- The ripple run (100 steps a cycle) starts there with vctrl held on the MIM, settles 4 ns and measures one ripple period. At tt and 500 MHz its window read 113.02 ps for any settling from 2 to 8 ns, against 112.47 ps over the second period of a two-period run at the same vctrl. At ff and 600 MHz it read 90.79 ps against 89.64 ps over the second period of a two-period run from the same start, so what remained of the onset read about 1 % high (both with vctrl forced in the search runs, before they held it on the MIM).
- The bench fails when the displacement drifts by more than 5 ps over the window beside the ripple's tone, because then the rails had not settled when the window began.
- The operating points go straight to gmin stepping (noopiter), which saves about 1.5 s each and gives the same rails to 0.1 µV.

div8 and the PFD are left out of the deck, because they switch at the reference rate and took over a quarter of the run while the line sees only their inputs (10 ns at tt took 24.8 s of analysis with them and 18.0 s without, both without the pump and bias block). They are replaced by their loads: 9.5 fF on rout for div8's six clock pins and the PFD's missing-edge guard, and on lin and t12 the PFD's two input inverters with 3.6 fF of flip-flop clock pins. 9.5 fF puts lin within 1 ps of where the deck with div8 and the PFD has it at tt, while 14 fF (the clock pins' 10.7 fF in the Liberty and the guard's gates) put it 11 ps late. The pump and the bias block stay, as they cost little (1.3 % together) and the pump's open switches couple the supply into vctrl: without them vctrl moved 0.23 mV peak-to-peak in the window, with them 4.3 mV.

Over the second period of two-period runs from the same start (tt, 500 MHz, band 0, vctrl 1.0758 V) the displacement was 112.31 ps with div8 and the PFD in the deck and 112.47 ps without them, so leaving them out adds 0.16 ps.

| corner | rate | band | vctrl (V) | first bench (ps) | first bench CPU (s) | bench now (ps) | CPU now (s) |
|---|---|---|---|---|---|---|---|
| tt | 500 MHz | 0 | 1.0749 | 113.07 | 275 | 112.7 | 122 |
| ss | 400 MHz | 0 | 1.0446 | 144.43 | 444 | 145.1 | 105 |
| ff | 600 MHz | 0 | 0.9876 | 90.18 | 667 | 90.3 | 155 |

All figures are from the schematic, on the committed netlists of f14db21. CPU time moves with the machine's load: a run that differed only in the resistor that holds vctrl for the AC analysis took 187 s at ff and 600 MHz a few minutes before the run in the table, so ff at 600 MHz is at or over the 150 s budget.

On the line with wider bands (commit 742797d, tt, 500 MHz) the bench ran in 166 s and refused its figure: the displacement drifted 13.9 ps over the window, with vctrl moving 10.4 mV and vbn 21 mV peak-to-peak, so the lag scale and the settling must be measured again on that line with a two-period run.

## Search from operating points in one session

The hold of the ripple run took most of the time: from the operating point D rose with a time constant near 9 ns (tt, 400 MHz: by 95 ps, 4 % of T), the held line waited until eight cycles agreed, moved vctrl once and waited again, so 73 to 83 ns passed before the ripple started. The first edges kick the bias nodes, and in a ringing section they were seen to kick the gates of the trim legs, which recover slowly. The last search run, started from learnt rails, read D 16 ps below T where the settled line stood 40 ps above it.

The bench now loads one circuit for the search and the ripple run (the supply source is a sine of zero amplitude until the ripple starts, and vctrl is forced through rhold, 1 kΩ) and runs each step as its own transient from its own operating point:

- The band walk and the secant search read the early D, the mean of the first two cycles after the operating point, at 50 steps a cycle. vcal comes from the same circuit's operating point, so the separate bias run is gone.
- Once the early D lies within 3 % of T, the next secant step is a longer run (30 ns, 12 cycles at least), whose first two cycles give the early D and whose exponential fit gives the settled D. vctrl is then moved by the settled D - T over the slope of the last two search points.
- The ripple run (100 steps a cycle) starts from the operating point at that vctrl, frees vctrl at the first reference edge after 12 ns and starts the ripple there. The window opens 20 ns later. The drift check beside the tone (5 ps), the check that every window edge on t12 pairs with an edge on lin, the check that the held line lies within 2 % of T in the window and the refusal of data that are not finite all stay. The bench prints line_ratio, the D/T over the window, and the figure is not scaled by it.

| Run (schematic, kit header, no mismatch) | vctrl (V) | D/T in the window | drift beside the tone (ps) | displacement (ps) | CPU-s |
|---|---|---|---|---|---|
| tt, 400 MHz, bench before this change | 0.7684 | 1.0022 | -0.01 | 173.65 | 279 |
| tt, 400 MHz, search and ripple as above, one check more | 0.7705 | 1.0015 | +1.43 | 173.23 | 250 |
| tt, 400 MHz, as above with 50 steps a cycle in the ripple run | 0.7705 | 1.0004 | -0.62 | 176.43 | 198 |
| ss, 400 MHz, as above, one check more | 1.0138 | 0.9977 | +0.95 | 174.35 | 206 |
| tt, 400 MHz, as the bench now runs | 0.7705 | 1.0015 | +1.43 | 173.23 | 227 |
| ss, 400 MHz, as the bench now runs | 1.0138 | 0.9977 | +0.95 | 174.35 | 173 |

Both benches ran on the same netlists, so the displacement agrees within 0.4 ps at tt. The figures of 159.7 ps (tt) and 167.7 ps (ss) at 400 MHz came from an earlier linebias. At 50 steps a cycle the figure moved by 3.2 ps (1.8 %) while the ripple run took 108 CPU-s against 133 to 149 s at 100 steps, so the ripple run keeps 100 steps.

The search now costs 64 to 100 CPU-s and the ripple run 108 to 149 s at 400 MHz, so the bench takes 173 to 250 s against a budget of 120 s. ff and the rates of 500 and 600 MHz were not run. CPU time moves by about 10 % with the machine's load. The rise of D after the operating point sets both: it makes the longer search run necessary and keeps the window 32 ns after the operating point. Gate nodes of the trim legs that recovered faster from the first edges would shorten both.

## Ripple window from the operating point

In the sign-off run after that change the bench took 230 to 570 CPU-s a run, and 3 of its 9 runs were stopped before they printed. Two costs remained: a search of several runs of two or more cycles with a 30 ns run for the rise, and a ripple run that waited 32 ns before its window. The simulator takes about 2 CPU-s a simulated nanosecond on this deck whatever the step, so every nanosecond counts, and the window of one ripple period (40 ns) alone costs about 80 CPU-s at tt.

The bench now opens its window almost at once and fits the rails' transient beside the ripple:

- The band walk reads D over the first cycle after each operating point.
- In the kept band, one run of five cycles at vcal ± 50 mV gives the slope of 1/D against vctrl (its first cycle against the walk's run at vcal) and D's rise, fitted as c + A exp(-t/τ) over its cycles 2 to 5. 1/D is interpolated rather than D, because the line's rate is close to linear in vctrl. Further runs of five cycles follow until a settled D lies within 10 % of T, and the held vctrl is moved from the last one to a settled D = T along the slope (taken from the settled points once there are two).
- The ripple run starts from the operating point at that vctrl, with the ripple rising from the supply's mean at the start of the run and vctrl on its capacitor from the first time point. The window of one ripple period opens at the second edge on t12 (7.1 ns at 400 MHz). The deviation of t12 against the reference is fitted by the 25 MHz tone and its second harmonic, a constant and one decay exp(-(t - t0)/τ) with τ from 3 to 16 ns, and the figure is the peak-to-peak of the deviation less that decay.
- The bench refuses a fit that leaves more than 1.5 ps rms, a straight line beside the tone and the decay that moves by more than 5 ps over the window, a mean D in the window further than 2 % from T, window edges on t12 that do not pair with edges on lin, and data that are not finite. It prints line_ratio, the mean D/T over the window, and scales nothing by it.
- The deck's stop time is 100 ns instead of 1 µs, because ngspice sizes every plot of the session by it and keeps them all.

The window was chosen on a run of 90 ns from the operating point at vctrl 0.7710 V (tt, 400 MHz) with the ripple from the start. A window from the first edge on t12 (4.6 ns) read 150.5 ps, with τ on its bound and a drift of +6.8 ps beside the fit, because the line's first cycle leaves the operating point more slowly than one decay allows. Later windows of the same run:

| Window opens at (ns) | Decay at the window's start (ps) | Fit residual (ps rms) | Figure (ps) |
|---|---|---|---|
| 7.1 | -85.7 | 0.11 | 159.94 |
| 9.6 | -63.1 | 0.13 | 159.65 |
| 12.1 | -46.7 | 0.11 | 159.71 |
| 34.8 to 52.1 | 2.3 or less | 0.11 to 0.18 | 159.11 to 160.14 |

The windows opening at 34.8 ns or later read 159.93 ps before the decay was taken off, so the window at 7.1 ns agrees with the settled line within 0.3 ps. The second harmonic of the displacement (1.2 ps at ss and 600 MHz) must be in the fit. Without it the decay took up part of the harmonic, the windows from 7.1 to 14.6 ns read 160.7 to 162.2 ps, and at ss and 600 MHz the line beside the fit read -5.9 ps (+2.8 ps with the harmonic), so the bench refused that run.

The ripple run keeps its largest step of T/100 and the search T/50. At tt and 400 MHz, in the ripple run above, T/70 scattered lin against the reference by ±5 ps from cycle to cycle, left 2.5 ps rms beside the fit and read 167.0 ps, and T/50 moved t12 by +6 ps with ±2 ps of scatter and read 164.6 ps, against 159.9 ps at T/100. The CPU time per simulated nanosecond fell only from 1.9 s at T/100 to 1.6 s at T/70 and 1.5 s at T/50, because a longer step needs more Newton iterations. trtol = 1 at T/50 cost 3.2 s a nanosecond. At ff and 600 MHz a step of 25 ps (T/67) read 109.19 ps and took 128 CPU-s, and T/100 read 109.47 ps in 121 CPU-s, on the same deck at the same vctrl (both fitted without the second harmonic).

A move of vctrl inside the ripple run was tried too, to save the search's five-cycle run. The run measured the rise over five cycles from the operating point, pinned vctrl through 10 Ω for 0.1 ns to the value for a settled D = T and started the ripple there (tt, 400 MHz, a move of +36 mV). vctrl then fell by 9 mV as vbn settled, and the window left 1.0 ps rms with the decay's τ on its bound and a drift of -34.6 ps beside it, so the bench refused it. It took 155 CPU-s.

Runs of the bench as it now stands, schematic, kit header, no mismatch, on the netlists of this tree:

| Corner | Rate | Walk runs | vctrl held (V) | Settled D - T in the window (ps) | Fit residual (ps rms) | Drift beside the fit (ps) | displacement_pp_ps | Search CPU-s | Ripple run CPU-s | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 400 MHz | 1 | 0.7686 | +7.5 | 0.12 | +0.38 | 160.8 | 38 | 89 | 128 |
| ss | 400 MHz | 2 | 1.0018 | +7.7 | 0.06 | +0.37 | 165.1 | 46 | 80 | 127 |
| ff | 600 MHz | 2 | 0.9432 | -2.4 | 0.12 | -0.29 | 106.3 | 59 | 118 | 176 |
| ss | 600 MHz | 4 | 0.9904 | -0.8 | 0.09 | +2.75 | 132.4 | 61 | 131 | 192 |

The sign-off run before this change read 158, 166 and 107 ps at the first three points and took 237, 221 and 372 CPU-s, and its run at ss and 600 MHz was stopped before it printed. The same simulations at tt and 400 MHz took 110, 128 and 138 CPU-s in three runs within half an hour, so CPU time moves by about 15 % with the machine's load. The largest resident set was 1.2 to 1.6 GB.

None of these runs met 120 CPU-s, although the one at tt and 400 MHz did once (110 CPU-s). At 600 MHz the ripple run needs 2.6 to 2.9 CPU-s a simulated nanosecond against about 1.9 at 400 MHz, so it alone (45 ns) takes over 110 CPU-s whatever the search does. A window of one ripple period is 40 ns at every rate, so a shorter run needs a cheaper deck rather than a shorter search. The rates of 500 MHz and tt and ff at 400 MHz were not run.

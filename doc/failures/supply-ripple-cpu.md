# Ripple bench over its CPU budget

The first ripple bench took 275 s at tt and 500 MHz, 444 s at ss and 400 MHz and 667 s at ff and 600 MHz, against 150 s a run. A model fit took 75 to 100 s, a search of 8-cycle runs from the operating point 39 to 185 s, and the ripple run itself (20 ns of settling and two ripple periods on the whole deck but the FLD, counter and lane) 230 to 380 s.

Most of that time waited for the bias rails. vbn and vbp relax with a time constant of 9 to 11 ns (D after a 50 mV step on vctrl, tt, 500 MHz), and the line's first edges kick them by about +6 to +7 mV (vbn) and -4.5 to -5 mV (vbp) from their quiet values, so D rose by 31 ps (1.6 % of T) over 45 ns after the operating point. A band change settles within one cycle. The ripple itself starts a transient of its own, because the rails lag the supply: started flat at the supply's zero crossing, the last tap's offset began 12.5 ps away from its steady state and took 20 ns to come within 1.3 ps.

The bench now learns the rails instead of waiting for them:

- The model fit is gone. A DC sweep of linebias gives the quiet rails against vctrl, and the bias block gives vcal.
- One short run at 50 steps a cycle walks the bands at vcal from the operating point (one cycle a band) and measures the kick of the first cycle.
- Each search run (50 steps a cycle, three cycles) starts the rails at quiet value plus settled shift less kick, all from the run before, and is within about 1 ps of settled from its first cycle. Its AC response of the rails to the supply at 25 MHz gives where the steady ripple has the rails at its zero crossing. That quadrature part is scaled by 1.6, because the switching line lags more than the quiet operating point (2.5 and 2.6 mV needed at tt, where the AC response gave 1.5 and 1.8 mV).
- The ripple run (100 steps a cycle) starts there with vctrl held on the MIM, settles 4 ns and measures one ripple period. Over a two-period run from the same start at tt and 500 MHz the window read 113.02 ps for any settling from 2 to 8 ns, against 112.47 ps over the second period.
- The operating points go straight to gmin stepping (noopiter), which saves about 1.5 s each and gives the same rails to 0.1 µV.

div8 and the PFD are left out of the deck, because they switch at the reference rate and took 28 % of the run (10 ns at tt: 25.2 s of analysis with them, 18.0 s without) while the line sees only their inputs. They are replaced by their loads: 9.5 fF on rout for div8's six clock pins and the PFD's missing-edge guard, and on lin and t12 the PFD's two input inverters with 3.6 fF of flip-flop clock pins. 9.5 fF puts lin within 1 ps of where the deck with div8 and the PFD has it at tt, while the 11 fF of clock pins in the Liberty put it 11 ps late. The pump and the bias block stay, although they cost little (1.3 % together), because the pump's open switches couple the supply into vctrl: without them vctrl moved 0.23 mV peak-to-peak in the window, with them 4.3 mV.

Over the second period of two-period runs from the same start (tt, 500 MHz, band 0, vctrl 1.0758 V) the displacement was 112.31 ps with div8 and the PFD in the deck and 112.47 ps without them, so leaving them out adds 0.16 ps.

| corner | rate | band | vctrl (V) | first bench (ps) | first bench CPU (s) | bench now (ps) | CPU now (s) |
|---|---|---|---|---|---|---|---|
| tt | 500 MHz | 0 | TT_V | 113.07 | 275 | TT_PP | TT_CPU |
| ss | 400 MHz | 0 | SS_V | 144.43 | 444 | SS_PP | SS_CPU |
| ff | 600 MHz | 0 | FF_V | 90.18 | 667 | FF_PP | FF_CPU |

All figures are from the schematic, on the netlists of the checkout's last commit.

# Bands bench stopped by a slow end at ss and −40 °C

The first run of bands.py --temperature stopped at ss and −40 °C with "1 rising and 0 falling edges reached t12", so no case of ss or ff was judged. In band 0 at 0.5 V the cold slow line takes longer than the run's 2.75 periods of the band's 300 MHz reference, so the falling edge never reaches t12 within the window. The same run also printed no cpu_s on that exit, because the bench did not go through bench.run.

In the temperature runs a band whose edges do not reach t12 at the lowest vctrl is now given an infinite D there and its low end is printed as below the run's window, which only widens its span downwards; a lost edge anywhere else still stops the bench. The band kept is read at vcal, one of the run's points, so no interpolation meets that infinite D. The bench now runs through bench.run and prints cpu_s on every exit.

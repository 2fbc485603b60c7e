# Loop bench over its CPU budget

The nine loop points took 53.9 CPU-minutes in the last sign-off run, about a quarter of the 240 CPU-minutes that the whole of CI may spend. The loop's own model fit takes about a quarter of that (73 to 112 CPU-s a point), the rest the transistor run: 11 to 18 s to parse, 11 to 31 s for the operating point and 5.3 to 12 s for each reference cycle.

| Point | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|
| tt | 324 s | 487 s (whole run, 63 cycles) | 262 s |
| ss | 290 s | 277 s | 252 s |
| ff | 481 s | 428 s | 432 s |

The cost of a cycle is set by the top level's size (14,020 equations) and by its edges: 65 to 80 time points a cycle at 50 steps a cycle, with 5.2 to 5.8 Newton iterations each at tt and ss and 8.4 to 8.6 at ff, where 94 to 407 time points of a run are rejected. Each change below was tried on the first 14.5 cycles of the tt 500 deck or the first 10.5 cycles of the ff 500 deck, and none was kept.

| Change | Deck | CPU-s |
|---|---|---|
| As it stands | tt 500 | 99.9 |
| Reference from a smooth behavioural source through the same 100 ohm, so it sets no breakpoints | tt 500 | 98.1 (754 time points against 940) |
| abstol=1e-10, vntol=1e-5 | tt 500 | 111.7 |
| As it stands | ff 500 | 134.0 |
| rshunt=1e10 | ff 500 | 136.5 |
| Device bypass off | ff 500 | 181.1 |

Three changes to the bench itself were run and undone. Klu with device bypass in the loop's own fit took the fit from 80.8 to 61.4 CPU-s at tt 500 and from 79.0 to 60.9 s at ss 600, but moved its ring periods by 0.2 to 0.3 % and its lock point at ff 400 by 2 mV. That was enough to lose the bandwidth fit there, which starts 160 ps from the transistors' own lock point. Short runs of 25 cycles instead of 28 saved 10 % of the transient and also lost the fit at ff 400. The pump's DC sweeps take 12.6 to 16 s at ff because every point falls back on gmin stepping, and raising itl1 and itl2 made the deck slower (24.8 s against 14.6 s).

Kept: the PFD run of the loop's own fit stops 5.5 ns after its last fb edge instead of 8 ns. The guard trips 3.5 ns after that edge at ss, and the figures are those of the longer run.

The budget is still missed. It needs fewer transistor cycles, which the step fits cannot spare while the short runs start up to 160 ps from the transistors' lock point, or a model whose lock point lies closer to the transistors', so that a shorter run settles.

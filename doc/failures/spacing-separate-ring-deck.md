# Ring counts from a separate deck belong to another mismatch sample

The first plan for the spacing bench counted each ring on a small deck (the rung section, its neighbours and linebias) and then ran the line on a second deck. Under mismatch that calibrates one sample and measures another. The kit's mismatch parameters are drawn as each instance is expanded, in netlist order from the run's seed, so a section that stands at another place in another deck gets other draws. Signoff likewise keeps one sample only within one run of one deck.

The spacing bench now builds one deck (the line with its real loads) and keeps it running in one session of the ngspice shared library. The rings are counted one section at a time with the next section held, trims are found by successive approximation between steps of the same transient, and the line is then started in the same run, so every figure comes from one sample.

The cost is the whole line in every ring window. At tt and 500 MHz the deck ran at about 4.7 CPU-seconds per nanosecond of simulated time, so the 32 ring counts and the line windows took about 14 CPU-minutes for one sample, against 2.5 allowed.

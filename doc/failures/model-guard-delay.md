# Model: missing-edge guard timed in reference periods

The loop model raised reflost 1.5 T after a lone up or down pulse, a number that was typed in rather than measured. The PFD's guard is an RC timer that runs while either phase flop is set, so its delay does not scale with T. The fit now stops the reference in its PFD deck and reads the guard from reflost itself (4.65 ns after the lone fb edge at tt). In lock that edge is the line's last one, a period after the last reference edge, so reflost rises 6.65 ns (3.3 T at 500 MHz) after the reference stops, not 1.5 T.

# Behavioural cell delays moved with the time step

With the loop open (pump current zero) the first behavioural line gave a line delay that wandered by about 15 ps from cycle to cycle and a `lin` period that wandered by 10 ps, although nothing in the deck changes between cycles.

Each cell switched its current on an input threshold only 10 mV wide. With a 20 ps maximum step the switching instant was resolved to roughly one step, and twelve such errors added up along the line.

The cell now drives an odd function of the input about 0.9 V (a tanh 0.1 V wide) and leaves a rail only after its input crosses, so the output crosses 0.9 V a fixed (0.9 + 0.1 ln 2) / slew after the input. The current is scaled to make that one twelfth of D(vctrl). The refbuf stand-in uses a 0.3 V wide threshold on the 40 ps reference edge, and `reltol` is 1e-4. The open line then gave D − T = 200.9 ps against the law's 200 ps at the preset, with 0.5 ps spread.

# Behavioural PFD flops switched a nanosecond late

In the first behavioural loop the up and down pulses rose about 1.05 ns after the rising edges of `lin` and t12, lasted 1.16 ns and came only every second period. The fitted settling time was 76 cycles against about 14.5 expected.

The XSPICE `d_dff` model has output `rise_delay` and `fall_delay` parameters of its own, apart from `clk_delay` and `reset_delay`, and both default to 1 ns. Only the clock and reset delays had been set.

Every delay of every digital model in benches/behavioural.sp is now given explicitly (1 ps on the outputs, 10 ps clock and reset, 150 ps in the reset AND). The pulses then follow the edges within a few picoseconds.

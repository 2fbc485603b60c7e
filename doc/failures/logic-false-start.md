# Logic testbench could not make a false start

The false-lock cases first forced vctrl to 0 V as line_en rose, expecting the FLD to flag a slow line. In the model's plant band 0 at 500 MHz reaches only about 1.33 T at 0 V, so the FLD raised late but never fl_slow, and the loop pulled itself in within five clk8 cycles. The cases passed no restart, and the check that one happened failed. The testbench now gives the plant band 3 and vctrl at the top rail until line_en falls, which puts D near 0.64 T, where the FLD raises fl_fast.

# Logic settling count shorter than the bias start-up

The first cut of the logic held bias_en for 5 clk8 cycles before preset, which is the 40 T of the old relock budget. The model's plant starts bias, vcal and linebias in 108 ns at tt, and it ignores preset and does not ring a section until then. At 600 MHz the first calibration window opened at 93 ns, so section 0 of band 0 would have been counted short. The reset value of the settling count is now 9 cycles (120 ns at 600 MHz) and the preset count 3 cycles (40 ns, against 35 ns for vctrl from a rail). Both are register fields, and the slow corner's start-up still has to be checked against them.

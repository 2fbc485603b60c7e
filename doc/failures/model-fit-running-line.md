# Model's lock point away from the running line

The short loop runs start vctrl at the model's lock point, and on transistors the line then settled 30 to 90 ps away from T with the pump off (tt and 400 MHz: +89 ps in the first cycle with the cells fitted at a 2 ns period).

Cause: the cell law comes from a section bench driven at a 2 ns period and read on its second cycle, before the bias rails have taken up the activity of the running cells. The running line is loaded by twelve cells switching at the reference rate, and its rails settle over 8 to 10 cycles after line_en.

Fix, partly made: the loop's own fit times its cells at the reference period and reads them on the fourth cycle. At tt and 400 MHz the model's lock point moved from 0.709 V to 0.767 V, and the transistors at that vctrl start at -80 ps and settle near +35 ps once the pump is on, so about 35 ps of disagreement remains. The section bench switches five cells on its own linebias, so its rails still see less activity than the line's. The full fit for the model bench keeps the 2 ns period.

Fix made since: the loop bench refits the model's line in the kept band from the running line itself. It runs the loop deck with the pump off and vctrl held by a source at three or four control points, from OPEN_SPAN (50 mV) below the lower of vcal and the block fit's lock point to 50 mV above the higher, 20 cycles each, and scales the a / I and fixed terms of every cell law of the band by one factor each so that the line meets those delays. The ring ratio is scaled back so that the code-8 ring at vcal, and so the calibration, stay as they were. The model's lock point is then checked on the same deck with the pump off, and the bench prints |D - T| there as open_error_ps. In the runs of the bench released off lock (schematic, 20-cycle pump-off runs), the block fit missed the running line by -50.1 to +28.7 ps at tt and 500 MHz and by -15.6 to -15.0 ps at ss and 500 MHz, the refit by at most 2.9 and 0.2 ps, and the transistors at the refitted lock point gave D - T of +3.33 ps (tt 500) and -0.16 ps (ss 500).

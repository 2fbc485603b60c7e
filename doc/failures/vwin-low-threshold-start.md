# Low threshold that held a rail start past the flag count

With the window monitor's low reference at 9/44 of vdd (0.346 V at ss), the model's false-lock sweep at ss ended one of 108 start codes unlocked: 500 MHz, band 2, trims at code 0 and vctrl started at 0 V, which locks in band 2 at 0.587 V. After cp_en the pump raised vctrl from the rail slowly enough that vlow stayed set for the eight clk8 cycles the logic waits, so the logic moved the band down to band 1, found the flag again on the other side and stopped its recovery with D − T at 90.9 ps. With the low reference at 8/41 before (0.330 V at ss) the same start cleared the threshold in time.

The low reference is now 8/44 of vdd (0.307 V at ss, 0.323 V at tt and 0.340 V at ff). The pump's low rest point for a loop 40 ps off T stays below it at every corner, and the model bench at ss then gave 0 of 108. The start from a rail leaves little time before the flag count ends, and a slower pump at a rail would bring the case back.

# FLD flags not cleared by a short rst at ss

At ss and 600 MHz the FLD bench marked eight points wrong although every flag read after the fourth lin edge was right. The flags had not fallen after the rst pulse.

The bench pulsed rst for 0.1T, 167 ps at 600 MHz. At ss the path through the clear gate to the flag flops' RESET_B took most of that, and clear stayed low for only 140 ps, too short to reset the kit flops. At 400 MHz the same pulse lasted 250 ps and worked.

The circuit was kept, because the logic holds fld_rst for a whole clk8 cycle. The bench now holds rst for one reference period across the fifth lin edge, checks that every flag stays low meanwhile, and reads the flags again after the sixth edge.

# Logic: bias_en fell with the line on a sleep

A synchronised sleep dropped bias_en together with obuf_en, line_en, pfd_en, fld_en and cp_en on one clk8 edge. The line stops within one reference cycle, so no harm was seen against the model's plant, but the bias and linebias were switched off while the line, the pump and the buffers were still turning off. bias_en now holds for the one cycle spent in the Sleep state and falls on the edge into Standby, and `stop` rises half a cycle after it. A bias_en already low on that edge (a sleep just after a bias restart) stays low. The testbench checks the order after every edge that takes a sleep, and the sleep_order case checks it from lock, and both fail on the old order.

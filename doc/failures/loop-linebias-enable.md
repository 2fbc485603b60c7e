# Line dead for 45 ns after line_en

The first whole-loop run at tt and 500 MHz lost the first reference edges: `lin` resumed about 46 ns after line_en rose, so the line's output edges could not be paired with their input edges, and the loop pumped the wrong way while the line filled.

Cause: the top level enabled linebias from line_en. vbn and vbp carry about 1.5 pF of starving gates on a 30 to 60 µA replica, so the line's cells had no current for tens of nanoseconds after every enable. The rings also need the bias during calibration, while line_en keeps `lin` quiet.

Fix: linebias is enabled by bias_en in propel.sp, so the bias is settled before line_en and pfd_en rise. The loop bench also holds `stop` for half a cycle at the start, so refbuf's retiming flop starts cleared as it does after calibration.

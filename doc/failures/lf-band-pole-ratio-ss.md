# Pole ratio at ss with the band-switched loop filter

With the loop filter's plates switched by band, the model bench at ss gave a widest loop bandwidth of 14.50 MHz and a pole ratio of 3.30 against its row of 4 (commit cbf075f). With one plate the CI run of commit eb0cec5 gave 7.48 MHz and 6.40, so ss passed that row before, while tt and ff did not.

Cause: the widest bandwidth is taken over every band that locks at mid trims, kept or not. At ss and 500 MHz band 2 locks at 0.565 V, near the bottom of the window where the line's gain is large, and with about a quarter of band 0's capacitance its gain a cycle rose from 0.030 to 0.126. Band 1 at 400 MHz (13.02 MHz) is close behind. Calibration keeps band 1 at 500 MHz and band 0 at 400 MHz, whose gains stay at 0.053 and 0.086.

Fix: none yet. The pole ratio is on the pending list for tt and ff already. The row needs the widest bandwidth at ss under 11.95 MHz (a quarter of the 47.8 MHz rail pole), and band 1 at 400 MHz alone gives 13.02 MHz, so more capacitance in band 2 would not be enough. More in band 1 would take the kept gain at ss and 500 MHz under 0.05 a cycle. The rails' pole itself is what the row needs raised.

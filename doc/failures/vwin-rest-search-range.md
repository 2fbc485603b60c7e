# Rest point beyond the bench's search

The vwin bench looked for the pump's rest point at three points around each threshold, 50 mV apart, and where they did not bracket it at three more further on. With the low threshold raised to 0.383 V at ff, a loop 40 ps off T rests at 0.180 V, just beyond the last point at 0.183 V, and the bench stopped without a figure. It now adds three points at a time, up to three times, within the rails.

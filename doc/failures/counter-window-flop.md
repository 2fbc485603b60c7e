# Counter bench window flop started high

The first ring run of benches/counter.py stopped with "en crosses mid-supply 3 times, not twice" (tt).

The window flop in the bench was a dfxtp_1 without reset, and the operating point left its output high, so `en` fell at the start before the real window opened.

The window flop is now a dfrtp_1 held in reset for the first nanosecond. The window then measured 128.03 ns for 64 reference periods.

# Bands bench blind to a flat band top

The bands bench measured each band at three control points (0.5 V, vcal and 1.2 V) and took the gain at each end as the chord to vcal, 0.35 V away. A band whose gain falls off in the last tenth of a volt still showed more than half its gain at vcal on that chord (0.55 to 0.66 at tt), so the bench kept the whole window as lockable. It also averaged every edge that reached t12 within its fixed run of 2.75 periods, which at the fast points of a band was two rising edges and one falling edge, so the rising edge counted twice there.

The bench now measures seven points in every band (0.5, 0.6, 0.7 V, vcal, 1.0, 1.1 and 1.2 V) and takes the local gain dD/dvctrl at each from its neighbours, second order one-sided at the two ends. A band's lockable span is the run of points around vcal whose local gain keeps a third of the gain at vcal, and it ends between the last such point and the next, where the gain interpolated linearly in vctrl meets the third. The gain at every point is written to the log, and top_gain_ratio gives the least ratio over the bands of the gain at 1.2 V to the gain at vcal. Each point is a short run in one ngspice session, from its own operating point, and it stops once one rising and one falling edge after the settling edge have reached t12, so both senses weigh alike.

The seven points cost 139 CPU-s at tt, 163 CPU-s at ss and 277 CPU-s at ff, against 96 and 164 CPU-s for the three points at tt and ff (about 9.6 CPU-minutes for the three corners against 6.4). A run's D depends by up to 3 ps on where its transient is paused, which puts about 0.04 ns/V of uncertainty on the gain at 1.2 V. That is small against the gains of bands 0 to 2 but not against band 3's (0.05 to 0.11 ns/V at 1.2 V). The temperature runs keep the three points, because they ask only whether a band reaches T.

| Corner | f_low_mhz before, after | f_high_mhz before, after | overlap_pct before, after | top_gain_ratio |
|---|---|---|---|---|
| tt | 300, 299.9 | 811, 811.6 | 30.0, 26.8 | 0.30 (band 2) |
| ss | 265, 264.7 | 607, 607.7 | 17.6, 17.1 | 0.28 (band 0) |
| ff | 356, 357.6 | 1093, 1092.8 | 40.7, 35.3 | 0.21 (band 1) |

The figures before are those of the sign-off run of commit 5ccc36a, the figures after are from the bands bench of commit a77b537 on the same schematic netlists. The least overlap at tt falls because band 2 now ends at 754.7 MHz, where its gain reaches a third, instead of at 756.6 MHz at 1.2 V, and at ff because band 1 ends at 899.3 MHz instead of 911.6 MHz.

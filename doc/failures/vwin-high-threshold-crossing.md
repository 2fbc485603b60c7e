# High threshold too close to the pump's limit at 1.71 V and 105 °C

The first ladder set the high threshold at 37/49 of vdd, which put it 97 mV above the control window and 64 mV below the pump's upper limit at ss, with the limit taken from the static currents (the point 10 % off match). At the crossing of ss, 1.71 V and 105 °C with low-resistance passives, that limit fell to 1.318 V, because icp is higher there and the source mirror needs more headroom, and the margin shrank to 22 mV. At 1.71 V the threshold barely depends on process and temperature (1.295 to 1.302 V over the crossings), so the pump alone set the worst case.

The high threshold was then set to 30/41 of vdd, centred between 1.2 V and that limit. At the same crossing it sits 60 mV above the window and 63 mV below the static limit. The input pairs and their loads were also enlarged, because with 1 µm² devices ten mismatch samples at tt gave 7.5 mV (sigma) on the high threshold and 11 mV on the low one, against 4.1 and 6.6 mV now.

The pump's limit measured with the PFD driving it lies lower still (1.246 V at ss for a loop 40 ps off T), below this threshold. That limit is set by the pump's charge offset at the top of the window and is described in the note on the pump's limits. The high threshold has since moved to 8/11 of vdd for that limit at ss, as described in the note on the slow pump's rest point.

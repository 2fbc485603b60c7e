# Pump limits from a held pump and from static currents

The pump's limits were first taken as the vctrl at which the pump settles when it is held on in one direction, with vctrl on the loop capacitor. At tt vctrl reached 1.79999 V within 50 ns with up held and 0.7 µV with down held, because the steering gates are transmission gates and the mirror device pulls vctrl to its rail in triode once the cascode leaves saturation. The held pump therefore has no limit short of the supplies.

The next measure was the vctrl at which the current driving vctrl outwards falls 10 % short of the opposing one, from the static currents with the pump held each way. A DC sweep of these currents fell back on gmin stepping at every point (97 s at ff), so they were taken from a 2 µs transient ramp, less an idle run for the current the ramp itself drives into the gates and linebias's capacitor. This gave 0.171 and 1.469 V at tt, and the high threshold was placed against it.

A loop run at tt (PFD, pump, bias, linebias, loop capacitor and vwin, fb 40 ps behind ref from vctrl 1.15 V) showed that a railed loop stops much earlier. vctrl rested near 1.33 V after 400 ns, just above the high threshold (1.325 V), and the flag set only between 200 and 300 ns. The pump's net charge a cycle with ref and fb in phase falls from -0.5 fC at 1.1 V to -2.8 fC at 1.3 V (the charge bench's pulses, tt), so above the window the pump already moves vctrl inwards by as much as 26 ps of phase error would move it outwards, while its static currents still match within 2 %.

The vwin bench now drives the pump from the PFD with vctrl held at points around each threshold, ref and fb first in phase and then 40 ps apart, and reads the net charge a cycle. Where that charge for a 40 ps error changes sign is the pump's limit, and the in-phase and 40 ps charges at the threshold give the largest phase error a railed loop can hold with its flag clear (blind_error_ps). With a 20 ps time step these figures read slightly pessimistic: at tt a 10 ps step gave a 30.0 ps blind error against 31.5 ps and put the limit 8 mV higher. At ss, with the threshold at 8/11 of vdd, a 10 ps step gave 39.5 ps against 39.2 ps and put the limit 1 mV lower, so there the 20 ps step is close enough.

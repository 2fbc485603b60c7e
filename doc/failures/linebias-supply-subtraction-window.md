# Supply-proportional subtraction starves the line at the bottom of the window

A trial linebias took a current proportional to the supply out of both diodes' feeds (threshold-over-resistor branches from vdd, mirrored 7:1 into vbn and 17:1 into vbp) and scaled the vctrl stages' feeds up by 3.8 (Xmp) and 9 (Xvp with Xrvp and Xvpe) so that vbn and vdd − vbp kept their values at vctrl = 0.73 V. In the cell bench at tt the line ran at vcal and at 1.2 V, but at vctrl = 0.5 V lin stayed between 1.01 and 1.87 V and the bench stopped on its first delay measurement.

Cause: the subtracted currents do not depend on vctrl, while the scaled feeds fall with it at 3.8 and 9 times their old slope. Below about 0.6 V the subtraction takes the whole feed of the NMOS diode, vbn drops towards its threshold and the cells stop switching.

Fix: not made. The subtraction needs a compensating current that depends on neither vctrl nor the supply, which linebias does not have, so the trial was dropped (see the attempts on the supply sensitivity of the line).

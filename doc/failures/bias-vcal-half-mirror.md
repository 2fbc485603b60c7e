# vcal moves with a half-width output mirror

To save 2.5 µA, vcal was fed from a copy of the bias mirror at half its width (Xcalout 10/0.25 µm against the diode's 20/0.25 µm) into sixteen resistor units instead of eight, which should leave vcal where it was at half the current. The bias bench at tt gave vcal 0.875 V against 0.8495 V, and the loop supply fell by only 2.7 µA.

The narrower device does not carry half the diode's current at the same gate voltage, because the kit's models are binned by width and the 10 µm device sits in another bin from the 20 µm diode. A 25 mV shift of vcal moves the calibration point of every band and the pump's preset target.

The change was dropped, and bias.sp is as it was. A copy that must carry an exact fraction of the current has to be built from the diode's own unit, repeated.

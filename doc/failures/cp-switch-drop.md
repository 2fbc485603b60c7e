# Pump charge offset from undersized steering gates

To save driver power the steering transmission gates were halved (pmos 2 um, nmos 1 um) while the pump current rose to about 80 µA at vctrl 1.1 V. At tt the switch nodes then sat 0.31 V above and 0.41 V below vctrl, and during each switching edge the sink node fell to 0.47 V, where its cascode leaves saturation. With ref and fb pulses of equal width the pump moved -1.37 fC a cycle at vctrl 1.1 V, about 17 ps of static phase error. An ideal follower in place of the amplifier gave the same figure, so the amplifier was not the cause.

The gates are back at pmos 4 um and nmos 2 um with their drivers at twice minimum. The offset is now -0.34 fC a cycle at 1.1 V and -0.22 fC at 0.85 V.

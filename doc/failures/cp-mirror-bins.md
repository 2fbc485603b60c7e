# Pump amplifier mirrors with unequal widths

The first amplifier had one W=2 diode against one W=12 output device in each mirror, for a ratio of 6. At tt the outputs carried 4.4 and 7.7 times their diode currents, so the idle offset between the amplifier output and vctrl reached 48 mV.

The kit's fet models are binned by width, so a W=2 and a W=12 device do not share parameters and their currents do not scale with W.

Every mirror in the pump now repeats one unit device (eight W=2 units against one W=2 diode in the amplifier, five units in the pump current mirrors). The idle offset fell to 12 mV at worst over the window at tt.

# Pump current mismatch at the top of the window

With L=1 current sources the down current rose by 3 % and the up current fell by 1 % from vctrl 0.5 to 1.2 V, so the mismatch at 1.2 V was 4.7 % at tt.

The sink runs from 0.47 V to 1.15 V of drain voltage over the window, and the short devices' output resistance let the current follow it.

The nmos sink and its diode are now W=32 L=4 and the pmos source W=20 L=2, five units each, and the nmos feeding the pmos diode is 1.25 % wider to centre up on down. The worst mismatch over the window is now 1.3 % at tt and 1.6 % at ss and ff.

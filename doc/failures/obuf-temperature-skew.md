# Phase buffer skew moved with temperature

## Seen

The first obuf and obufi (input NAND with a 1.6 um pmos and a 0.6 um nmos stack, obuf driver 3.0/1.2 um, obufi middle NAND 1.6/1.2 um and driver 3.0/1.2 um) had 7.0 ps of skew at tt, -8.2 ps at ss and +16.9 ps at ff, with 133 ps tap edges. At tt alone it was -4.5 ps at 105 °C and +18.8 ps at -40 °C.

## Cause

The input stage threshold rises about 50 mV above mid-rail at 105 °C and falls about 45 mV below it at -40 °C. DC sweeps of inverters and NANDs with every pmos-to-nmos ratio and lengths from 0.15 to 0.5 um drifted as much, so no sizing of the first stage removes it. A rising tap is then seen late and a falling tap early. The extra stage in obufi is a pmos-driven rise, which gains on the nmos at high temperature and so adds to the drift instead of cancelling it.

## Fix

The obufi middle NAND keeps a weak nmos stack (0.42 um), so obufi carries an nmos-limited fall of about the size of the input-stack fall in obuf. The drivers and the input stack's enable device were then set so the skew is balanced at tt, ss and ff together. The buffers bench now gives +0.54, -0.31 and +0.32 ps at tt, ss and ff with 150 ps edges.

The balance holds only near the bench's edge rate. With the stand-in lane load of the tuning runs, tt skew was +2.6 ps at 102 ps edges and -2.5 ps at 194 ps edges, and ss was +3.8 and -5.7 ps.

# FLD fast edge moved by the phase duty cycle

At ss and 400 MHz the FLD bench point D = 0.637T left `fl_fast` low, although the nominal fast edge is at 2T/3. After obufi was revised, the point at 0.627T did the same at tt as well.

The fast edge is where p9 has just fallen at the sample, so it rests on the falling edge of p9 rather than on a rising one. The phase buffers match rising edges only. With the revised obufi, p9 stayed high 60 ps longer than half a period at tt (72 ps at ss with the earlier obufi), and the flop also needs its setup time for a falling input. The fast edge therefore moves below 0.63T.

The circuit was kept, because the fast edge only bounds the coarse window and stays well below the lock window. Sweep points outside 0.7T to 1.3T now only place the fast and slow edges and are not counted in `wrong_flags`, and a point at 0.58T was added so that the fast edge is always bracketed. The fast edge moves back toward 2T/3 if the fall of obufi is matched to its rise.

# Phase buffer skew moves with the corner

obuf and obufi were balanced on one RC-shaped edge. Driven by line cells' own edges and loaded by 50 fF, an FLD flip-flop and four lanes, their skew moves with the corner, and it moves with the cells' edges too.

| Cells | tt | ss | ff |
|---|---|---|---|
| first loop (rising 225 ps, falling 270 ps at tt), tuning deck | +8.7 ps | +0.1 ps | +11.7 ps |
| revised cells (rising 211 ps, falling 175 ps at tt), buffers bench | -1.0 ps | -8.2 ps | +1.7 ps |

The skew is obufi's delay less obuf's, schematic. The tuning deck stands for each lane by its one tri-state input and gave 8.7 ps where the bench gave 8.9 ps.

Every knob on obuf's first stage moves the skew most at ss. With the first loop's cells, a wider xn3, which loads node a, moved it by -9.8, -14.5 and -6.9 ps at tt, ss and ff for 0.42 µm more, and a narrower xn1e (0.42 µm) by -3.4, -8.9 and -1.6 ps. Widening xn1e loses its effect once the input device sets the stack's current: from 0.65 to 0.7 µm it moved the skew by only +1.1, +1.9 and +0.6 ps. These knobs shift the skew but do not close the spread between the corners, so obuf was left as it was.

The spread needs a change whose effect differs between ss and the other corners in the other sense. obufi is the buffer with the extra stage, its second stage is a stack of two minimum nmos devices, and its first stage meets the other edge of the cells. A change there must be checked at all three corners together with the duty cycle of the phases, which the lane and the FLD's fast edge also depend on.

# Lane delay follows the duty cycle of its phases

With p0, p1 and p2 taken from line cells through obuf and obufi instead of ideal sources, the lane bench at tt and 500 MHz gave an INL of 78 ps with two cells ahead of each tap. The lane moved its output by 85 ps from position 0 to position 8, while p1 came 139 ps after p0, and by 241 ps from position 8 to position 16, while p2 came 188 ps after p1. The odd path through the lane was therefore 54 ps faster than the even one.

The buffered phases do not keep a 50 % duty cycle. p0 and p2 (obuf) were high for 928 ps of the 2 ns period and p1 (obufi) for 1080 ps, because the cells' rising and falling edges differ and obufi matches obuf on rising edges only. The slow node x of the lane has not returned to its rail when the next rising edge arrives, so a phase with a shorter low time starts its next edge from further down and crosses earlier. Position 8, driven by p1, therefore comes early.

With one cell ahead of each tap the duty cycles are nearer 50 % and the INL is 13.8 ps. Against the buffered phases' own times, which leaves out where the bench places them, the positions still stray by 16.7 ps either way, so most of the figure belongs to the lane.

The figure stands. It is mended either by a lane whose x settles within the shortest low time of a buffered phase (a stronger return of x or less capacitance on it, checked against the linearity at ff) or by phase buffers that match their falling edges as well, which the FLD's fast edge also needs.

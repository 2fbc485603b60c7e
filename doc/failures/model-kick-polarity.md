# Model jitter: charge kicks placed on the wrong edges

The kick deck placed each kick from the input's edge as if lin followed it, but cell0 inverts, so the kicks meant for rising t2 edges landed on falling ones and the run stopped before the last rising edge of t2. The unkicked reference edge was also taken in the second cycle, while the bias nodes were still settling from the operating point, which left an offset of 0.5 to 0.7 ps on every kick. Kicks are now placed for the inverting cell0, start in the sixth cycle, and are referred to the cycle after the last kick. Each kick's place on its edge is read from the run itself.

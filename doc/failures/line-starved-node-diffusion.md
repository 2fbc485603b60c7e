# Slowest band deaf to its own current

With band and trim switches as wide as their legs (0.3 µm legs, first cut of the second loop), the line in band 0 at ff moved only from 2494 ps to 2454 ps between vctrl = 0.5 V and 0.65 V, while the replica current rose by 47 %. The low end of band 0 failed the gain rule, so the band started at 408 MHz at ff against the 400 MHz limit.

Cause: every off leg still hung its switch diffusion on the starved node, about 35 µm of PMOS and 12 µm of NMOS in band 0. At each edge that charge was shared with the output before the legs' current mattered, so in the band with the least current the edge was set by charge and not by current.

Fix: the band switches are half their legs' width, and the trim legs no longer have switches (their gates are switched off the rails instead). The same run then gave 3009 ps at 0.65 V (332 MHz) and the band's low end held its gain.

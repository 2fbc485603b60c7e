# Hold pull-down loaded a ringing section

The spacing bench rings all four sections at once. Sections 1 to 3 then see `ring` and `hold` high together, and their rings ran about 17 % slower than section 0's at the same band and trim (1.2 ns against 0.99 ns in band 0 at tt).

Cause: the weak pull-down that holds cell 1's input low was gated by `hold` alone, so it fought t3 through the ring switch whenever the previous section also rang.

Fix: the pull-down has a series device driven by the complement of `ring`, so it acts only while the section is held and not ringing. A section now rings at the same rate whether or not its neighbour rings.

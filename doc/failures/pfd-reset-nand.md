# Unequal PFD gain for ref leading and fb leading

With a plain two-input nand in the reset path (upq on the top device, dnq on the bottom), a 100 ps lead of ref widened up by 102 ps, while a 100 ps lead of fb widened dn by only 94 ps.

The reset pulse depends on which input arrives last. When dnq arrives last, the bottom device switches with the stack node already charged and the nand falls about 8 ps faster.

The nand now has both stack orders in parallel. The widening is 107 ps for ref leading and 103 ps for fb leading, and the up and dn width error at zero offset fell from 1.5 ps to 0.9 ps at tt.

# Phase buffer input stage off mid-rail

## Seen

After the first temperature fix the buffers met the skew at 150 ps edges, but in the tuning runs (stand-in lane load) the tt skew changed by 6.8 ps between 104 ps and 199 ps tap edges. That alternates adjacent phase spacings when the line runs at another rate.

## Cause

The input NAND (pmos 1.5 um against a 0.42 um nmos stack) switched at 920.6 mV, 20.6 mV above mid-rail at tt, and the chain had been sized to hide that offset at one edge rate.

## Fix

The input pmos is 1.05 um, which puts the DC threshold at 901.0 mV at tt, and the input load fell from 2.31 to 1.81 fF. The chain was set again for tt, ss and ff. The change over 102 to 194 ps edges at tt fell to 5.1 ps, and what is left comes from the later stages.

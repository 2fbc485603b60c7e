# Section input switch open in normal operation

## Seen

In the first line run every tap after t3 sat near mid-rail (t4 at 0.88 V) while lin toggled normally.

## Cause

The NOR of `ring` and `hold` drove the p-gate of cell 1's input switch and its complement drove the n-gate, so the switch from `in` was open exactly when it should conduct. Cell 1's input floated and its core sat in the linear region.

## Fix

The NOR output (high when neither `ring` nor `hold` is asserted) now drives the n-gate and its inverted copy the p-gate.

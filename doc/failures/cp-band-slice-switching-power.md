# Idle pump slices switching in every band

With the band slices driven from the pump's shared second-stage drivers (widened to three times), every slice's steering gates and dummies followed up and dn in every band. In band 0 at tt and 500 MHz the cp bench's PFD, pump and bias supply with ref and fb in phase rose from 0.610 to 0.977 mW, which the 4 mW active budget cannot take, and band 0 is the band that tt and 500 MHz keeps.

Cause: the slices' gate charge was switched each cycle whether the slice carried current or not.

Fix: each slice has its own gated drivers, a NAND or NOR on the band select followed by an inverter sized to the slice, fed from the band-0 lines (the band 3 slice from the band-0 slice's lines). An idle slice holds its lines on the dump side and does not switch. The shared drivers keep their band-0 sizes. In band 0 the same supply is now 0.631 mW at tt, the start step 5.8 mV and the charge a cycle with equal pulses -0.46 fC.

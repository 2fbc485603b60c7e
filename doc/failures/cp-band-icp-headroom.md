# Pump fed a band-scaled icp losing its current at the top of the window

linebias was given source-switched copies beside its pump reference, so that icp carries 1, 1.5, 3 and 6 times the base copy's current in bands 0 to 3, and the pump's own devices were left as they were. At ss the cp bench's static sweep then gave 17.9, 26.1, 49.8 and 78.8 µA of icp at vcal (0.8179 V), a mismatch of 2.08, 4.85, 22.2 and 33.0 % at vctrl 1.2 V, an amplifier offset of −22 to −293 mV when idle, and a charge error of 252 % in band 3 at vctrl 1.1 V (schematic, cp bench, 500 MHz).

With the cascode resistor at its former 10 kΩ, band 3's icp stopped at 49 µA at vcal, because icp's node rises by icp times that resistor above the mirror gates and the copies in linebias run out of drain voltage. At about 3 kΩ the current flows, and the pump is then the limit. An operating point of a copy of the pump with every mirror four times as wide, in band 3 at vctrl 1.2 V and ss, shows why. With up on, the idle sink current of 3 icp (345 µA) leaves the amplifier's output node, whose output mirrors can supply only a few microamperes, so that node falls to 19 mV and the sink mirror drops into triode. The up steering gate (4 and 2 µm) drops 0.37 V at 254 µA, so the source's node sits at 1.57 V. The four times wider copy still gave 9.7 % in band 2 and 29 % in band 3 at 1.2 V.

In the model bench at ss the same mismatch gives 20 of 108 start codes at 600 MHz that end locked by the logic's rule at D − T of 22.5 to 87.8 ps. In band 2, where the line cannot reach T at 600 MHz, the loop settles where the up current times the up pulse equals the down current times the reset pulse (164 against 205 µA at 1.2 V with a 362.5 ps reset pulse, so up leads by about 90 ps), below the window monitor's high threshold, so the logic never moves the band.

Cause: the pump's output stage, steering gates and mirrors are sized for band 0's current, and the whole pump carries three times icp. A larger icp needs every one of them scaled with it, which is the cost of the band slices again, and in band 0 it would run the scaled devices at a fraction of their current density.

Fix: none in the product. The candidate is recorded with the pump band attempts and was taken back out, and linebias and the pump are as before it.

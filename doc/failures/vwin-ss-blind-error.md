# High threshold above the slow pump's rest point

With the high reference at 30/41 of vdd the threshold sat at 1.260 V at ss, while the pump at ss rests a loop 40 ps off T at 1.254 V, because with ref and fb in phase it already draws vctrl inwards by 2.9 fC a cycle at 1.21 V. A railed loop up to 41.4 ps off T could therefore rest with its flag clear. The high reference is now 8/11 of vdd (32 of 44 units), which puts the threshold at 1.253 V at ss, 1.317 V at tt and 1.382 V at ff. At ss the band that meets both the 50 mV margin to the control window and the 40 ps blind error is only 1.250 to 1.254 V, narrower than the monitor's offset of 4.2 mV (sigma).

# Pump charge did not follow the pulse widths

Driven by the PFD at 500 MHz with vctrl held at 1.06 V (tt, icp 25 uA, `en` rising at 1 ns), the first pump moved -0.09, +0.14, +0.29, -3.90 and -15.86 fC per cycle for reference-to-feedback offsets of -40 to +40 ps, where 125 uA gives -5 to +5 fC. Two faults were mixed in that result.

The pump mirrors start slowly. Their gates (about 900 um² on the nmos side and 240 um² on the pmos side) charge from icp alone after `en` rises, so 70 ns after `en` the sink carried 45 uA and the source about 1 uA. With `en` high from the operating point the same run gave -11.2, -8.0, -4.8, -1.5 and +1.7 fC, which has the right slope but 4.8 fC too little at zero offset.

That offset came from the steering switches and the amplifier. The single nmos and pmos switches dropped up to 0.3 V, so the switch nodes sat far from vctrl, and during the PFD's 150 ps edges both switches of a pair were partly off at once. Each switch node then moved by up to 0.1 V and recovered over some 300 ps through whichever side was on. The follower's output also sat up to 13 mV from vctrl, because its 0.25 um pmos and 0.5 um nmos mirror units gave it a gain near 26, and every switch event moved the switch nodes by that offset. With 100 to 150 fF on those nodes, mostly the drains of the long mirror devices, either effect was worth several fC a cycle.

The fix has four parts:
- every steering switch is a transmission gate,
- each of up, upb, dn and dnb passes through two local inverters, which square the edges and give all four lines the same delay,
- the amplifier's mirror units are twice as long (0.5 um pmos, 1 um nmos), which halves its offset,
- a dummy pair on vctrl, gated in antiphase, cancels the on gates' channel charge and feedthrough.

The pump bench's own run (tt, 100 uA, pulses with the PFD's edges and 290 ps overlap) now gives these errors, as a share of Icp x 40 ps.

| vctrl | -40 ps | -20 ps | 0 ps | +20 ps | +40 ps |
|---|---|---|---|---|---|
| 0.60 V | +26.1 % | +22.4 % | +23.6 % | +25.0 % | +20.5 % |
| 0.85 V | -9.1 % | -7.2 % | -0.5 % | +4.0 % | +5.7 % |
| 1.10 V | -8.7 % | -5.1 % | +0.6 % | +4.2 % | +3.4 % |
| 1.15 V | -9.5 % | -6.0 % | -0.6 % | +2.9 % | +1.5 % |

The constant error of about +0.9 fC at 0.6 V is not understood. With the amplifier replaced by an ideal follower it falls to about +11 %, so half of it comes from the amplifier at the bottom of the window. The slow mirror start after `en` is not fixed. Mirrors a quarter of the size started in about 40 ns but raised the static mismatch to 4.3 %.

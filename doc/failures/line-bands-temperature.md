# Bands that lose T across temperature

`make band-temperature` (benches/bands.py --temperature) keeps a band by the calibration rule at one temperature extreme and checks that it still spans T at the other, at tt, ss and ff, for 400, 500 and 600 MHz, on the schematic line with trims at mid code. Five of the eighteen cases miss: tt 500 MHz (band 1 kept at −40 °C spans 521 to 667 MHz at 105 °C), ss 400 MHz (band 0 kept at 105 °C tops out at 397 MHz at −40 °C), ss 500 MHz both ways (band 2 kept cold starts at 501 MHz hot, band 1 kept hot tops out at 497 MHz cold) and ff 400 MHz (band 0 kept cold starts at 418 MHz hot).

The starved cells' current moves most with temperature at the bottom of the control window, where the legs run nearest their threshold: band 1 at tt starts at 434 MHz at −40 °C and at 521 MHz at 105 °C, while its top moves only from 683 to 667 MHz. The rule keeps the band whose count at vcal is nearest 128, and vcal sits in the upper half of each band's frequency range, so a rate just below a band's vcal frequency is often given the faster band, whose low end then moves past it when the die heats. At ss and −40 °C band 0 at 0.5 V is slower than the bench's window, so its low end is printed as below the window.

Not fixed. A die that leaves its band this way rails vctrl, which the window monitor flags, and the logic then moves the band and relocks. That path is covered by the logic bench's railed-window cases on the model and was not run at either temperature extreme. A band plan with more overlap at the bottom of the window, or a band rule that counts at a vctrl below vcal, would remove it.

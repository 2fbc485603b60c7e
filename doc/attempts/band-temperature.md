# Bands across temperature

The row keeps a band by the calibration rule at one temperature extreme (−40 or 105 °C) and requires that band to reach T at the other extreme, for 400, 500 and 600 MHz at tt, ss and ff, which gives 18 cases. The bands bench with `--temperature` measures it on the schematic line with every trim at mid code. It holds vctrl at the corner's vcal (as the bias bench measures it at the corner's own temperature) at both extremes and takes a band's span as 1/D between 0.5 and 1.2 V of vctrl. The first run missed 5 of the 18 cases.

## Tuning curves at the extremes

The curves below come from a copy of the bands bench with six vctrl points instead of the bench's three (0.5, 0.6, 0.7 V, vcal, 1.0 and 1.2 V), run with `--temperature` on the schematic at each corner. The figures are 1/D in MHz, with trims at mid code. vcal is 0.855 V at tt, 0.831 V at ss and 0.874 V at ff.

At tt (439 s CPU for both extremes):

| Band | Temperature | 0.5 V | 0.6 V | 0.7 V | vcal | 1.0 V | 1.2 V |
|---|---|---|---|---|---|---|---|
| 0 | −40 °C | 264 | 278 | 318 | 401 | 472 | 545 |
| 0 | 105 °C | 336 | 374 | 417 | 475 | 519 | 561 |
| 1 | −40 °C | 434 | 453 | 503 | 582 | 636 | 683 |
| 1 | 105 °C | 521 | 553 | 583 | 620 | 643 | 667 |
| 2 | −40 °C | 609 | 626 | 665 | 716 | 744 | 769 |
| 2 | 105 °C | 657 | 676 | 691 | 713 | 726 | 742 |
| 3 | −40 °C | 723 | 735 | 762 | 791 | 811 | 827 |
| 3 | 105 °C | 735 | 745 | 756 | 769 | 779 | 788 |

At ss (215 s CPU at −40 °C and 164 s at 105 °C):

| Band | Temperature | 0.5 V | 0.6 V | 0.7 V | vcal | 1.0 V | 1.2 V |
|---|---|---|---|---|---|---|---|
| 0 | −40 °C | slow | slow | 223 | 278 | 347 | 397 |
| 0 | 105 °C | 265 | 288 | 320 | 360 | 401 | 435 |
| 1 | −40 °C | 317 | 323 | 356 | 412 | 465 | 497 |
| 1 | 105 °C | 398 | 420 | 443 | 470 | 494 | 513 |
| 2 | −40 °C | 441 | 448 | 476 | 514 | 546 | 565 |
| 2 | 105 °C | 501 | 514 | 528 | 543 | 558 | 571 |
| 3 | −40 °C | 527 | 532 | 549 | 574 | 595 | 608 |
| 3 | 105 °C | 562 | 570 | 579 | 589 | 598 | 607 |

At ss and −40 °C band 0 at 0.5 and 0.6 V does not bring an edge through t12 within the run, so the line is slower than about 200 MHz there ("slow" in the table). The first ss run stopped on this point because the copy of the bench accepted a slow line only at its lowest point. The copy was changed to accept it at every point below vcal, and the second run read the −40 °C waveforms of the first run again and simulated only 105 °C.

At ff (557 s CPU for both extremes):

| Band | Temperature | 0.5 V | 0.6 V | 0.7 V | vcal | 1.0 V | 1.2 V |
|---|---|---|---|---|---|---|---|
| 0 | −40 °C | 356 | 389 | 451 | 568 | 641 | 731 |
| 0 | 105 °C | 418 | 472 | 526 | 608 | 654 | 708 |
| 1 | −40 °C | 594 | 632 | 700 | 803 | 859 | 912 |
| 1 | 105 °C | 670 | 713 | 750 | 797 | 819 | 849 |
| 2 | −40 °C | 830 | 860 | 908 | 965 | 992 | 1022 |
| 2 | 105 °C | 843 | 865 | 885 | 908 | 923 | 938 |
| 3 | −40 °C | 973 | 990 | 1019 | 1056 | 1077 | 1093 |
| 3 | 105 °C | 936 | 951 | 962 | 976 | 983 | 996 |

The six-point runs give the same 5 misses as the first run: tt 500 MHz kept at −40 °C, ss 400 MHz kept at 105 °C, ss 500 MHz both ways and ff 400 MHz kept at −40 °C.

## Analysis

The low end of bands 0 and 1 rises by 13 to 27 % from −40 to 105 °C (band 1 at tt from 434 to 521 MHz, band 0 at ff from 356 to 418 MHz), and that of bands 2 and 3 by less than 15 %. Near 0.5 V the legs run close to threshold, where the threshold's fall with temperature outweighs the loss of mobility. At 1.2 V the tops of bands 1 to 3 move by less than 5 % at tt and ss (band 0 at ss rises by 10 %), while at ff the mobility wins and they fall by 7 to 9 % when the die heats.

Three cases cannot pass under any rule if the kept band must reach T at the extreme where it was kept, as it must for the loop to lock there:

- ss 500 MHz, both ways. Band 1 reaches 500 MHz at 105 °C but tops out at 497 MHz at −40 °C, and band 2 reaches it at −40 °C but starts at 501 MHz at 105 °C.
- ff 400 MHz kept at −40 °C. Only band 0 reaches 400 MHz there, and it starts at 418 MHz at 105 °C.

The row checks the kept band only at the other extreme, so a band that misses T by a few MHz where it was kept can still pass, and the rules below gain a case that way. If the kept band must reach T at both extremes, ff 400 MHz kept at 105 °C misses too (no band reaches 400 MHz hot), which gives at least 4 misses for any rule.

The bench holds vctrl at the corner's vcal at both extremes. A transient of the bias block alone, with the pump's amplifier diode on iamp and vcal read 380 ns after enable, gives vcal within 14 mV across −40 to 105 °C at every corner (0.847, 0.850 and 0.844 V at tt for −40, 27 and 105 °C, 0.825 and 0.818 V at ss, 0.875 and 0.889 V at ff, 14 s CPU in all). Near vcal 14 mV moves band 1 at tt by about 7 MHz, so the figures here hold to that much in the cases that are close.

## Attempt 1: other band rules, offline

The rule was evaluated on the curves above in place of the bench's kept_band. A count at another vctrl uses the curve at that point, with the count taken as floor(64·T / (D/2)) per section and ovf above 511, as in the bench. "Middle" keeps the band whose span at the kept temperature puts T nearest the middle of the span in 1/D. Both readings of a miss are given: the row's (T outside the span at the other extreme) and a strict one (T outside the span at either extreme).

| Rule | Misses (row) | Misses (strict) | Cases missed (row) |
|---|---|---|---|
| count at vcal, nearest 128 (present rule) | 5 | 6 | tt 500 cold, ss 400 hot, ss 500 both, ff 400 cold |
| count at 0.6 V, nearest 128 | 7 | 11 | tt 400, 500 and 600 cold, ss 400 and 500 cold, ff 400 and 600 cold |
| count at 0.7 V, nearest 128 | 5 | 8 | tt 500 and 600 cold, ss 500 cold, ff 400 and 600 cold |
| count at 1.0 V, nearest 128 | 3 | 6 | ss 400 hot, ss 500 hot, ff 400 cold |
| count at 1.2 V, nearest 128 | 5 | 8 | tt 600 both, ss 400 hot, ss 500 hot, ff 400 cold |
| T nearest the middle of the span | 5 | 6 | as the present rule |
| count at vcal, nearest 112 | 6 | 8 | tt 600 hot, ss 400 hot, ss 500 hot, ss 600 both, ff 400 cold |
| count at vcal, nearest 120 | 5 | 6 | ss 400 hot, ss 500 both, ss 600 hot, ff 400 cold |
| count at vcal, nearest 136 | 3 | 5 | tt 500 cold, ss 500 cold, ff 400 cold |
| count at vcal, nearest 144 | 5 | 8 | tt 500 cold, tt 600 both, ss 500 cold, ff 400 cold |
| count at 1.0 V, nearest 136 or 140 | 3 | 5 | ss 400 hot, ss 500 cold, ff 400 cold |

Targets of 96, 104, 152 and 160 at vcal give 7, 7, 8 and 9 misses. "Cold" and "hot" name the extreme where the band was kept. Counts at 0.9 and 1.1 V (interpolated in D between the run's points) with targets of 132 to 144 give 3 to 5.

Counting below vcal (0.6 or 0.7 V) makes things worse. It favours the faster band even more, and T then sits in the lower part of that band, where the low end moves with temperature. A rule that keeps T in the upper part of the kept band helps: a count at 1.0 V, or a count target above 128 at vcal. Both reach 3 misses, the least for a rule that keeps a band reaching T where it calibrates. Each of them passes one ss 500 MHz case only by the row's one-sided check (the count at 1.0 V keeps band 1 at −40 °C, which tops out at 497 MHz there, and the target of 136 keeps band 2 at 105 °C, which starts at 501 MHz there). On the strict reading the target of 136 is the better of the two (5 against 6). It needs only a new constant in the logic, the model and propel/calibration.py, while a count at 1.0 V needs a second vctrl preset. Neither was built, because the logic, the model, the spacing bench and the loop bench share the rule and must change together. The margins are small: at a target of 136 the tt 500 MHz case at −40 °C still keeps band 1 (count 148 against 102 for band 0), and the ss 400 MHz case kept at −40 °C passes only because band 1 reaches down to 398.3 MHz at 105 °C.

A rule alone cannot meet the row. ss 500 MHz needs the gap between band 1 cold and band 2 hot closed, and ff 400 MHz needs band 0 slower at 105 °C.

## Attempt 2: stronger band0 leg, ss only

Each cell carries three band legs beside its driven leg: 0.97 of the driven leg switched by band0, 2.4 switched by band1 and 0.98 switched in band 3 only, so the bands run at 1, 1.97, 3.4 and 5.35 times the driven leg. At ss band 1 must cover 400 MHz at 105 °C and 500 MHz at −40 °C, and it falls 3 MHz short at the top. The band0 leg was raised to 1.08 and the band 3 leg lowered to 0.87, so band 1 runs at 2.08 and band 3 keeps its 5.35, in a private copy of the section and end cell netlists (series switches and pmos legs scaled with them). The run is the temperature bench with its own three points at ss on the schematic (195 s CPU), and the bands bench at the ss corner, which is 105 °C (85 s CPU).

| ss | Band 1 at 105 °C | Band 1 at −40 °C | Misses at ss (row) |
|---|---|---|---|
| Present legs | 398.3 to 513.0 MHz | 316.6 to 496.9 MHz | 3 of 6 |
| band0 leg 1.08, band 3 leg 0.87 | 409.3 to 519.2 MHz | 327.8 to 503.6 MHz | 3 of 6 |

The bands bench at ss gave f_low_mhz 264.6, f_high_mhz 607.0 and overlap_pct 20.2 (bands 0 and 1 23.1 %, 1 and 2 26.5 %, 2 and 3 20.2 %), so the nominal row still holds there. ss 500 MHz kept at 105 °C now passes, because band 1 reaches 503.6 MHz cold, but ss 400 MHz kept at −40 °C now misses, because band 1 starts at 409.3 MHz hot. Band 1's span across temperature (its top at −40 °C over its bottom at 105 °C) fell from 1.248 to 1.230 as its current rose, and it needs 1.25 to hold both rates. No band0 leg gives band 1 both, so the gap at ss must be closed from band 2. With a count target of 136 the same curves give 2 misses at ss (400 MHz kept cold, 500 MHz kept cold). The run was stopped before tt and ff in favour of attempt 3.

## Attempt 3: weaker band1 leg

The gap at ss 500 MHz was closed from band 2 instead. The band1 leg went from 2.4 to 2.25 of the driven leg in a private copy of the section and end cell netlists (nmos leg W 9.6 to 9.0 µm, its series switch 4.8 to 4.5 µm, pmos leg 28.8 to 27.0 µm, its switch 14.4 to 13.5 µm), with the band0 and band 3 legs unchanged. Band 2 then runs at 3.25 and band 3 at 5.2 times the driven leg. The runs are the temperature bench with its own three points at each corner and the bands bench at each corner (tt at 27 °C, ss at 105 °C, ff at −40 °C), all on the schematic.

| Corner | Misses (row), present rule | Misses (row), target 136 | f_low_mhz | f_high_mhz | overlap_pct | CPU, temperature and bands runs |
|---|---|---|---|---|---|---|
| ss | 2 of 6 (400 MHz hot, 500 MHz hot) | 0 of 6 | 263.4 | 604.4 | 18.5 | 208 s and 87 s |
| tt | 1 of 6 (500 MHz cold) | 1 of 6 (500 MHz cold) | 298.3 | 808.1 | 30.3 | 214 s and 103 s |
| ff | 1 of 6 (400 MHz cold) | 1 of 6 (400 MHz cold) | 354.5 | 1091.0 | 41.5 | 270 s and 137 s |
| all | 4 of 18 | 2 of 18 | | | | |

The weaker band1 leg moves band 2 at ss to 493.2 to 566.3 MHz at 105 °C (from 500.7 to 570.7 MHz), so ss 500 MHz kept at −40 °C now passes with 6.8 MHz to spare. The top of the window at ss falls from 607.0 to 604.4 MHz and the overlap of bands 2 and 3 there from 20.2 to 18.5 %, so the nominal rows still hold. With the present rule ss 400 and 500 MHz kept at 105 °C still miss, because the rule keeps the lower band (band 0 at 400 MHz, band 1 at 500 MHz), whose top at −40 °C is 396.3 and 496.6 MHz. With a count target of 136 the same runs keep band 1 and band 2 there, and ss passes all six cases on the strict reading as well. At tt and ff the band1 leg changes little: tt 500 MHz kept at −40 °C (band 1, 519.9 to 666.7 MHz at 105 °C) and ff 400 MHz kept at −40 °C (band 0, 415.4 to 706.5 MHz at 105 °C) still miss, under either rule.

## Best result and what is left

The best result is 2 misses of 18, from the band1 leg at 2.25 together with a count target of 136 at vcal, evaluated offline on the runs of attempt 3 (3 on the strict reading). The leg change alone, as the bench runs it, gives 4 of 18 and keeps f_low_mhz, f_high_mhz and overlap_pct within their limits at tt, ss and ff. The target alone gives 3 of 18 on the present legs. The row is not met.

The two cases left need the low end of a band to move less with temperature, which neither lever gives:

- tt 500 MHz kept at −40 °C keeps band 1, whose count at vcal (148) is nearer 136 than band 0's (102), and band 1 starts at 520 MHz at 105 °C. A target of 125 or less keeps band 0 here, but ss 500 MHz kept at 105 °C needs 129 or more to keep band 2 (counts 120 and 137), so no single target holds both. A weaker band0 leg would bring band 1's low end at tt and 105 °C below 500 MHz with about 6 % less current at the bottom of the window. Going by the curves above it would also lower band 1's count at tt 600 MHz and −40 °C from 123 to about 120, so that a target of 136 keeps band 2, which starts at 648 MHz at 105 °C. This was not run.
- ff 400 MHz is below every band at 105 °C (band 0 starts at 415 MHz), so it needs a weaker driven leg or a window that reaches below 0.5 V at ff. Going by the curves above, a driven leg about 8 % weaker would move band 0's low end at ff and 105 °C to about 390 MHz. It also slows every other band unless the band legs grow to match, and it raises band 0's trim step. This was not run.

A die that leaves its band this way rails vctrl, the window monitor flags it and the logic moves the band and relocks. That path is meant to recover these cases in operation, but it was run on the model only and at no temperature extreme.

## On the rebuilt line bias

`make band-temperature` on commit 4f8b678 (the diode-fed rails of the line bias attempts, PMOS trim units at 0.42/0.65 µm, schematic, 528 CPU-s) misses none of the 18 cases. The rebuilt bias lowered every band's low end (band 0 at tt spans 249.5 to 516.8 MHz at −40 °C and 298.9 to 537.1 MHz at 105 °C), which is what the two cases left above needed. The thinnest cases are ss 600 MHz in band 3 (551.7 to 604.7 MHz at 105 °C kept at −40 °C, 528.7 to 604.5 MHz at −40 °C kept at 105 °C) and ss 400 MHz kept at −40 °C in band 1 (371.3 to 504.0 MHz at 105 °C).

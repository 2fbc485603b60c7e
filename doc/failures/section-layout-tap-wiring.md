# Drawn section rings at half its schematic's rate

## Seen

The first drawing of the section (layout/section.py) is clean in KLayout's and Magic's DRC decks and matches its schematic in LVS (164 devices, 17 ports). Its extracted ring misses section_ring_high at every corner.

| Corner | Schematic | Extracted | Limit |
|---|---|---|---|
| tt | 1706 MHz | 765 MHz | 1200 MHz |
| ss | 1272 MHz | 580 MHz | 1200 MHz |
| ff | 2317 MHz | 1027 MHz | 1200 MHz |

These are the section ring bench (benches/section.py) through `signoff sim`, in band 3 with vctrl at 1.2 V, trims at mid code, the next section held and a phase buffer with its 50 fF on each tap. The drawn section is 150.6 µm by 33.2 µm, against 46 µm by 12 µm in the floor plan. Magic's capacitance extraction gives each tap 24 to 28 fF of wiring and each cell input (a1 to a3) 16 to 17 fF, where the schematic carries 3 fF on each tap and nothing on the inputs.

## Cause

Every terminal is brought out on its own vertical (metal 1 from the nmos row, metal 3 from the pmos row) to one horizontal metal 2 track for its net in a channel between the two rows. The channel holds 42 tracks, so the pmos row sits about 18 µm above the nmos row, and each tap and each cell input collects four to seven verticals of that length. The rows are long because the 15 trim units of a cell are vertical-gate fingers at L = 1.3 µm (nmos) and L = 0.65 µm (pmos), and the band legs are separate folded devices. The cell pitch stays near 30 µm even with the trims and two of the pmos band legs in rows of their own beyond the rails. The three tap tracks are drawn over two cell pitches, the length that the ring-closing t3 needs, so that each tap sees the same wire.

A simpler deck (the same buffer on the three taps, the next section not held) placed the loss on the taps and the cell inputs alone. The extracted section ran there at 749 MHz at tt, at 1130 MHz with the taps' wiring capacitance removed, at 1040 MHz with the inputs' removed and at 1670 MHz with both removed. The wiring on the starved nodes and on the bias rails made no visible difference.

## Fix

The core of each cell (input switches, core inverter, hold pull-down and ring-output gate) has to be drawn with its nmos and pmos facing each other a few µm apart, the input node on local interconnect and the tap on a single metal 2 run along the row, as the floor plan places them. The budget is tight, because the schematic with its 3 fF taps keeps only 6 % of margin at ss. The legs can stay in rows of their own, since their wiring lands on the starved nodes. Trim units with horizontal gates, stacked two or three high, would bring the cell pitch towards 12 µm. This second drawing has not been made.

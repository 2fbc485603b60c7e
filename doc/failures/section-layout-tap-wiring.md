# Drawn section rings at half its schematic's rate

## Seen

The drawing of the section (layout/section.py) is clean in KLayout's and Magic's DRC decks and matches its schematic in LVS (164 devices, 17 ports), but its extracted ring misses section_ring_high at every corner.

| Corner | Schematic | First drawing | Cores side by side | Limit |
|---|---|---|---|---|
| tt | 1706 MHz | 765 MHz | 883 MHz | 1200 MHz |
| ss | 1272 MHz | 580 MHz | 666 MHz | 1200 MHz |
| ff | 2317 MHz | 1027 MHz | 1190 MHz | 1200 MHz |

The figures come from the section ring bench (benches/section.py) through `signoff sim`, in band 3 with vctrl at 1.2 V, trims at mid code, the next section held and a phase buffer with its 50 fF on each tap. The first drawing placed each cell whole, one after the other (150.6 µm by 33.2 µm). The present one places the three cores side by side at the left end, under a pmos row of their own, with the control and the three cells' legs to their right (201.6 µm by 35.1 µm). The floor plan allows 46 µm by 12 µm.

Magic's capacitance extraction of the present drawing gives each tap 16 to 20 fF of wiring and each cell input (a1 to a3) 12 to 13 fF. The schematic carries 3 fF on each tap and nothing on the inputs.

## Cause

Every terminal is brought out on its own vertical (metal 1 from an nmos row, metal 3 from a pmos row) to one horizontal metal 2 track for its net. In the cores the channel holds 27 tracks, so their pmos row starts about 10 µm above their nmos row, and each tap and each cell input collects seven or eight verticals of several µm. The three tap tracks run over two core pitches (33 µm), the length that the ring-closing t3 needs, so that each tap sees the same wire. The rest of the section is long because the 15 trim units of a cell are vertical-gate fingers at L = 1.3 µm (nmos) and L = 0.65 µm (pmos) and the band legs are separate folded devices.

A simpler deck run on the first drawing (the same buffer on the three taps, the next section not held) placed the loss on the taps and the cell inputs alone. The extracted section ran there at 749 MHz at tt, at 1130 MHz with the taps' wiring capacitance removed, at 1040 MHz with the inputs' removed and at 1670 MHz with both removed. The wiring on the starved nodes and on the bias rails made no visible difference, and it grew with the move of the cores without slowing the ring.

## Fix

The core of each cell (input switches, core inverter, hold pull-down and ring-output gate) has to be drawn with its nmos and pmos facing each other a few µm apart, the input node on local interconnect and the tap on a single metal 2 run, as the floor plan places them. The budget is tight, because the schematic with its 3 fF taps keeps only 6 % of margin at ss. The legs can stay in rows of their own, since their wiring lands on the starved nodes. Trim units with horizontal gates, stacked two or three high, would bring the cell pitch towards the floor plan's 12 µm. This drawing has not been made.

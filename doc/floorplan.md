# Line floor plan

The line is placed as one row, with cell0 at the left, the four sections in order and cell13 at the right. linebias sits at the left end beside cell0, next to the pump and the loop filter, and the ring gate (two NOR2, a NAND2 and the ringclk inverter) sits in the middle of the row between section 1 and section 2. The twelve phase buffers form a second row directly above the taps they serve, and the four lanes lie above the buffers, side by side along the line.

## Section

A section is 46 µm long and 12 µm high. Its three cells are abutted along the row, 12 µm apart, each with the NMOS legs in the lower half and the PMOS legs in the upper half, the core inverter and its input switches between them. The band switches sit at the starved nodes, next to their legs, and the trim legs sit beside them with no switch. The control inverters, the band 3 decode, the input select, the band and trim gate switches, the three ring-output gates with their first inverters and the rout driver take the remaining 10 µm at the section's left end. vbn and vbp run the whole row on metal 2 over the NMOS and PMOS legs, 1 µm wide, and the gate lines of the band and trim legs run beside them over the three cells of a section.

| Item | Size |
|---|---|
| cell pitch | 12 µm |
| section | 46 µm × 12 µm |
| endcell | 14 µm × 12 µm |
| line row with linebias | 240 µm |
| buffer row above the taps | 10 µm |

## Wire capacitance

The figures below use 0.2 fF/µm for local metal 1 and metal 2 among dense neighbours, 0.1 fF/µm for the 1 µm wide bias rails (mostly area to the substrate and fringe) and 0.15 fF/µm for metal 3 and metal 4 in the long runs. The estimates stay in the schematics until the section is drawn and extracted.

| Net | Route | Length | Capacitance |
|---|---|---|---|
| tap t1 to t12, lin, t13 | cell to next cell (12 µm), up to its buffer (6 µm), to the PFD-sized input and ring gate (2 µm) | 20 µm | 4 fF |
| vbn, vbp | along the row from linebias | 240 µm | 24 fF each |
| vctrl | loop filter to linebias | 50 µm | 8 fF |
| rout0 to rout3 | section to the ring gate in the middle of the row | up to 90 µm | 14 fF each |
| ringclk | ring gate to the counter | 60 µm | 9 fF |
| p0 to p11 | buffer to the lane row (30 µm) and along four lanes of 40 µm | 190 µm | 29 fF each |

The phase wires are part of the 50 fF that each phase buffer drives, and they are placed in the top level rather than in the line. The taps carry their estimate inside the section and endcell netlists, and the bias rails, vctrl, the ring outputs and ringclk carry theirs in the line netlist.

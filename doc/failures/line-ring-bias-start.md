# Ring-mode bias invisible to the cell bench

A cut of the line bias's floor current while the line calibrates was first driven from the ring inputs, so that the bias fell as soon as a section started to ring. benches/cell.py starts each ring from the operating point of the quiet line and measures it about 1.3 ns later, while vbn and vbp settle with a time constant of about 10 ns. The ring half periods therefore came out as before (466.9 ps against 467.3 ps at tt, vctrl = 0.5 V, schematic), although the circuit did cut the current.

For the experiment the cut was taken from a separate signal that is low for the whole calibration, set in a private copy of the bench before the operating point of every ring run, so the rails start at their ring-mode values. A ring that runs slower also needs more time to settle, and its window moved from 0.9 ns to 1.7 ns after the start. If the cut is kept, the cell and spacing benches must start their rings from the calibration state in the same way.

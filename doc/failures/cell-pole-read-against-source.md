# Rail pole read against the cell bench's source

The cell bench drives vctrl from an AC source through its hold switch (a 20 µm transmission gate), with the loop filter and the gates of linebias on vctrl, and it read the −3 dB points of vbn and vbp against that source. With one plate of 0.64 pF on vctrl the source and vctrl agreed well above the rails' pole. With the band-switched loop filter the bench's band 1 leaves about 0.35 pF of plate on vctrl, and the sign-off run of commit 2d5929b read 71.2 MHz at ss against the 72 MHz row (72.6 MHz on the single plate in the run of commit eb0cec5).

Cause: the figure included vctrl's own response to the source behind the hold switch, which moved with the capacitance on vctrl. What sets that response was not traced further. The row is the pole of vctrl to the rails, so the source has no place in it.

Fix: the bench reads each rail against vctrl itself (vdb(vbp) − vdb(vctrl)). Schematic, cell bench run alone on the commit after the sign-off run: 83.8, 74.6 and 75.6 MHz at tt, ss and ff, against 81.7, 71.2 and 75.5 MHz read against the source.

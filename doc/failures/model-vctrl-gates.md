# Model fit: vctrl capacitance read from the MIM alone

The fit took the loop capacitance from an AC run of the lf subcircuit by itself. With the MIM cut to one plate of about 0.38 pF, the gates of linebias and the pump's output on vctrl add about 0.06 pF, so the model's loop gain a cycle came out about 15 % high. The fit now drives vctrl at vcal with linebias, the idle pump and the MIM on it and reads the capacitance of the whole node, and it logs the MIM alone beside it.

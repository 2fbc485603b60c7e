# Behavioural loop lost its operating point

In an open-loop check of the behavioural line (pump current zero) vctrl started at 0 V instead of the preset 0.65 V, so the line delay was 2.85 ns, not 2.2 ns. The log showed a singular matrix, failed gmin and source stepping, and ngspice went on from a transient operating point without an error.

vctrl had no DC path except through `.ic`, and the cells' rail limiters (tanh of the distance to the rail) are flat at the all-zero first guess, so the Jacobian was singular on every line node.

vctrl is now held by a preset conductance that is switched off when the reference starts, as the pump's `preset` does in the circuit, and a `.nodeset` gives the line its resting levels. The operating point converges directly and the log is free of warnings.

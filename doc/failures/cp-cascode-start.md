# Pump mirrors stuck off after bias_en

The first cascoded pump took the gate of its nmos cascodes from a diode fed by a pmos copy of the source mirror. In a DC sweep the mirrors found their working point, but in the start-up transient from bias_en (tt) icp from linebias met a cascode whose gate was still at 0.2 V, no current reached the source mirror, and so nothing raised the cascode gate. icp read 0.1 nA at the end of a 140 ns run.

The cascode gate now comes from icp itself. icp enters at the cascode gates and drops across a res_high_po resistor of about 10 kohm to the mirror gates, so the cascode bias exists whenever icp flows and needs no branch of its own. The source side takes its cascode gate from an nmos copy of the sink mirror, which depends only on icp. The pump's nodes now settle within about 10 ns of icp.

# Model plant: time stopped with the reference

The plant advanced its clock only while the reference ran. With the reference lost, the line's last edge never reached the PFD, the missing-edge guard never tripped and the ring counter held its count, so the logic's testbench raised reflost and added ring edges itself. The plant now advances 8 T on every call whether or not clk8 runs. A ring selected under bias keeps the counter running, and the PFD's guard trips from the netlist's own timing, so the testbench only starts and stops the reference.

# PFD width error after shrinking its output stages

Once the pump squared its own control lines, the PFD's last output stages were cut to minimum to save power. The up and down widths at zero offset then differed by 12.5 ps at tt (from 1.3 ps), because the weak latches across each complementary pair now pulled the pass-gate side later than the inverter side.

The output stages are back at twice minimum, which restores 1.3 ps.

# Model fit: PFD reset pulse read from a PFD held in reset

The model's PFD deck held `en` high from the operating point. The missing-edge flop then settled either way at the operating point, and with the line's new bias netlists it came up set, so `reflost` held both phase flops in reset and the deck saw no up or dn pulse at all. The deck now raises `en` 0.2 ns into the run, as the logic does, so the flop starts cleared and the first reference edge is discarded by the arming flop as in the IP.

# Logic: reflost never cleared once the guard watched the reference

The logic restarted the loop from preset on reflost and counted on pfd_en falling to clear it. The PFD's guard now times the free-running reference and its flop is cleared by bias_en, which the logic held high through every restart. Against the model's plant fitted on that PFD, a lost reference made the loop restart on reflost every cycle, and a loss during calibration restarted the band search without end (reference_loss_in_lock, reference_loss_in_band_search and reference_loss_in_trim_search failed). The logic now leaves lock or calibration for the bias state on reflost and drops bias_en and obuf_en for one cycle, which clears the flop, then waits the settling count again before preset.

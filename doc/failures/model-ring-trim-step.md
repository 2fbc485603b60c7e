# Model fit: trim steps inside one ring run

The fit stepped the trim code inside one long ring transient and skipped 0.5 ns after each step. In the new section the trim legs stay on the starved nodes and only their gates switch, so a step moves charge onto the shared vbn and vbp rails, which settle with the bias pole's time constant of about 12 ns. The ring then lost an edge after the step from code 0 to code 15 and read code 15 slower than code 8, so no trim weight came out positive. Each code now gets its own run from the operating point.

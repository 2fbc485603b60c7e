# Model: phase-step run too short for a ringing loop

The loop bandwidth was read from a phase-step response of 30 over the loop gain cycles, at least 64. With the vctrl-to-bias pole below the loop bandwidth the response rings for a few hundred cycles, so at ff, and at tt with a smaller MIM, the run ended before it settled and no bandwidth was given. The run is now lengthened fourfold until the response settles, up to 4000 cycles, and only a loop that rings on past that is refused.

# Slow static sweeps of the band-switched pump

With the band slices, the cp bench's static run (four states in each of four bands, 15 points of vctrl each) took 146 to 319 CPU-s a corner against 6 to 14 s before, and the model fit's pump sweeps (nine sweeps of 19 points) 40 to 197 CPU-s against 5.7 s. Nearly every point of every sweep fell back to dynamic gmin stepping.

The netlist has no floating gate or switch node in any band. An idle slice's mirror gates are held at the rail through their off switches, its switch nodes are held on the amplifier's output through the dump-side gates, and its mid nodes follow the switch nodes through the cascodes. The only nodes that lose their DC path in some band are the inner nodes of series gates (the NAND and NOR stacks of the gated drivers and the series select of the band3 slice's mirror gates), which drive no gate.

Cause: the fallback comes from the simulator's HSPICE compatibility mode (ngbehavior=hsa, set by the benches and by signoff). In a copy of the band-1 sweep with the up state on, the sweep took 2867 Newton iterations with gmin stepping at 13 of 15 points, and 408 iterations with gmin stepping at the first point only when hsa was left out. Steps of 5 mV fell back at every point as well, so the step size is not the cause. The pump before the slices fell back at 5 of 15 points, at a third of the cost a point. Relaxing reltol, vntol or abstol, raising itl2, or a nodeset taken from another state or band did not help. A nodeset of every pump node at the solution of the same state and band removed the fallback, but such a nodeset differs for each state, band and corner. The mode is set for the whole flow (the benches' start-up file and signoff's own), so the pump's decks cannot leave it out.

Fix: the static deck of the cp bench and the model fit's pump deck set `.options noopiter`, so each point goes straight to gmin stepping without first spending the iteration limit on a Newton run that fails. The currents are unchanged to 1e-13 A. In the band-1 copy the up sweep took 1597 iterations instead of 2867 and the idle sweep 5075 instead of 6207, and the model fit's pump deck at tt 21865 instead of 24712.

Results at tt, schematic, cp bench run before and after on this branch, one at a time beside one other run: the static run took 103.1 CPU-s against 163.4 and the whole bench 361 against 461. Every printed line is the same except mismatch_pct, 0.633804 against 0.633784, which is within the convergence tolerance of two gmin-stepped solutions (2e-5 of a percent of about 100 µA). The model bench's pump fit at tt took 48.4 CPU-s. The pump's transient runs (two start runs of about 100 CPU-s each, two charge runs of about 23 s) are not changed and scale with the slices' device count, so the bench stays far above its cost before the slices.

The amplifier output shares added later to the band slices (see Band 3 pump losing its charge below the window at ss) raised the static run again, to 209 CPU-s at tt, 126 at ss and 397 at ff, and the model bench's pump fit at tt to 102 CPU-s, so neither is near its cost before the slices.

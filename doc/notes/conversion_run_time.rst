Run time of the 128-cycle conversion
====================================

The first 128-cycle fast conversion at tt ran past its 20-minute limit.
A profile of the timepoints showed about 300 of them at each clock edge, in four bursts of 60 to 80 that follow the clock through the level shifters, the non-overlap chains and the switch gates, against about 50 for the rest of a 1 us cycle.
Only the nodes that the measures read are saved, so the cost is in the step control on the switching edges and not in the output.

Trapezoidal integration takes about a quarter fewer timepoints than gear on this netlist and brought the tt run to about 19 minutes on a loaded machine.
Raising ``reltol`` to 1e-3 took 40% more off, but with either method the npn13G2 thermal node of the PTAT core then stopped the run with 'timestep too small' after 58 to 113 us, so the decks keep ``reltol=1e-4``.
The conversion is over the plan's 10-minute budget. The next step is to shorten the delay chains of the switch driver, whose RC-delayed gates switch slowly and take most of the timepoints.

The figures in this note come from conversion_fast runs on the schematic.

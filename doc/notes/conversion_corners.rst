Fast conversion at the corners
==============================

The 128-cycle fast conversion meets its row at tt (1.58 counts), but gives no figure at the other two corners yet.
At fast_hot ngspice stopped with 'timestep too small' on the clock source 121 us into the 215 us run, the same failure that the standard-cell logic showed on its clock node.
At slow_cold the run did not finish within its 40-minute limit, against about 19 minutes at tt.

Both come back to the step control on the switching edges. Two fixes are to be tried with the corner work: the switch driver's delay chains with faster gate edges, which cuts the timepoints, and the clock fed to the macro through a kit buffer behind a bridge, which removed the same failure in the supply bench.

The figures in this note come from conversion_fast runs on the schematic.

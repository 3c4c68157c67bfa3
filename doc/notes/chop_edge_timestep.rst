Chop edge and the PTAT core's npn13G2
=====================================

The first leakage_drift run at fast_hot stopped with 'timestep too small' at the chop change, in
the npn13G2 of the PTAT core. The chop gates swing 3.3 V, and the input chopper's wells, gates and
diffusions couple that step into vcm and through it into the core. With a 10 ns edge on the source
ahead of the chop buffer, ngspice could not step past it. With a 100 ns edge the run completes, and
the buffer's two hv inverters still give chop_hv and chop_hv_b edges of a few nanoseconds.

The figures in this note come from leakage_drift runs on the schematic.

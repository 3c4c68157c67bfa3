Rounding in the leakage bench
=============================

The first leakage bench held vg at 1.4 V against a ground at vss and read 3 to 70 fA, with values
that changed when a device that was off was removed. Each cap_cmim unit has a 55 mOhm series
resistor, and rounding of the node voltages at 1.4 V across sixteen of them on vg amounts to tens of
femtoamperes. The bench now takes vcm as its reference node and puts vss at -1.4 V. vg then sits at
0 V, and the readings agree with the device currents (0.15 fA in every state at fast_hot).

The figures in this note come from sc_leakage runs on the schematic.

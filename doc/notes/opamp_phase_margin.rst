Op-amp phase margin with Rz at 1/gm2
====================================

With Rz set to exactly 1/gm2 in fast mode, the first sized op-amp gave a fast-mode phase margin at
beta = 1 of 60.0 degrees at tt and 58.1 degrees at fast_hot, against the specification's 60. The
program's own model of the rounded design predicted 62 degrees. It leaves out the tail-node pole and
the parasitics of Rz, and the 1 degree held back for rounding did not cover the difference.

The program now requires Rz gm2 of at least 2 in fast mode. The zero then sits in the left half-plane
near the output pole, and its phase lead is not counted by the program, so it stays a margin. The
fast-mode margin rose to 66.9 degrees at tt, 68.4 at slow_cold and 64.0 at fast_hot, for about 3 uA
more in fast mode.

The figures in this note come from opamp_ac runs on the schematic.

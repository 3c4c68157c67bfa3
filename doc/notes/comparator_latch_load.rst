Comparator hysteresis from the set-reset latch
==============================================

The first comparator drove the NAND set-reset latch straight from the StrongARM outputs. With a
1 mV input it always repeated its previous decision. The latch gate on each output sees a different
load depending on the state held, because the series NMOS below it is either on or off, and that
difference outweighed 1 mV. Each StrongARM output now drives its own inverter, and the inverter pair
drives the latch, so both outputs see the same load in every state.

The decision bench also gave the two inputs different source capacitance at first. Kickback from the
input pair then moved the smaller node more and added an offset of several millivolts. Both inputs
now have the same source impedance in the bench.

The figures in this note come from comparator_decision runs on the schematic.

Double clock edges through the logic bridge
===========================================

The first d_cosim run of the conversion control counted 109 cycles of ``run`` where 128 were expected, and the bias wait ended early.
The input ``adc_bridge`` had ``in_low=0.4`` and ``in_high=0.8``, so each clock ramp passed through X on its way from 0 to 1.
Verilog takes both 0 to X and X to 1 as rising edges, so the logic saw many clock edges twice.

The bridge now has a single threshold at 0.6 V (``in_low = in_high``), which never produces X.

The figures in this note come from a d_cosim run of the compiled logic alone.

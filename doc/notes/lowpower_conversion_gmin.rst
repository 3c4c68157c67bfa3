Low-power conversion with the drawn op-amp
==========================================

With the op-amp drawn and extracted, the 128-cycle low-power conversion at tt stopped with 'timestep too small' every time, while the fast conversion ran at all three corners.
The stop fell in an npn13G2 of the PTAT core or in a switch-driver node, either in the supply ramp (2.7 to 3.8 us) or on the clock edge two cycles after ``run`` rose (315 us).
A run that wrote out vint, vg, vcm, iref_op and pbias up to the stop showed every node at its working value, so the circuit itself does nothing unusual there.

We tried, each on one run of conversion_lowpower at tt:

- KLU with a 5 us ramp, as in the fast deck: stop at 2.7 us.
- KLU with a 10 us ramp: stop at 3.8 us.
- The default solver, with a 5 us or a 10 us ramp, and with steps of at most 1 us: stop at 315 us.
- KLU with gmin back at the kit's 1e-12: the run completes, 0.565 counts against 44.44, analog error 0.084 count.

The fast deck raised gmin to 1e-11 for the PTAT core's start-up at fast_hot under KLU.
The low-power row runs at tt alone, so its deck now keeps the kit's gmin.

A 10 us ramp also released ``rst_n`` (at 3 us) while the host supply of the clock buffer was still below the logic's threshold, and at fast_hot the conversion then never started.
The decks keep the 5 us ramp.

The figures in this note come from conversion_lowpower and conversion_fast runs with the drawn op-amp and sc_network extracted.

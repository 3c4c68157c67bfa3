Operating point of the model's DC block runs
============================================

The first DC deck of model_trim held the front end and the op-amp, with the integrator's capacitor network in its reset state, and swept temperature from -40 C and the supply from 2.97 V.
It took 112 to 125 CPU seconds, and most of the operating points went through gmin stepping, source stepping and the transient fallback.
At tt with mismatch one sweep then stopped with 'timestep too small' on a PTAT core transistor at 2.97 V and -40 C, so no value came out.
Nodesets taken from the end of a supply ramp did not help, because ngspice starts every operating point of a ``dc temp`` sweep from the nodesets again rather than from the point before.

We found that Newton converges in a few iterations only near the voltages that its nodesets give, and that those move with temperature, with the chop state (the chopper gates) and with the mode (the op-amp's own ``fast_b`` and ``g2s``).
The DC runs are now split:

- The front end runs alone with ptat_core, its iref_op loaded by a device of the size of the op-amp's bias diode, and every sweep starts at 3.3 V and at the corner's own temperature. It takes 2.5 CPU seconds.
- The op-amp offset runs on the circuit of opamp_offset at four temperatures. Each case starts Newton from the core voltages that the front-end run found at that temperature, and from the chop and mode levels of its own gates. It takes 14 CPU seconds.

A few cases still pass through gmin stepping, and none reaches the transient fallback at tt.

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

False operating points of the offset run at -40 C
-------------------------------------------------

In the CI run of fcc10ed, 9 of the 10 slow_cold samples of model_trim gave a low-power offset at -40 C whose mean over the two chop states was +0.64 to +0.72 mV, against +0.01 to +0.03 mV at 25, 85 and 125 C and in fast mode.
The chopper cancels only the part that changes sign with ``chop``, so that mean stayed in the model, and it was the worst point of every slow_cold sample (2.99 C after trim for sample 1).

Probed on slow_cold sample 1 (design runs in the offset run's own circuit):

- The first stage was in order: x1 sat 4.8 mV above the mirror's gate, the first stage's gain was 154 and the whole gain 20,500, so the systematic offset is 0.03 mV.
- A ``dc temp`` sweep from -30 C down found other solutions at -40 C, with the mean of the two chop states at 0.03 mV, and the operating point jumped between branches from one degree to the next (0.84 mV at -39 C, 0.17 mV at -38 C in chop low).
- Every -40 C case had reached its operating point through ngspice's transient fallback after gmin and source stepping failed. In that point vcm stood 0.76 mV from where the core holds it while the op-amp's output had not followed.
- A transient of 400 us from that operating point moved the offset in chop low from 0.841 to 0.184 mV within 10 us, and it stayed there within 1 nV. Forcing the op-amp's floating node ``nf`` (the fast-mode bias mirror's source, open in low-power mode) to 0.3, 0.61 or 1.8 V moved the offset by less than 0.1 uV, so that node is not the cause.

The fallback's end state was not a DC solution of the circuit. The offset run now reads each offset after 30 us of transient from the operating point, and the run fails if the offset at 20 us and at 30 us differ by more than 2 uV.

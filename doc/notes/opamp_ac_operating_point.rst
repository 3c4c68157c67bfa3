Operating point of the loop-gain bench with the reset switch open
=================================================================

With the op-amp biased by its own PTAT core and loaded by sc_network, and the reset switch gate at
vdda as in the integrator, the operating point failed in the hold and phase-2 states. Dynamic and
true gmin stepping and source stepping all failed, and the transient fallback stopped with
'timestep too small' after the npn13G2 self-heating reported NaN. With the reset switch open,
nothing but leakage reaches vg at DC, so the loop has no DC solution off the rails.

Each loop now has an rhigh resistor of about 15 MOhm from the output plate to vg. Its pole with
C_int lies near 7 kHz, two decades below the lowest unity-gain frequency (0.5 MHz in a low-power
PTAT phase 2). A minimum hv PMOS with its gate at vcm was tried first and did not converge. Nodesets
on the PTAT core, the front end and the bottom plates complete the fix at tt and fast_hot, where the
operating point is reached by true gmin stepping and no run prints 'Transient op'.

The fix is not complete. At slow_cold every stepping method fails, the transient fallback starts,
and the run did not finish within 30 minutes. Each of the sixteen loops alone converges by plain
Newton, and so do some pairs, but the hold and VBE phase-2 loops together need gmin stepping at tt
(or itl1 raised to 400), and all sixteen need it everywhere. Giving each loop its own supply and gate
resistors did not help, nor did itl1 = 1000 with gmin = 1e-15. The tt run takes 773 s and the fast_hot
run 309 s of CPU time, most of it in the operating point.

The figures in this note come from opamp_ac runs on the schematic.

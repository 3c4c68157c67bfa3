GIDL through the open reset switch at 125 C
===========================================

In the loop-gain bench at fast_hot, the PTAT phase-2 state in low-power mode found no unity-gain
crossing. Its DC output sat at 2.03 V instead of vcm. The reset switch, an hv PMOS with its gate at
vdda and its n-well at vcm, draws gate-induced drain leakage from the virtual ground at 125 C, and the
op-amp has to push the output 0.6 V away to return that current through the open channel.

Outside reset, the bench now holds the reset switch gate at vcm. The switch is then a high
resistance whose pole lies below 10 kHz, which keeps the closed-loop operating point and leaves the
loop gain near crossover unchanged. The same leakage acts on the integrator, where the reset switch
gate is at vdda between resets, so the integrator's leakage run at fast_hot must include it.

The figures in this note come from opamp_ac runs on the schematic.

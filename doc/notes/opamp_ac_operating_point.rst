Operating point of the loop-gain bench
======================================

The loop-gain bench runs one loop, with the op-amp biased by its own PTAT core and loaded by
sc_network, and sets it to each integrator state, chop state and mode in turn by altering the gate
sources. Each case has one ``op`` and two ``ac`` runs. With the reset switch open nothing but leakage
reaches vg at DC, so an rhigh resistor of about 15 MOhm runs from the output plate to vg. Its pole
with C_int lies near 7 kHz, two decades below the lowest unity-gain frequency. A minimum hv PMOS with
its gate at vcm was tried first and did not converge.

Corner nodesets
---------------

The nodesets hold tt values. At slow_cold they lie up to 0.33 V from the working point (vbe_hi 0.72 V
against 0.80 V, pbias 1.9 V against 1.64 V, the PTAT core's y and z 3.2 V against 2.9 V). From there
Newton, both gmin steppings and source stepping failed in most cases, and the npn13G2 self-heating
reported NaN. Whether a case converged depended on the vector left by the analyses before it, so
the failures moved between cases as the run order changed.

The bench therefore solves the hold state with chop low from the tt nodesets first, which converges
at every corner. Each nodeset is a parameter, and the bench moves it to that solution with
``alterparam`` and parses the circuit again with ``reset``. Every case then starts Newton at its own
corner. With the slow_cold solution as nodesets, plain Newton converged in the two cases tried alone
(the hold state with chop high and the reset state with chop low), which had failed before.

The op-amp has no fault in the chop-high state at slow_cold. In that state the transient fallback,
and now Newton, give the input gates at their levels (g1a at vcm within 0.2 µV), d1b as the
mirror diode at 0.729 V, d1a driving the second stage at 0.724 V and the output within 0.06 mV of
vcm. The op-amp's own nodesets set d1a, d1b, mg and x1 to one value, so they suit both chop states.

State selection
---------------

Nutmeg's ``if`` compares numbers only. A test such as ``if $state = 'reset'`` was never true, so
every state ran as the hold state and the open-loop figures were never measured. The bench compares
the state names with ``strcmp``. The 137 mV output error seen earlier at slow_cold came from the
transient fallback in a hold case, not in the reset state.

Results
-------

The figures come from opamp_ac runs on the schematic. No run printed 'Transient op'. At tt and
slow_cold every case converges by plain Newton. At fast_hot true gmin stepping is needed in 19 of
the 49 operating points (each ``ac`` run solves its own).

========== ========= ============== ========= ============= ============ ========
Corner     GBW, fast GBW, low power PM, fast  PM, low power Output error CPU time
========== ========= ============== ========= ============= ============ ========
tt         11.4 MHz  1.20 MHz       69.3 deg  67.1 deg      0.059 mV     5 s
slow_cold  9.2 MHz   0.97 MHz       70.5 deg  68.1 deg      0.051 mV     6 s
fast_hot   13.6 MHz  1.44 MHz       66.6 deg  65.5 deg      0.115 mV     42 s
========== ========= ============== ========= ============= ============ ========

The lowest phase margin is in the reset state at every corner.

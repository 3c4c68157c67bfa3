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

The bench therefore solves the hold state with chop low from the tt nodesets first, which converged
at every corner on the schematic. Each nodeset is a parameter, and the bench moves it to that solution with
``alterparam`` and parses the circuit again with ``reset``. Every case then starts Newton at its own
corner. With the slow_cold solution as nodesets, plain Newton converged in the two cases tried alone
(the hold state with chop high and the reset state with chop low), which had failed before.

The op-amp has no fault in the chop-high state at slow_cold. In that state the transient fallback,
and now Newton, give the input gates at their levels (g1a at vcm within 0.2 µV), d1b as the
mirror diode at 0.729 V, d1a driving the second stage at 0.724 V and the output within 0.06 mV of
vcm. The op-amp's own nodesets set d1a, d1b, mg and x1 to one value, so they suit both chop states.

Drawn op-amp at slow_cold
-------------------------

On the extracted op-amp at slow_cold the first solve still failed Newton, both gmin steppings and
source stepping, and came through the transient fallback. Its vector was not settled: the output
lay at 1.4345 V with vcm at 1.2910 V, because the servo's pole near 7 kHz is far slower than the
fallback's run. The later cases converged from nodesets taken from it, so their figures stood, but
only by chance.

The nodes that sit a fixed drop below vdda (the tail, pb, pbias and the PTAT core's y and z) now
have nodesets that follow ``{vdd}``, with the tt values at 3.3 V. From those the first solve at
slow_cold converges after dynamic gmin stepping and gives the output within 0.02 mV of vcm.

Resizing the op-amp (see the note on the GBW floor) added the M2 segment's gate g2s and the mode
inverter's output fast_b. They get nodesets of 0 in fast mode and of x1 and vdda in low-power mode.
At tt on the schematic the fast reset state with chop low then fell back to a transient, and the
cases after it converged from its vector with the output up to 0.8 mV from vcm. Two changes mend
that. Each case is parsed afresh with ``reset``, so that it starts from the nodesets and never from
the case before it, and ``itl1`` is raised to 1000 Newton iterations. Starting that case from the
converged hold state, or making the reset state the first solve, did not help.

State selection
---------------

Nutmeg's ``if`` compares numbers only. A test such as ``if $state = 'reset'`` was never true, so
every state ran as the hold state and the open-loop figures were never measured. The bench compares
the state names with ``strcmp``. The 137 mV output error seen earlier at slow_cold came from the
transient fallback in a hold case, not in the reset state.

Results
-------

The figures come from opamp_ac runs on the extracted op-amp of the resized design, with the
schematic in brackets. No run printed 'Transient op'. At tt every operating point converges by
plain Newton, at slow_cold the first solve needs dynamic gmin stepping, and at fast_hot it needs
true gmin stepping.

========== ================= ================= =========== ============= ============ ===========
Corner     GBW, fast         GBW, low power    PM, fast    PM, low power Output error CPU time
========== ================= ================= =========== ============= ============ ===========
tt         11.92 (12.17) MHz 1.247 (1.267) MHz 66.3 (71.9) 64.2 (69.0)   0.003 mV     15 s
slow_cold  9.64 (9.82) MHz   1.007 (1.023) MHz 67.6 (72.9) 65.4 (69.8)   0.021 mV     17 s (7 s)
fast_hot   14.26 (14.58) MHz 1.499 (1.526) MHz 63.5 (69.5) 62.4 (67.5)   0.026 mV     21 s (9 s)
========== ================= ================= =========== ============= ============ ===========

The lowest phase margin is in the reset state at every corner.

First x1 across destroy
-----------------------

When the low-power M2 segment came in, the bench kept the first solution's x1 as a vector and
seeded the segment's gate with it after ``destroy all``, which drops every vector. ngspice then
stopped with 'Wrong format in line alterparam ns_g2s=' at every corner, so the first merged copy
gave no figure at all. The value is now kept as a control variable (``set``), which ``destroy``
leaves alone.

Seed from a supply ramp
-----------------------

In the first full CI run with the resized op-amp, the planted compensation fault (10 of the 25 Cc
units) failed to run opamp_ac at slow_cold. From the fixed tt nodesets, Newton, gmin stepping,
source stepping and the transient fallback all failed on the first solve, so no nodeset could be
moved and the fault's row gave no value. The same first solve had converged on the unfaulted
netlist, and at the slow_cold_high crossing it had come through the transient fallback. A netlist
whose DC equations differ only in capacitance thus decided whether the bench ran, which marks the
fixed starting point as marginal at the cold corners.

More gmin and source steps (100 of each), the reset state as the first solve, and a longer transient
fallback with a supply ramp (optran) each failed the same way. The bench now powers the loop up in a
transient run with ``uic``, the supplies ramping over 5 us, and takes every nodeset from the state
40 us later. With that seed no case falls back to a transient operating point at tt, slow_cold,
fast_hot or the four crossings, with or without the fault, and the unfaulted figures agree with those
above to four digits. The fault gives 41.9, 43.7 and 38.5 degrees fast at tt, slow_cold and
fast_hot.

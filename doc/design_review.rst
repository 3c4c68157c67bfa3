Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan.
Each finding below was fixed in the plan before design started.
The table keeps, for each finding, the test or run that covers it in this project and what that run gave.
"Not run yet" names the part of the work that will run it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR1
     - Integrator settling budgeted only at tt with a 50% clock; at 60% duty and 5 MHz the PTAT charge lost 1.8%, moving the reading by 1 to 6 K with duty, mode and corner.
     - high
     - Clock duty 45 to 55%, C_int = 16Cu, Iu = 1 uA, VBE at the 8 uA node, GBW floors of 8 and 0.8 MHz at every corner, trim stored per mode.
     - Not run yet: conversion_fast at slow_cold with 45% and 55% duty and the integrator step-ratio run come with the corner work.
   * - DR2
     - The comparator fired on the clock edge that ends phase 2, so ``sel`` could flip while a phase-2 switch was still closed; ``run`` and ``int_rst`` raced the same edge.
     - high
     - Comparator clocked from the non-overlapped phase 1; ``run`` and ``int_rst`` retimed in the 3.3 V domain; the unselected branch holds its phase-1 state.
     - switch_timing (design run, schematic): the shortest time from the last phase-2 switch opening to a change of ``sel``, ``run_hv`` or ``int_rst_hv`` is 21.7 ns at tt, 25.5 ns at slow_cold and 19.0 ns at fast_hot, against 5 ns. Met. The same figure inside conversion_fast is not measured yet.
   * - DR3
     - Phase margin set at beta = 0.75, while the integrator holds at 0.84 to 0.94 and resets at beta = 1, where the margin fell to 52 to 57 degrees.
     - medium
     - The geometric program and opamp_ac take beta = 1 and every integrator state; the row takes the lowest margin.
     - opamp_ac at every corner, both modes (schematic): the lowest margin is at beta = 1 in every case, 66.9, 68.4 and 64.0 degrees fast and 67.3, 68.1 and 66.1 degrees low-power at tt, slow_cold and fast_hot. Met.
   * - DR4
     - NMOS junction leakage on the virtual ground at 125 C, about 50 fA, costs about 2 K in low-power mode.
     - high
     - Bottom-plate and reset switches are hv PMOS in an n-well at vcm; leakage budget 5 fA; the model carries a leakage term.
     - sc_leakage, a DC run of sc_network at fast_hot in each switch state (schematic): 0.15 fA in the hold, VBE and PTAT phase-2 states and 0 in reset with vg at vcm. Open: with the op-amp offset on vg the switches leak about 96 fA per mV (287 fA at 3 mV), which is on the pending list as leakage_offset. The model's leakage term is not built yet.
   * - DR5
     - The start-up wait counted from ``rst_n``, so with vdda late and ``start`` high a conversion ran on an unbiased front end and still gave ``done``.
     - medium
     - ``bias_ok`` gates the start-up wait; a conversion under way when it falls ends without ``done``.
     - Logic sequence test in Icarus (tests/rtl): with ``start`` held high and ``bias_ok`` late, nothing integrates before ``bias_ok``, and the first ``done`` carries a full conversion; a loss of ``bias_ok`` ends the conversion without ``done``. Passed. Not run yet: the transistor-level macro run with vdda rising 100 us after ``rst_n`` comes with the corner work.
   * - DR6
     - A mode and clock change during back-to-back conversions ran one conversion at 1 MHz on the low-power op-amp and gave a wrong code with ``done``.
     - medium
     - A change of ``fast_mode`` while busy abandons the conversion without ``done`` and restarts in the new mode.
     - Logic sequence test in Icarus: a change of ``fast_mode`` mid-conversion gives no ``done`` for that conversion, restarts under the new mode, and the restarted conversion counts a full 128 cycles. Passed. Not run yet: the transistor run that toggles ``fast_mode`` mid-conversion comes with the corner work.
   * - DR7
     - One supply run with the logic as standard-cell transistors over both modes would take 76 to 135 minutes on one thread.
     - high
     - supply is a command bench: the macro with compiled logic for vdda, and the logic alone as kit standard cells for vddd.
     - supply and conversion_fast at tt on the schematic, each ngspice run on one thread on a shared 8-core machine. supply: four simulations (macro and logic, each mode) took 59.6 CPU minutes in all and 28 minutes of wall time, with 90,021, 21,122, 69,078 and 22,031 timepoints (fast macro, fast logic, low-power macro, low-power logic). conversion_fast: 18.9 CPU minutes and 164,992 timepoints, over the plan's 10-minute budget for a 128-cycle conversion (see the note on the conversion run time).
   * - DR8
     - The -40 C residual after trim moves about 1.7 K per unit of alpha, and an rhigh core resistor doubles the curvature error.
     - medium
     - rppd core resistor; alpha = 7.5 as 15Cu over 2Cu, final ratio from a curvature sweep.
     - The core resistor is rppd (ptat_core). Not run yet: model_trim at alpha 7, 7.5 and 8 comes with the model.
   * - DR9
     - The dead-zone estimate was off by two, 1.5e-4 in mu (0.11 K) where under 0.05 K was booked.
     - low
     - C_int = 16Cu, booked as 1e-4 (0.1 K at 80 dB).
     - Not run yet: model_trim at the lowest corner gain with fine steps near mu = 2/5 comes with the model.

Second review
-------------

A second reading of the plan raised four cases, each checked here against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - fix
     - test or run, and result
   * - R2.1
     - An idle integrator with no DC feedback drifts until the reset switch's junction drives vcm, spoiling the next conversion.
     - ``int_rst`` is the complement of ``run``, so the integrator is held in reset through reset, every bias wait and idle, and is released only when ``run`` rises.
     - Fixed. The Icarus sequence test checks at every clock edge that ``int_rst`` is the complement of ``run``. conversion_lowpower starts its conversion after about 18 idle cycles at 100 kHz, on transistors.
   * - R2.2
     - Op-amp rows that the specification sets on the extracted layout are judged on the schematic in a configuration of kind models.
     - A configuration of kind analog for the drawn op-amp and capacitor network, running opamp_ac on the extracted netlist with the same limits.
     - Not built yet: the layout comes with the corner work; the three op-amp rows stay on the pending list as schematic figures until then.
   * - R2.3
     - The trim bench reads only at the supply used for trimming, so a supply-dependent error is trimmed out and never seen.
     - model_trim takes trim coefficients at 3.3 V and reads at 2.97, 3.3 and 3.63 V with the same mismatch seed; a supply term joins the error budget.
     - Not built yet: the rule is part of the model_trim bench, which is on the pending list.
   * - R2.4
     - A one-cycle ``start`` during the bias wait is lost while ``busy`` reads low, so the host waits for a ``done`` that never comes.
     - ``busy`` is high whenever ``start`` would not be accepted, including reset and every bias wait. ``busy`` falling without ``done`` means the conversion was abandoned.
     - Fixed. The Icarus sequence test refuses a ``start`` during the bias wait with ``busy`` high, ignores a one-cycle ``start`` in the last busy cycle, and accepts one in the first idle cycle. Passed.

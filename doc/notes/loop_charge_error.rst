Charge error of the PTAT bottom-plate switches
==============================================

The 128-cycle fast conversion at tt gave code 48 against 128 mu = 46.42 with alpha = 7.5, and code 46 against 44.40 once alpha was 7.
The conversion benches now print the analog error, which is the code plus the integrator's residue against 128 mu.
For the alpha = 7 run it was 1.61 counts, with a residue of only 0.01 count, so the loop itself moved the wrong charge.
The budget is 0.5 count at every corner.

Diagnosis
---------

The integrator_charge bench runs ptat_core, front_end, the integrator, the switch driver and the comparator for 24 cycles, with ``sel`` driven to steer one VBE cycle in three.
It sets each cycle's step of vint against the packet that its branch should move from the settled front-end voltages, and gives the count error that a 128-cycle conversion would show.
A run takes under 3 CPU minutes against about 21 to 24 for a conversion.

At tt it gave 1.66 counts, close to the 1.61 of the conversion.
Each PTAT packet moved vint 2.70 mV (4.3 fC) above its ideal step, while each VBE packet was within 0.09 mV.

The error comes from the bottom plate of C_ptat.
When the vcm switch MPBC opens at the end of the early phase 1, its channel charge and gate feedthrough land partly on the floating bottom plate, and that charge enters vg in the next phase 2.
When the vg switch MPBV opens at the end of the early phase 2, the share that lands on the bottom plate leaves vg and goes to vcm in the next phase 1.
The two shares cancel only if the switches are equal.
MPBV was 8 um against 4 um for MPBC, so about half of MPBV's share was lost from vg in every PTAT cycle.
The VBE branch had equal switches (2 um each), which is why its packets were nearly exact.

Fix
---

Each vcm switch is now the same size as its vg twin: MPBC and MPBV are both 4 um (two fingers), and MVBC and MVBV are both 1 um.
The reset switch MRST is 1 um.
The smaller widths also take diffusion off vg, which cuts its leakage (see the note on the virtual-ground leakage).

.. list-table::
   :header-rows: 1

   * - run
     - PTAT error (mV a packet)
     - VBE error (mV a packet)
     - count error over 128 cycles
   * - tt, 8 um and 4 um, schematic
     - 2.70
     - 0.09
     - 1.66
   * - tt, matched, schematic
     - 0.16
     - 0.08
     - 0.13
   * - fast_hot, matched, extracted
     - 0.04
     - 0.25
     - 0.13

Conversions
-----------

With the matched switches and the drawn network, the 128-cycle conversions gave code 45 against 44.40 at tt in both modes, and 60 against 59.36 at fast_hot in fast mode.
Their first analog-error readings (0.61, 0.60 and 0.65 counts) were wrong.
The benches hold ``start`` high, so the phase 1 after the last steered phase 2 already carries the next conversion's reset, and vint read at its end was back near vcm.
A per-cycle readout of the tt conversion showed every packet within 0.3 mV of its ideal step except that last one, which the reset cut by 71.5 mV.
The benches now read vint at the end of the last steered phase 2.
Read there, the tt fast conversion gives a residue of -0.509 count and an analog error of 0.095 count, as the charge bench predicts, so the 0.6-count code error is quantisation.
The 1.61 counts read on the conversion with the first switches came through the same reset, so it is not a measurement of that design.
The charge bench does not depend on that reading and puts the first design's charge error at 1.66 counts.
The low-power and fast_hot conversions have not been run again with the corrected reading.

At slow_cold the bench stops with 'timestep too small' on the npn13G2 thermal node of the front end, with gear at 25 us and with trapezoidal integration at 8.5 us, so that corner has no figure yet.

The figures in this note come from integrator_charge and conversion_fast runs.

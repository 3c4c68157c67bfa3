Run time of the 128-cycle conversion
====================================

The first 128-cycle fast conversion at tt took about 19 CPU minutes, against the plan's 10.
A profile of the timepoints showed about 300 of them at each clock edge, in four bursts of 60 to 80 that follow the clock through the level shifters, the non-overlap chains and the switch gates, against about 50 for the rest of a 1 us cycle.
The same count per cycle came from a bench of the switch driver with the capacitor network and the comparator alone, without the op-amp, the bias or the logic.
Only the nodes that the measures read are saved, so the cost is in the step control on the switching edges and not in the output.
Near each burst the timestep was set by a different small node each time: internal gate nodes of the kit MOS models, the middle nodes of NAND and NOR stacks, and the sense inverters of the RC delays.

We found four causes and fixed each.

- The XSPICE bridges of the compiled logic make ngspice lower ``trtol`` from 7 to 1 for the whole circuit, which it reports as "Reducing trtol to 1 for xspice 'A' devices".
  The decks now set the control variable ``xtrtol`` to 7, the analog default.
  On 60 us of the macro at tt with gear this cut the accepted timepoints from 54,872 to 29,212 and the CPU time from 482 s to 302 s.
- The sparse solver took ten times as long to factor the matrix at slow_cold as at tt (302 s against 34 s on 60 us, with the same number of iterations).
  KLU takes a quarter off the CPU time at tt and removes the difference between the corners.
- The switch driver delayed each early phase through an RC stage before its late phase, so each clock edge gave four bursts.
  The late phase now follows the early phase through three gates, two of them long-channel inverters, which hold the top plates 1.6 to 1.9 ns behind the bottom plates.
  The gap RC is driven straight from the late phase.
  Each clock edge now gives two bursts, one at the edge and one after the gap.
- The 128-cycle control waited 32 cycles for the bias after ``bias_ok``, and the fast deck ran 43 us past ``done``.
  The bench control now waits 8 cycles, and the decks stop a few cycles after ``done`` (151 us in place of 215 us fast, 1.6 ms in place of 1.96 ms low-power).

Looser steps fail on the npn13G2 transistors.
With ``reltol=1e-3`` (gear, or trapezoidal with ``trtol`` 1), with ``chgtol=1e-13`` and with trapezoidal integration at ``trtol`` 7, ngspice stopped with 'timestep too small' on a transistor of the PTAT core or the front end, within the supply ramp (1.2 to 3.1 us) or on a clock edge after 19 to 54 us.
Switching the kit's self-heating network off (``selft=0``) did not remove the stops at ``reltol=1e-3``.
With the clock still fed from a pulse source through a resistor, trapezoidal and gear integration at ``reltol=1e-4`` both stopped on a level-shifter output of the new switch driver on the clock edge at 31.5 us.
Fed through a kit buffer, as in the note on the conversion at the corners, gear ran clean at tt and slow_cold.

At fast_hot three more measures were needed.

- The PTAT core stopped the run at 2.3 us with ``xtrtol`` 7, so the decks run the first 6 us at the XSPICE ``trtol`` of 1 and raise it when ngspice resumes.
- With KLU the same start-up also needed ``gmin`` raised from 1e-12 to 1e-11.
- With ``xtrtol`` 7 after the start-up, the PTAT core stopped the run on the clock edge at 31.5 us with the self-heating network on, and ran clean with it off.
  The npn13G2 instances of ptat_core and front_end now carry ``selft=0`` (through a project symbol that passes the parameter), and the note on self-heating gives what that changes in VBE and ΔVBE.

The decks therefore use gear at ``reltol=1e-4`` with KLU, ``gmin=1e-11``, ``xtrtol`` 7 after the first 6 us, and steps of up to 100 ns between the clock edges in the fast conversion (1 us low-power).
On the 128-cycle fast conversion at tt, ``xtrtol`` 7 moved the code by nothing (48 in both), VBE by less than 1 uV and ΔVBE by 0.4 uV, and the integrator's residue at the end of ``run`` from 1.72 mV to 2.90 mV (about 0.008 count, at 0.14 V of vint a count), against the same run at ``trtol`` 1. That reference run took 1,111 s and 148,898 timepoints.

The figures in this note come from runs of the macro and of the switch driver on the schematic.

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

With these measures the decks used gear at ``reltol=1e-4`` with KLU, ``gmin=1e-11``, ``xtrtol`` 7 after the first 6 us, and steps of up to 100 ns between the clock edges in the fast conversion (200 ns low-power).
On the 128-cycle fast conversion at tt, ``xtrtol`` 7 moved the code by nothing (48 in both), VBE by less than 1 uV and ΔVBE by 0.4 uV, and the integrator's residue at the end of ``run`` from 1.72 mV to 2.90 mV (about 0.008 count, at 0.14 V of vint a count), against the same run at ``trtol`` 1. That reference run took 1,111 s and 148,898 timepoints.

Where the time goes with the extracted cells
--------------------------------------------

With the op-amp and sc_network extracted, the fast conversion at tt took 872 CPU seconds at ``reltol=1e-4``.
The matrix has 3,423 equations, and about 480 kit MOS transistors are evaluated at every Newton iteration whether they switch or not.
Loading the matrix takes 86% of the time, about 2.1 ms an iteration, against 7% for the factorization.
A profile of 20 cycles gave 458 accepted timepoints a cycle: about 75 to 100 in the first 5 ns after each clock edge, 60 to 90 in the burst that follows the non-overlap gap 19 to 24 ns later, and about 130 for the rest of the cycle.
A timepoint took 3.7 iterations on average and 28% of the timepoints were rejected.

ngspice raises an iteration limit below 100 to 100, so ``itl4`` does nothing below that value, and every step whose Newton iteration fails costs 100 iterations before it is cut by 8.
Raising ``vntol`` to 10 or 100 uV took 1.5% off the iterations, so the node voltage test near ground is not what sets the iteration count.

The stop on the PTAT core transistor
------------------------------------

Every looser setting we tried stopped with 'timestep too small' and named ``xq2[7]`` of the PTAT core, or ``xq1``.
We reproduced the stop on 40 us of the fast conversion at tt and took it apart:

- With ``set ngdebug`` the solution vector holds NaN at the stop, and at no earlier time.
  ngspice then cuts the step down to 1e-19 s and names the first transistor whose current test sees the NaN.
- The nodes of the PTAT core were settled to their working values over the last timepoints before the stop.
- With every npn13G2 replaced by a plain Gummel-Poon transistor in a copy of the netlist, the stop stayed and named the same instance.
  The stop is therefore not in the kit's VBIC model, and not in its thermal node, which ``selft=0`` leaves tied to ground through 1 GOhm.
- ``itl4=100`` gave exactly the same run, ``abstol=1e-10`` and the kit's gmin moved the stop to another clock edge, and the default solver moved it into the supply ramp.
  Ideal resistors in the gap delays and plain capacitors for cap_cmim did not remove it either.
- Apart from those in the supply ramp, the stops fell 13 to 17 ns after a clock edge, where the gap delay ramps slowly and the step had grown to 5 ns, so the next step landed in the switching that follows the gap.

The NaN itself was not traced to one device.
A later try trapped the invalid-operation exception of the floating-point unit in the ngspice process, on the model_match conversion that stops at fast_hot with the die at 25 C.
The kit's PSP 103 MOS model raised it about half a million times before the stop, mostly at four places of its evaluation code, and ngspice's own code some thirty million times, so the first invalid operation does not point at the NaN either.
Breakpoints every 4 ns from 6 ns to 34 ns after each clock edge, from sources that drive only a resistor, keep the step short across the gap.
They carried the fast conversion at ``reltol=1e-3`` through tt and slow_cold, but not through fast_hot or the low-power conversion, as the next section shows.
At ``reltol=1e-4`` the same breakpoints add 7% timepoints and save nothing.
At ``reltol=3e-4`` they are needed: without them the low-power conversion stopped at 135.04 us, 35 ns after a clock edge.

Looser step control
-------------------

At ``reltol=1e-3`` with the breakpoints, 20 cycles of the fast conversion took 209 accepted timepoints a cycle against 458, and the fast conversion met its row at tt and slow_cold in about 7 minutes.
At fast_hot it still stopped, at 111.52 us, 20 ns after a clock edge, and the low-power conversion stopped at 475.02 us, 22 ns after a clock edge.
Both decks therefore run at ``reltol=3e-4`` with the breakpoints.

=====================================  ======  =======  ========  ========  ==========  ====  ============  ==========
run                                    CPU     elapsed  accepted  rejected  iterations  code  analog error  DR2 margin
=====================================  ======  =======  ========  ========  ==========  ====  ============  ==========
fast, tt, reltol 1e-4                  872 s   874 s    69,064    26,896    361,638     45    0.0406        18.2 ns
fast, tt, reltol 3e-4                  566 s   567 s    53,518    16,939    271,825     45    0.0446        18.2 ns
fast, slow_cold, reltol 3e-4           558 s   563 s    52,800    16,704    263,346     35    0.0513        21.3 ns
fast, fast_hot, reltol 3e-4            586 s   586 s    54,086    17,345    275,820     60    0.0361        15.9 ns
fast, tt, reltol 1e-3                  435 s   435 s    36,364    9,895     212,919     45    0.0435        18.1 ns
fast, slow_cold, reltol 1e-3           406 s   408 s    36,309    9,849     204,747     35    0.0678        21.3 ns
fast, fast_hot, reltol 1e-3            296 s   --       26,228    7,080     283,211     --    --            stop at 111.52 us
low-power, tt, reltol 1e-4             960 s   962 s    82,423    29,879    411,589     45    0.0844
low-power, tt, reltol 3e-4             604 s   605 s    63,427    17,772    301,511     45    0.0841
low-power, tt, reltol 1e-3             142 s   --       13,357    3,028     133,494     --    --            stop at 475.02 us
=====================================  ======  =======  ========  ========  ==========  ====  ============  ==========

At tt the fast conversion gives the same code at all three tolerances, VBE within 1 uV, ΔVBE within 25 uV (0.05%) and analog errors within 0.004 count.
The low-power conversion gives the same code and analog errors within 0.0003 count at 1e-4 and 3e-4.
The CPU times are user plus system time of the ngspice process, measured with ``/usr/bin/time -v signoff sim`` while other simulations kept the load of the eight cores at 5 to 7.

After the op-amp was resized for the GBW floor, the same low-power run at reltol 3e-4 took 636 s with two other simulations on the machine and 683 s with one, on the same 63,412 accepted timepoints.
The fast runs of the resized design took 544 s at tt, 553 s at fast_hot and 536 to 556 s at slow_cold (clock duty 45% and 55%), with two to three other simulations on the machine.
The CPU time of one deck thus moves by about a tenth between runs, with the timepoints unchanged.
The low-power conversion stays over 10 CPU minutes (604 to 683 s) and the fast conversion sits at 9 to 10 minutes, so its margin is thin.

We also tried:

- ``xtrtol`` 20 at ``reltol=1e-4``: stop at 27.5 us on 40 us.
- ``reltol=1e-3`` without breakpoints: stop at 18.5 us, and with ``tmax`` 8 ns or 4 ns at 19.5 us and 3.4 us.
- ``option reltol`` in the control block before ``resume``: the resumed run kept the first tolerance, so the supply ramp cannot run tighter than the rest.
- Steps of up to 1 us in the low-power deck at ``reltol=1e-3``: stop at 0.5 us in the supply ramp, so that deck keeps its 200 ns step limit.
- The low-power deck at ``reltol=3e-4`` without the breakpoints: stop at 135.04 us after 62 CPU seconds.
- Steps of up to 1 us in the low-power deck at ``reltol=3e-4`` (resized op-amp): 56,892 accepted and 18,512 rejected timepoints and 668 s against 683 s in the run beside it, the same code and an analog error of 0.060 count. The saving is inside the spread between runs, so the deck keeps 200 ns.

Not tried yet: the compiled logic's wrapper drives the 18 outputs through sg13g2_buf_1 cells, which make about 15% of the MOS that ngspice evaluates at every iteration, while the benches read only the code, ``done`` and ``run``.

The figures in this note come from runs of the macro and of the switch driver on the schematic, and from conversion_fast and conversion_lowpower runs with the drawn op-amp and sc_network extracted.

On the resized PTAT core
------------------------

With the bias hold, the resized PTAT core (102 npn13G2 instances) and the present switch driver, conversion_fast at tt took 1,487 s of analysis time to 170 us with two to six other simulations on the machine: 60,121 accepted and 19,573 rejected timepoints and 307,714 Newton iterations, 5.1 iterations an accepted timepoint, on a matrix of 4,836 equations.
model_match's transistor conversion at tt, the same deck, spent 1,204 s of its 1,424 s loading the devices, 3.9 ms an iteration.
A ``perf`` profile of 20 s of the run put 55% of the samples in ``psp103.osdi`` (48% in its evaluation alone), 14% in the maths library (``pow``, ``log``, ``exp``, which the PSP model calls), and 28% in ngspice itself, which holds the npn13G2 model, the matrix and the XSPICE code.
The cells hold 477 MOS instances: 242 in the switch driver, 147 in the extracted op-amp (its fingers and dummies), 37 in the PTAT core and 31 in the comparator.

The decks now stop three clock cycles after ``done`` rises: a ``stop when`` on ``done`` at half of vddd, then a stop at that time plus three cycles.
That leaves the phase-2 window, which ends two cycles after ``run`` falls, and the code read 100 ns after ``done`` inside the run.
At tt the code (45), the code error (0.53 count), the analog error (0.088 count) and the phase-2 margin (18.4 ns) did not move, on 55,397 accepted timepoints in 1,432 s.
A conversion that gives no ``done`` still runs to 170 us and fails on its window measures.

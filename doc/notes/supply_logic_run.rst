Logic current of the supply bench
=================================

The supply bench takes the vddd current of the conversion control from a run of the logic alone as kit standard-cell transistors, beside the two macro runs with the compiled logic.
It used to run the logic once in each mode, 64 cycles each, and each run took 17 to 19 CPU minutes at tt (1,024 s fast and 1,132 s low power, with two to six other simulations on the machine).
Those runs set the bench's wall time.

Where the time goes
-------------------

The logic alone is a matrix of 10,001 equations with about 4,000 PSP transistors, which ngspice evaluates at every iteration.
On 6 us of the fast run the matrix load took 17 ms an iteration and 91% of the time, for 1,060 accepted and 258 rejected timepoints and 4,449 iterations.
The stepping itself is not at fault: about 180 timepoints a cycle, of which the 20 ns step limit between edges sets about 50.

- Steps of up to 100 ns between the edges stopped the fast run with 'timestep too small' on ``clk`` at 44.51 us, so the deck keeps 20 ns.
- ``reltol=1e-3`` took the 6 us probe from 4,449 to 2,450 iterations and from 89 s to 66 s, and was not taken, because it would need its own check against 1e-4 on the window.

One run for both modes
----------------------

The control does the same work in every cycle of either mode, since the mode only sets the level of ``fast``, and the window holds the same 10 cycles with the same ``cmp`` pattern scaled to the period.
The charge that the logic draws over the window is therefore the same in both modes, apart from the leakage, which flows for ten times as long in low power.
The bench now runs the logic once, in fast mode, and reads in the same run both the mean current over the window and the leakage, as the mean of the current from 0.3 to 0.45 of a period after each of the 20 clock edges of the window.
The low-power current is the leakage plus the rest of the fast current scaled by the clock ratio:

- I_lowpower = I_leak + (I_fast − I_leak)·f_lowpower/f_fast

The run also stops 1.5 cycles after the window (59 cycles, where ``run`` rises after 42.5) in place of 64.
The window and its stepping are the same as in the old fast run, so the fast figure does not move.
The macro runs likewise stop at 35 cycles in place of 40, 1.5 cycles after their window, and gave the same figures to the last printed digit.
The bench's three simulations took 1,413 CPU s in all at tt (with the macro runs still at 40 cycles) and 16.8 minutes of wall time, against about 2,700 CPU s for the four before, both with four to six other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - run at tt
     - fast logic current
     - low-power logic current
     - leakage
     - charge over the window
   * - fast mode, 64 cycles
     - 1.0754 uA
     - 0.1405 uA from the fast run
     - 36.65 nA (20 quiet intervals)
     - 10.756 pC in 10 us
   * - low-power mode, 64 cycles
     -
     - 0.1398 uA
     - 35.1 and 36.2 nA (two quiet intervals)
     - 13.984 pC in 100 us

Net of the leakage, the window's charge is 10.39 pC in the fast run and 10.42 pC in the low-power run.
The 0.7 nA between the two low-power figures comes mostly from the leakage, about 1 nA higher with ``fast`` high, against 25.6 uA for the whole macro in low power.

Transistor conversion of model_match at fast_hot
================================================

model_match runs the 128-cycle fast conversion of conversion_fast at each corner with the die at 25 C, as its row asks.
At tt and slow_cold it runs, and gives code 45 on transistors and in the model at both.
At fast_hot (ff, 3.63 V, bcs passives) with the die at 25 C every run stopped with 'timestep too small' on ``xq2[7]`` of the PTAT core, 1.4 ns after a falling clock edge or in the supply ramp.
conversion_fast itself runs at fast_hot, where the die is at 125 C.

.. list-table::
   :header-rows: 1

   * - setting against the conversion_fast deck
     - stop
   * - none (reltol 3e-4)
     - 14.0 us
   * - reltol 2e-4
     - 30.0 us
   * - reltol 1e-4
     - 33.0 us
   * - reltol 2e-4, steps of at most 50 ns
     - 79.0 us
   * - steps of at most 50 ns
     - 6.0 us
   * - xtrtol left at 1 after the start-up
     - 9.0 us
   * - gmin 1e-10
     - 1.75 us, in the ramp
   * - gmin 1e-12
     - 19.0 us
   * - rshunt 1e12
     - 12.0 us
   * - host clock edges of 5 ns in place of 2 ns
     - 13.5 us
   * - gear of order 1
     - 6.0 us
   * - trapezoidal integration
     - none: code 45, 128 steered cycles, 14.7 ns of phase-2 margin, 483 CPU s

None of the gear settings removes the stop, and tighter tolerances only move it later, as the note on the run time of the conversion found for the NaN that ngspice reports on the first npn13G2 it tests.
Trapezoidal integration at the deck's reltol ran the whole conversion.
The cause of the gear stop is not found.
model_match therefore runs the deck as conversion_fast has it and, only when that stops on a timestep, once more with trapezoidal integration, so tt and slow_cold keep the settings with which they were run.
At fast_hot the failed gear run costs about a minute before the trapezoidal one.

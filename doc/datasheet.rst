Gostherm datasheet
==================

Gostherm is a die-temperature sensor macro for IHP SG13G2. Two npn13G2 transistors, biased at a 1:8
current ratio by a self-biased PTAT core, give VBE and ΔVBE. A first-order incremental ΔΣ modulator
balances the charge of ΔVBE on C_ptat against VBE on C_vbe over 4096 clock cycles, and the count of
ones is the 12-bit output code. The code is near-linear in temperature. The host maps it to degrees
with a two-point trim at 25 C and 105 C, stored for each mode.

The macro runs from a 3.3 V analog supply and a 1.2 V logic supply. A pin selects a fast mode
clocked at 1 MHz (4.1 ms a conversion) or a low-power mode clocked at 100 kHz (41 ms a conversion).

Block diagram
-------------

::

    ptat_core --pbias--> front_end --vbe_hi, vbe_lo, gnd_bjt--> sc_network <--vg, vint--> opamp
      |    |                                                     ^                      ^  ^  |
      |    +--iref_op, vcm-------------------------------------- | ---------------------+  |  | vint
      |                                                          | phases, rst_b   chop_hv |  v
      +--bias_ok_hv-------------------------------------> switch_driver ------------------+  comparator
                                                           ^       |   ^                    |      |
                            clk, run, int_rst, fast, chop  |       |   +-------sel----------+      | cmp
                                                           |       | bias_ok (from the hold)       |
                                                           |       v                               |
                                                       conversion_control <------------------------+
                                       clk, rst_n, start, fast_mode --^   +--> code[11:0], done, busy

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - block
     - function
   * - ptat_core
     - Self-biased ΔVBE/R core on an rppd resistor with its start-up circuit. It gives the front end's
       mirror bias ``pbias``, the op-amp's reference current ``iref_op``, the common-mode level
       ``vcm`` and the bias flag ``bias_ok_hv`` at 3.3 V, which compares the unit current with a
       threshold taken from the core's own current.
   * - front_end
     - Two equal npn13G2 transistors fed by 1 and 8 unit currents of about 1 uA at 25 C (PTAT), with
       a Kelvin ground ``gnd_bjt``.
   * - sc_network
     - cap_cmim units with C_vbe = 2 units, C_ptat = 14 units (α = 7) and C_int = 16 units, with the
       top-plate, bottom-plate and reset switches. Every switch on the virtual ground is an hv PMOS in
       an n-well at ``vcm``.
   * - opamp
     - Two-stage Miller op-amp on sg13_hv MOS with its own bias from ``iref_op``, scaled by mode. An
       input chopper and a mirror chopper swap once per conversion.
   * - switch_driver
     - Up level shifters, non-overlapping phases with early bottom-plate phases, branch steering by
       the comparator's decision and the comparator clock. Its bias hold keeps the integrator in
       reset, with or without a clock, until the third phase 1 after ``bias_ok_hv`` rises, and gives
       the logic its ``bias_ok`` through a down level shifter.
   * - comparator
     - StrongARM comparator with an SR latch at 3.3 V and a down level shifter to the logic supply.
   * - conversion_control
     - SystemVerilog sequencer, ones counter and mode register on sg13g2_stdcell.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 62

   * - pin
     - direction
     - domain
     - function
   * - vdda
     - supply
     - 2.97 to 3.63 V
     - Analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - Logic supply
   * - vss
     - ground
     -
     - Common ground
   * - clk
     - input
     - vddd
     - Conversion clock, 1 MHz in fast mode and 100 kHz in low-power mode, 45 to 55% duty
   * - rst_n
     - input
     - vddd
     - Asynchronous reset, active low
   * - start
     - input
     - vddd
     - Conversion request, sampled on the rising edge of ``clk``
   * - fast_mode
     - input
     - vddd
     - High selects fast mode, low selects low-power mode
   * - code[11:0]
     - output
     - vddd
     - Ones count of the last completed conversion, the number of its cycles in which the VBE
       branch was selected
   * - done
     - output
     - vddd
     - High for one cycle when ``code`` is new
   * - busy
     - output
     - vddd
     - High while the macro is waiting for its bias or converting

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - min
     - typ
     - max
   * - vdda
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - die temperature
     - -40 C
     - 25 C
     - 125 C
   * - clk frequency, fast mode
     -
     - 1 MHz
     -
   * - clk frequency, low-power mode
     -
     - 100 kHz
     -
   * - clk duty cycle
     - 45%
     -
     - 55%

The characteristics are simulated at three corners, which the table of characteristics names.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdda
     - vddd
     - temperature
     - resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 25 C
     - typical
   * - slow_cold
     - ss
     - 2.97 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 3.63 V
     - 1.32 V
     - 125 C
     - bcs

Conversion
----------

In each clock cycle the comparator's decision selects one branch of the capacitor network. With
``sel`` high the switch driver steers the VBE branch, which takes C_vbe·VBE out of the integrator,
and with ``sel`` low the PTAT branch, which puts C_ptat·ΔVBE in. Over N cycles the charges balance
when the fraction of VBE cycles is ::

    μ = n1/N = α·ΔVBE / (VBE + α·ΔVBE),  α = C_ptat/C_vbe = 7

The ones counter counts the cycles of ``run`` in which the comparator selects the VBE branch
(``cmp`` high, the logic-level copy of ``sel``), so the code is n1 = N·μ with N = 4096. In the
sweep of the front end at tt (schematic, outside CI) μ runs from about 0.272 at -40 C to 0.462 at
125 C. The code then runs from about 1114 to 1892, some 4.7 counts per kelvin, so one count is
about 0.21 K. The op-amp is chopped halfway through the conversion, which cancels its offset and
the part of the virtual-ground leakage that is linear in the offset.

Trim and temperature
--------------------

The code must be trimmed before use. We trim at two temperatures, 25 C and 105 C, and store one
pair of codes for each mode because the two modes settle differently:

1. Hold the die at 25 C, run a conversion in fast mode at 1 MHz and one in low-power mode at
   100 kHz, and store the codes as C25_fast and C25_lowpower.
2. Hold the die at 105 C and store C105_fast and C105_lowpower in the same way.
3. For each later conversion, take the pair of the mode it ran in and compute ::

       T = 25 C + 80 K · (code − C25) / (C105 − C25)

The error left after this trim over -40 to 125 C is the specification's first row (2.5 C). It is
the figure of the real-number model's trim runs (model_trim), which take the model's parameters
from block simulations of the same corner and mismatch sample, trim at 3.3 V and read at 2.97,
3.3 and 3.63 V. In CI 5513a19 the worst error over ten mismatch samples is 1.88 C at tt, 1.95 C at
slow_cold and 1.56 C at fast_hot, within the stretch goal of 2.0 C. The front end alone, swept at tt on the schematic outside CI, leaves at most 0.18 K of
curvature after the same trim at α = 7.

.. figure:: trim_error.png

   Lowest and highest error after trim over the ten mismatch samples of each corner, at each
   supply, in both modes (model). Generated by doc/plots.py (``make model_plots``) from model_trim
   in CI 5513a19.

.. figure:: code.png

   Code against temperature, every mismatch sample (model). Generated by doc/plots.py
   (``make model_plots``) from model_trim in CI 5513a19.

Timing
------

Every event is on a rising edge of ``clk``, counted from the edge at which ``start`` is sampled
high while the macro is idle. The edge numbers come from an Icarus run of the RTL with the 12-bit
count, which is not part of CI; logic_bench (RTL with the model, CI) checks the 4096 cycles of
``run``, the two halves of ``chop``, the reset ahead of ``run`` and the one-cycle ``done``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - edge
     - event
   * - 0
     - ``start`` sampled and ``fast_mode`` registered. ``busy`` rises and the integrator stays in
       reset (``int_rst`` high).
   * - 4
     - The integrator leaves reset and ``run`` rises for 4096 cycles.
   * - 2052
     - The op-amp's chopper swaps, for the second half of ``run``.
   * - 4100
     - ``run`` falls and the integrator returns to reset.
   * - 4101
     - ``code`` is loaded, ``done`` is high for one cycle and ``busy`` falls.

A conversion thus takes 4101 cycles from ``start`` to ``done``, which is 4.1 ms in fast mode and
41 ms in low-power mode. With ``start`` held high the next conversion starts one cycle after
``done``, so conversions follow each other every 4102 cycles. ``code`` holds its value until the
next conversion completes.

Bias wait
~~~~~~~~~

While the PTAT core's flag is low, the switch driver holds the integrator in reset and ``run`` and
``chop`` off inside the macro, whether or not ``clk`` runs. The hold releases on the third rising
``clk`` edge after the flag rises, and the logic's ``bias_ok`` follows the hold. After ``rst_n`` is
released the macro waits for ``bias_ok``, synchronises it over two cycles and then waits 32 more
cycles before it accepts ``start``. ``busy`` is high throughout. The flag rises when the front end
carries about 0.9 of its settled current, so the hold and the 32 cycles (32 us in fast mode) cover
the rest of the settling. The host may start ``clk`` at any time after the supplies.

Abandoned conversions
~~~~~~~~~~~~~~~~~~~~~

A conversion is abandoned without ``done``, and ``code`` keeps its old value, when

- the PTAT core's flag falls, for example on a dip of vdda. The hold resets the integrator at once
  and ``bias_ok`` falls with it, and the macro then waits for the bias again.
- ``fast_mode`` changes during a conversion. The macro registers the new mode, resets the
  integrator for 4 cycles and starts again in the new mode. The host must change the ``clk``
  frequency together with ``fast_mode``.

Asserting ``rst_n`` also abandons a conversion, and clears ``code`` to 0.

Electrical characteristics
--------------------------

The figures come from the signoff reports of CI runs in the configurations gostherm (the macro)
and core (the drawn op-amp and capacitor network), or from single runs of a testbench with
``signoff sim`` (design runs), as the run column says. CI 5513a19 is a fresh-clone ``.ci/run`` of
commit 5513a19 with an empty HOME; its transistor runs gave the figures of the earlier fresh-clone
runs of dac0dfe and 381df3d to the printed digits. Each row is one row of the
specification's limits, and the run column names the configuration and the testbench. "Extracted
core" means that the op-amp and the capacitor network are simulated from their extracted layouts
(capacitance only) and every other block from its schematic with junction areas and estimated wire
loads. "Model" means the real-number SystemVerilog model. The worst over mismatch samples is given where a row has samples.

.. list-table::
   :header-rows: 1
   :widths: 13 25 9 10 10 10 11 12

   * - row
     - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - netlist
     - run
   * - trim_error
     - Error after two-point trim at 25 and 105 C, -40 to 125 C, both modes, 10 mismatch samples
     - ≤ 2.5 C
     - 0.20 to 1.88 C
     - 0.20 to 1.95 C
     - 0.21 to 1.56 C
     - model
     - CI 5513a19, gostherm, model_trim
   * - trim_error_stretch
     - The same, stretch goal
     - ≤ 2.0 C
     - as trim_error
     - as trim_error
     - as trim_error
     - model
     - CI 5513a19, gostherm, model_trim
   * - model_match
     - Code of a 128-cycle conversion at 25 C, model against transistors
     - ≤ 2 counts
     - 0
     - 1
     - 0
     - model and extracted core
     - CI 5513a19, gostherm, model_match
   * - conversion_fast
     - Code of a 128-cycle fast conversion against 128·μ of the same run
     - ≤ 2 counts
     - 0.530
     - 0.236
     - 0.538
     - extracted core
     - CI 5513a19, gostherm, conversion_fast
   * - conversion_lowpower
     - The same in low-power mode
     - ≤ 2 counts
     - 0.540
     -
     -
     - extracted core
     - CI 5513a19, gostherm, conversion_lowpower
   * - gbw_fast
     - Fast-mode op-amp gain-bandwidth into 2 pF
     - ≥ 5 MHz
     - 11.67 MHz
     - 9.67 MHz
     - 13.88 MHz
     - extracted core
     - CI 5513a19, core and gostherm, opamp_ac
   * - pm_fast
     - Fast-mode phase margin at the integrator's feedback factor into 2 pF, lowest over the
       integrator and chop states
     - ≥ 60 deg
     - 66.1 deg
     - 67.6 deg
     - 63.3 deg
     - extracted core
     - CI 5513a19, core and gostherm, opamp_ac
   * - pm_lowpower
     - The same in low-power mode
     - ≥ 60 deg
     - 64.2 deg
     - 65.4 deg
     - 62.4 deg
     - extracted core
     - CI 5513a19, core and gostherm, opamp_ac
   * - offset_sigma
     - Op-amp input offset sigma before trim, 30 mismatch samples
     - ≤ 3 mV
     - 1.12 mV
     -
     -
     - extracted core
     - CI 5513a19, gostherm, opamp_offset
   * - startup
     - PTAT core settled after the supply ramp, least to greatest over vdda 2.97 and 3.63 V and
       -40 and 125 C
     - ≤ 20 us
     - 8.82 to 10.55 us
     - 9.37 to 11.16 us
     - 8.33 to 9.98 us
     - schematic, extracted op-amp as load
     - CI 5513a19, gostherm, ptat_startup
   * - supply_fast
     - Supply current in fast mode, vdda and vddd summed
     - ≤ 120 uA
     - 110.87 uA
     -
     -
     - extracted core
     - CI 5513a19, gostherm, supply
   * - supply_lowpower
     - Supply current in low-power mode, vdda and vddd summed
     - ≤ 30 uA
     - 23.81 uA
     -
     -
     - extracted core
     - CI 5513a19, gostherm, supply
   * - logic_bench
     - Failed checks of the self-checking bench of the conversion control around the model
     - 0 checks
     - 0
     -
     -
     - model
     - CI 5513a19, gostherm, logic_bench
   * - logic_reset
     - Outputs unknown after reset in Icarus
     - 0 outputs
     - 0
     -
     -
     - RTL
     - CI 5513a19, gostherm, logic_reset
   * - route_violations
     - Routing violations of the logic in the kit's stock OpenROAD flow
     - 0
     - 0
     -
     -
     - routed logic
     - CI 5513a19, gostherm, flow
   * - slack_slow
     - Worst setup or hold slack at the slow corner with a 5% derate
     - ≥ 0 ns
     - 0.534
     -
     -
     - routed logic
     - CI 5513a19, gostherm, flow
   * - slack_fast
     - Worst setup or hold slack at the fast corner with a 5% derate
     - ≥ 0 ns
     - 0.105
     -
     -
     - routed logic
     - CI 5513a19, gostherm, flow
   * - gbw_fast (core)
     - Fast-mode op-amp gain-bandwidth into 2 pF
     - ≥ 5 MHz
     - 11.67 MHz
     - 9.67 MHz
     - 13.88 MHz
     - extracted core
     - CI 5513a19, core, opamp_ac
   * - pm_fast (core)
     - Fast-mode phase margin, lowest over the integrator and chop states
     - ≥ 60 deg
     - 66.1 deg
     - 67.6 deg
     - 63.3 deg
     - extracted core
     - CI 5513a19, core, opamp_ac
   * - pm_lowpower (core)
     - Low-power phase margin, lowest over the integrator and chop states
     - ≥ 60 deg
     - 64.2 deg
     - 65.4 deg
     - 62.4 deg
     - extracted core
     - CI 5513a19, core, opamp_ac

The logic, reset and flow rows run at one setting, listed under tt. The low-power conversion, the
offset and the supply current run at tt alone.

The project adds one row of its own, held to the plan's budget for the leakage into the virtual
ground.

.. list-table::
   :header-rows: 1
   :widths: 13 35 9 10 11 10 12

   * - row
     - parameter
     - limit
     - fast_hot
     - netlist
     - samples
     - run
   * - leakage_drift
     - Error from leakage into the virtual ground with the op-amp chopped, low-power mode, held
       integrator
     - ≤ 0.2 K
     - 0.0050 K
     - extracted core
     - worst of 30
     - CI 5513a19, gostherm, leakage_drift

Further figures from the same runs, with no limit of their own:

- The analog error of the 128-cycle conversions (the code plus the integrator's residue against
  128·μ) is 0.088, 0.089 and 0.101 count fast at tt, slow_cold and fast_hot, and 0.064 count in
  low-power mode at tt (CI 5513a19). The rest of each code error is quantisation.
- The low-power gain-bandwidth is 1.214, 1.012 and 1.449 MHz at tt, slow_cold and fast_hot. The DC
  gain, read from the loop gain at β = 1, is 83.8, 84.1 and 82.9 dB fast and 86.3, 86.5 and
  85.4 dB low-power (CI 5513a19, core, opamp_ac).
- Of the supply current at tt, vdda draws 109.78 uA fast and 23.666 uA low-power, and vddd
  1.088 uA and 0.144 uA (design run of the supply bench). Over 30 mismatch samples at tt the fast
  current has a mean of 110.7 uA and a sigma of 2.35 uA (highest 116.3 uA), and the low-power
  current 23.74 uA and 0.52 uA (highest 24.83 uA) (CI 5513a19, supply_mismatch).

Op-amp loop gain
~~~~~~~~~~~~~~~~

.. figure:: loop_gain.png

   Loop gain and phase of the op-amp in the integrator state of lowest phase margin, each mode,
   at the three corners (extracted core). The picture is generated by ``doc/plots.py``
   (``make core_plots``) from the loop-gain files of opamp_ac in the core configuration of
   CI 5513a19.

The lowest margin is in the reset state (β = 1) at every corner and in both modes.

Layout of the core
------------------

The op-amp with its bias devices and the capacitor network are drawn in Magic. Both pass the kit's
DRC, without the density and antenna rules, and match their schematics in the core configuration
of the same CI run. The wiring below is the extracted capacitance of each cell.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - cell
     - area
     - wiring
     - matching
   * - opamp
     - 30,438 um²
     - 1,401 fF
     - ABBA input pair between dummies, interdigitated mirror with dummies, M4 split around the tail
       source, compensation capacitor as an array of 25 units
   * - sc_network
     - 41,708 um²
     - 404 fF
     - One row of 36 cap_cmim units, the 32 of C_vbe, C_ptat and C_int mirrored about the middle,
       two dummies at each end

.. figure:: ../layout/opamp.png

   The drawn op-amp, generated from its GDS by ``layout/snapshot.py``.

.. figure:: ../layout/sc_network.png

   The drawn capacitor network, generated from its GDS by ``layout/snapshot.py``.

Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan.
Each finding below was fixed in the plan before design started.
The table keeps, for each finding, the test or run that covers it in this project and what that run gave.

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
     - conversion_fast at slow_cold with the drawn core extracted: code 35 at 45, 50 and 55% duty with the final decks (reltol 3e-4), and code plus residue within 6.6e-4 of the 50% reading (within 7.6e-4 at 45 and 54.9% on the earlier op-amp and decks). Met. integrator_ratio at slow_cold (design run): the low-power step ratio moves by under 3e-5 with duty, and the fast-mode ratio by -1.05e-3 from 50% to 55% on the final design, 5% over the bound. The rest of the move is the settling of vbe_lo in the shortest phase 2; an 8 um PTAT bottom-plate pair meets the bound at -0.86e-3 but raises the current into vg (DR12), so it was not taken. Listed as pending (duty_settling). See the note on the design runs.
   * - DR2
     - The comparator fired on the clock edge that ends phase 2, so ``sel`` could flip while a phase-2 switch was still closed; ``run`` and ``int_rst`` raced the same edge.
     - high
     - Comparator clocked from the non-overlapped phase 1; ``run`` and ``int_rst`` retimed in the 3.3 V domain; the unselected branch holds its phase-1 state.
     - switch_timing (design run, schematic): the shortest time from the last phase-2 switch opening to a change of ``sel``, ``run_hv`` or ``int_rst_hv`` is 21.7 ns at tt, 25.5 ns at slow_cold and 19.0 ns at fast_hot, against 5 ns. Met. conversion_fast now measures the same margin over every change of ``sel``, ``run_hv``, ``int_rst_hv`` and ``chop_hv`` around ``run``: 18.2 ns at tt, 21.3 ns at slow_cold and 15.9 ns at fast_hot (drawn op-amp and sc_network extracted, CI). Met.
   * - DR3
     - Phase margin set at beta = 0.75, while the integrator holds at 0.84 to 0.94 and resets at beta = 1, where the margin fell to 52 to 57 degrees.
     - medium
     - The geometric program and opamp_ac take beta = 1 and every integrator state; the row takes the lowest margin.
     - opamp_ac at every corner, both modes (schematic): the lowest margin is at beta = 1 in every case, 66.9, 68.4 and 64.0 degrees fast and 67.3, 68.1 and 66.1 degrees low-power at tt, slow_cold and fast_hot. Met.
   * - DR4
     - NMOS junction leakage on the virtual ground at 125 C, about 50 fA, costs about 2 K in low-power mode.
     - high
     - Bottom-plate and reset switches are hv PMOS in an n-well at vcm; leakage budget 5 fA; the model carries a leakage term.
     - sc_leakage, a DC run of sc_network at fast_hot in each switch state (extracted): 0.15 fA in the hold, VBE and PTAT phase-2 states and 0 in reset with vg at vcm. Met. With the op-amp offset on vg the current rises with vg - vcm, which DR10 and DR12 take up. The model's leakage term is built: model_trim reads the current into vg against vg - vcm from 25 to 125 C (68, 83 and 125 fA/mV at 125 C at tt, extracted sc_network) and carries it into every model conversion.
   * - DR5
     - The start-up wait counted from ``rst_n``, so with vdda late and ``start`` high a conversion ran on an unbiased front end and still gave ``done``.
     - medium
     - ``bias_ok`` gates the start-up wait; a conversion under way when it falls ends without ``done``.
     - logic_bench (Icarus, conversion control with the real-number model, 4096 cycles, -40, 25 and 125 C): with ``start`` held high and ``bias_ok`` held back 100 cycles, nothing integrates before ``bias_ok`` and the first ``done`` carries a full conversion. A loss of ``bias_ok`` in the second half ends ``run`` and ``chop`` and gives no ``done``. 0 failures. late_supply (tt, drawn op-amp and sc_network extracted, the op-amp before its resizing for the GBW floor) runs the macro on transistors with ``start`` high and vdda rising 100 us after ``rst_n``: ``bias_ok`` rises 4.0 us into the ramp and ``run`` 19.5 us after the ramp starts, for exactly 128 cycles, and the first ``done`` gives code 45, the code of conversion_fast at tt. Met.
   * - DR6
     - A mode and clock change during back-to-back conversions ran one conversion at 1 MHz on the low-power op-amp and gave a wrong code with ``done``.
     - medium
     - A change of ``fast_mode`` while busy abandons the conversion without ``done`` and restarts in the new mode.
     - logic_bench: a change of ``fast_mode`` in the first and in the second half of a conversion gives no ``done``, takes the new mode, and the restarted conversion runs exactly 4096 cycles, with ``chop`` low from the edge that ends ``run``. 0 failures. mode_change (tt, drawn core extracted with the op-amp before its resizing, host clock of 100 kHz and then 1 MHz through a kit buffer) abandons the low-power conversion after 2.6 cycles without ``done``, restarts for 128 cycles in fast mode and gives code 45 with an analog error of 0.041 count. Met.
   * - DR7
     - One supply run with the logic as standard-cell transistors over both modes would take 76 to 135 minutes on one thread.
     - high
     - supply is a command bench: the macro with compiled logic for vdda, and the logic alone as kit standard cells for vddd.
     - supply and conversion_fast at tt on the schematic, each ngspice run on one thread on a shared 8-core machine. supply: four simulations (macro and logic, each mode) took 59.6 CPU minutes in all and 28 minutes of wall time, with 90,021, 21,122, 69,078 and 22,031 timepoints (fast macro, fast logic, low-power macro, low-power logic). conversion_fast: 18.9 CPU minutes and 164,992 timepoints, over the plan's 10-minute budget for a 128-cycle conversion (see the note on the conversion run time).
   * - DR8
     - The -40 C residual after trim moves about 1.7 K per unit of alpha, and an rhigh core resistor doubles the curvature error.
     - medium
     - rppd core resistor; alpha = 7.5 as 15Cu over 2Cu, final ratio from a curvature sweep.
     - The core resistor is rppd (ptat_core). front_end_curvature (tt, schematic) sweeps the front end from -40 to 125 C: the largest error after a 25/105 C trim is 0.97, 0.18, -0.58 and -1.31 K at alpha 6.5, 7, 7.5 and 8, so C_ptat is 14 units and alpha is 7 (see the note on the capacitor ratio). model_trim at tt without mismatch (model, ``make`` target in model/model.mk): worst error after trim 1.60, 0.87 and 0.80 C at C_ptat 13, 14 (built) and 15 units over C_vbe 2. Met at the built ratio. This run was made before the model's DC block runs were tightened to reltol 1e-6 and was not repeated.
   * - DR9
     - The dead-zone estimate was off by two, 1.5e-4 in mu (0.11 K) where under 0.05 K was booked.
     - low
     - C_int = 16Cu, booked as 1e-4 (0.1 K at 80 dB).
     - Model at the lowest DC gain of the extracted op-amp (82.9 dB) against 180 dB, 0.01 C steps around mu = 2/5: the codes differ at 1 of 201 points and no code holds longer than 0.21 C. At 60 dB, 24 points differ and one code holds 0.26 C. The dead zone is below one count of a 4096-cycle code. Met.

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
     - Fixed. logic_bench checks at every falling clock edge that ``int_rst`` is the complement of ``run``. conversion_lowpower starts its conversion after about 18 idle cycles at 100 kHz, on transistors.
   * - R2.2
     - Op-amp rows that the specification sets on the extracted layout are judged on the schematic in a configuration of kind models.
     - A configuration of kind analog for the drawn op-amp and capacitor network, running opamp_ac on the extracted netlist with the same limits.
     - Built. The core configuration (kind analog) runs opamp_ac on the extracted op-amp biased by ptat_core and loaded by the extracted sc_network, with the locked limits of the core, and the macro's configuration simulates the same extracted cells in every bench.
   * - R2.3
     - The trim bench reads only at the supply used for trimming, so a supply-dependent error is trimmed out and never seen.
     - model_trim takes trim coefficients at 3.3 V and reads at 2.97, 3.3 and 3.63 V with the same mismatch seed; a supply term joins the error budget.
     - Built. model_trim takes the trim at 3.3 V and reads at 2.97, 3.3 and 3.63 V with the same mismatch seed. The supply term was 0.21 to 0.22 C (one count) over the 29 samples of the three corners that gave a value in the CI run of 5759820: a reading at 2.97 V sits about 0.14 C above one at 3.3 V and one at 3.63 V about 0.14 C below, because VBE moves 1.75 mV per volt. model_trim prints it as ``supply_term_c``.
   * - R2.4
     - A one-cycle ``start`` during the bias wait is lost while ``busy`` reads low, so the host waits for a ``done`` that never comes.
     - ``busy`` is high whenever ``start`` would not be accepted, including reset and every bias wait. ``busy`` falling without ``done`` means the conversion was abandoned.
     - Fixed. logic_bench refuses a ``start`` during the bias wait with ``busy`` high, ignores a one-cycle ``start`` in the last busy cycle, and accepts one in the first idle cycle. 0 failures.

Review at the first landing
---------------------------

The first landed design was measured on the schematic, and the chopped op-amp that it led to was read once more against the specification and the plan.
The rows below keep what the later runs gave.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR10
     - The vg-side PMOS switches sit in n-wells at vcm, so the op-amp offset biases their junctions. sc_leakage gave 287 fA into vg at 3 mV of offset at fast_hot, booked as 2.9 fC a low-power cycle and about 8 K after trim.
     - high
     - The op-amp is chopped once per conversion. ``chop`` is high for the second half of ``run``, carried through the switch driver and retimed on phase 1.
     - Built. The charge of the finding is 287 fA over 10 us, which is 2.9 aC and not 2.9 fC, so the error is about a thousandth of the one booked. leakage_drift (project row, fast_hot, low-power mode, held integrator, 30 mismatch samples, schematic op-amp and extracted sc_network) reads the drift of vint in each half of a 2 ms hold: worst 0.0066 K after chopping on the schematic op-amp, 0.0061 K with the first drawn op-amp extracted and 0.0056 K with the resized one (CI), against the row's 0.2 K. The sample nearest 3 sigma (-3.77 mV) takes 812 fA (0.029 K) with ``chop`` held low and -36 fA (0.0013 K) chopped. Met.
   * - DR11
     - A chopper that swaps the pair's drains between a fixed mirror diode and the M2 gate leaves the mirror's mismatch unchopped.
     - high
     - A mirror chopper keeps each pair drain on its own mirror device and swaps which drain drives the mirror gates and which drives M2. The unchopped offset is held to about 20 uV.
     - Built. The systematic part was the gate voltage of M2 against the mirror's, divided by the first-stage gain, and one M2 width cannot match both modes. M2 is matched in fast mode, and a segment switched in by ``fast_hv`` matches it in low-power mode (see the note on the op-amp's systematic offset). opamp_offset (tt, 30 samples, extracted): half the sum of the two states has a mean of +3.9 uV fast and +1.4 uV low-power, with samples from -17 to +29 uV (sigma 12 and 8 uV), against -39 to -70 uV and +38 to +53 uV before. Without mismatch at the four crossings it is -7.3 to 9.7 uV fast and -20.0 to 17.2 uV low-power. Met at the plan's about 20 uV.
   * - DR12
     - After chopping, the even part of the junction current at 4.5 mV (3 sigma) is still five to six times the 5 fA budget, and the input chopper adds diffusions to vg.
     - high
     - The current into vg may rise at most 17 fA per mV of vg - vcm at fast_hot, counting the chopper's diffusions, or the offset must fall.
     - sc_leakage at fast_hot, vg at vcm +/- 4.5 mV, drawn sc_network with a stand-in for the chopper's two vg diffusions: 75, 91 and 136 fA/mV in the hold, VBE phase 2 and PTAT phase 2 states (126 to 206 before the switches were matched), 10.8 fA of even part over a cycle. Not met. The current follows the kit junction model's gate-edge term, about 7.5 fA/mV per um of switch width on vg. Two narrower networks gave 62, 78 and 93 fA/mV (PTAT pair at 2 um) and 54, 63 and 86 fA/mV (also the VBE pair and the reset switch at 0.5 um), but cost step-ratio settling (DR1) and low-power phase margin in the reset state (60.95 degrees at fast_hot), so they were taken back (see the note on leakage into the virtual ground). The 5 fA budget comes from the charge of DR10, so it is a thousand times tighter than the leakage share of the error after trim. Listed as pending (leakage_slope).
   * - DR13
     - No bench could see the leakage, and a miswired chopper would pass every row.
     - medium
     - The fixed-seed integrator run of DR10, opamp_offset in both chop states, and a planted chopper fault that moves a figure of the model.
     - leakage_drift and opamp_offset as in DR10 and DR11. signoff picks the mismatch seeds of a row, so the single seed near 3 sigma is taken as the nearest of 30 samples. The model takes half the sum and half the difference of the two offsets from its own unity-gain runs. A planted fault swaps the gates of the mirror chopper in the schematic and the layout: opamp_ac then finds no unity-gain frequency at any corner, so pm_fast fails, and in model_trim's offset run the op-amp gain turns from +15,736 to -15,736 and the 125 C offset goes from 14 uV to 556 mV, which model_trim refuses. With ``chop`` held low in the model at a fast_hot sample whose offset was set to -3.77 mV, the low-power code falls by 69 counts at 25 C and the error after trim is 0.35 C against 0.38 C chopped, so the trim removes nearly all of it. Built.
   * - DR14
     - At the 8 MHz floor the fast phase 2 leaves 3.5e-4 of settling error, and the input chopper adds resistance in the loop and capacitance at vg.
     - low
     - GBW floor 9.5 MHz at every corner with the chopper in place, phase margin with its resistance and capacitance.
     - The geometric program takes the extracted wiring of the drawn op-amp as inputs and a 19% allowance for slow_cold, with targets of 12.3 and 1.23 MHz (see the note on the GBW floor). opamp_ac on the extracted op-amp (core configuration, CI): fast GBW 11.92, 9.64 and 14.26 MHz and low-power 1.247, 1.008 and 1.499 MHz at tt, slow_cold and fast_hot; lowest phase margin 66.3, 67.6 and 63.5 degrees fast and 64.2, 65.4 and 62.4 low-power; DC gain at least 82.9 dB. At the four crossings the fast GBW is at least 10.14 MHz and the low-power GBW at least 1.04 MHz. Met. Before the resizing the extracted fast GBW was 9.04 MHz at slow_cold.
   * - DR15
     - The 128-cycle code was 48 against 128 mu = 46.42 at tt, and at least 0.58 count was taken for a charge error of the loop.
     - high
     - The conversion benches print the analog error, the code plus the integrator's residue against 128 mu, with a budget of 0.5 count at every corner.
     - Built. The cause was unequal bottom-plate switches on C_ptat (8 um on vg against 4 um on vcm): integrator_charge gave 1.66 counts over 128 cycles. Matched switches give 0.13 (see the note on the charge error of the PTAT bottom-plate switches). conversion_fast on the whole macro with the drawn op-amp and sc_network extracted (CI): analog error 0.088 count at tt, 0.089 at slow_cold and 0.098 at fast_hot. Met. conversion_lowpower at tt: 0.063 count. Met. Before the op-amp was resized for the GBW floor the same runs gave 0.041, 0.048, 0.038 and 0.084. The 0.58 count of the finding came from a residue read after the next conversion's reset.
   * - DR16
     - opamp_ac biased the op-amp from a stand-in, built its own capacitor network and reached its operating point through the transient fallback.
     - medium
     - opamp_ac takes the bias from ptat_core and front_end, loads the op-amp with sc_network in each integrator state and chop state, with the integrator's gate levels.
     - Built. One loop is set to each of four states, two chop states and two modes in turn, each parsed afresh from nodesets taken at the end of a 5 us supply ramp of the loop at the same corner. No case falls back to a transient operating point at tt, slow_cold, fast_hot or the four crossings with the drawn cells extracted, nor under the planted compensation fault at the three corners (see the note on the operating point of opamp_ac). A 15 MOhm rhigh resistor from the output plate to vg holds the DC point with the reset switch open, with its pole near 7 kHz. Figures as in DR14.
   * - DR17
     - A 128-cycle conversion took 19 CPU minutes at tt, ran past 40 minutes at slow_cold and stopped at fast_hot, and CI took 2,441 s.
     - high
     - At most 10 CPU minutes for a 128-cycle conversion at every corner.
     - Not met in low-power mode. The decks run at reltol 3e-4 with simulator breakpoints across the non-overlap delay after each clock edge, after two bursts of timepoints at each clock edge instead of four, the clock through a kit buffer, xtrtol 7 once the bias is up, KLU, npn13G2 self-heating off and an 8-cycle bias wait. conversion_fast takes 9.1, 8.9 to 9.3 and 9.2 CPU minutes at tt, slow_cold and fast_hot and conversion_lowpower 10.6 and 11.4 at tt in two runs of the final design, on a shared machine (53,575 to 63,412 accepted timepoints in CI); at tt the code is the same as at reltol 1e-4 and the analog error within 0.004 count. The 'timestep too small' stops that blocked looser tolerances are a NaN in the solution, which ngspice reports at the first BJT that meets it, and not a fault of the npn13G2 (see the note on the run time of the conversion). The whole ``.ci/run`` took 1,246 s of wall time. conversion_lowpower stands on the pending list as conversion_run_time.

Review at the third landing
---------------------------

The landed macro was read and measured again: a fresh-clone CI run, a probed rerun of the model_trim sample that gave no value, the model with one parameter moved, and short mismatch runs of single blocks.
The findings below are the part that the power-up, bias and supply work takes up.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR18
     - The switch driver's retiming flip-flops powered up with the integrator open in model_trim's fast packet run at fast_hot (sample 3); the op-amp railed, the reset switch's vint diffusion held vcm near vdda - 0.66 V, and the sample gave no value. A host that starts the clock late leaves the product in the same state.
     - high
     - While ``bias_ok_hv`` is low the switch driver clears a three-stage register on phase 1 and holds ``int_rst_hv`` high and ``run_hv`` and ``chop_q`` low without a clock; the register releases on the third phase 1 with the flag high, and the logic's ``bias_ok`` is that release through a down level shifter.
     - powerup (project rows powerup_vcm, powerup_vint and powerup_held, nominal netlist at slow_cold and fast_hot in CI): the host starts the clock 20 us after the supply, and three cases (ramp in fast and low-power mode, railed integrator in low-power mode) are read when the hold releases. On the nominal netlist (design runs with signoff sim, slow_cold on the former PTAT core and fast_hot on the resized one): release at 22.5 us fast and 45.0 us low-power, vcm within 3.2 mV (slow_cold) and 6.8 mV (fast_hot) of the replica, vint within 3.9 and 4.9 mV of vcm, vint held within 0.02 and 1.35 mV before the first clock edge, against 20 mV. In CI dac0dfe fast_hot meets all three rows (6.82, 4.87 and 1.35 mV), and at slow_cold the two ramp cases give 3.16, 3.86 and 2.71 mV while the railed case gives no value on the resized core after five attempts at its start (pending, see the note on the power-up state). Where it runs, the railed case recovers within 0.2 us, as the hold closes the reset as soon as the switch driver has a supply. model_trim's packet runs now hold ``int_rst`` from the start of the ramp through a 30 us bias wait; on the former core, with the clock from the start of the ramp, fast_hot sample 3, which gave no value before, read 0.47 mV of offset at the end of the reset and 1.13 C after trim (design run). To keep CI within its time the fast run now starts its clock four cycles before the packets, so the bias hold keeps its integrator in reset until then (see the note on the power-up of the model's packet run). In CI dac0dfe fast_hot sample 3 gave 0.53 C after trim, and 29 of the 30 samples gave a value; tt sample 4 stopped on a timestep in its fast packet run, which is now tried again at reltol 5e-5, and in CI 27b91a9 it gave 0.47 C, so all 30 samples give a value. Since 381df3d the packet runs run once a corner on the nominal netlist, each sample adding its own capacitor ratios (see the note on the model), and in CI 5513a19 all 30 samples give a value (worst 1.88, 1.95 and 1.56 C at tt, slow_cold and fast_hot). The 30-sample run at slow_cold and fast_hot (make powerup_mismatch) is listed as powerup_samples. See the note on the power-up state of the integrator.
   * - DR19
     - The flag compared a unit PMOS with an hv NMOS whose gate was on vddd, and at ff, -40 C, vddd 1.32 V, vdda 2.97 V with wcs passives it stayed low in 7 of 60 mismatch samples.
     - high
     - The flag compares the unit current with a degenerated mirror of the core's own NMOS side (MNZ with RZA and RZB of rppd), with hysteresis from RZB and a defined low from the start-up node at zero current; it no longer uses vddd.
     - ptat_startup (CI, 12 conditions) now prints the current at which the flag rises, falls in a supply dip and returns, and the flag voltage at zero current; at tt the flag rises at 0.87 to 0.99 of the settled front-end current and returns after the dip at 0.61 to 0.82, above where it fell. On the resized core ptat_startup with 30 mismatch samples at each of the five crossings, fast_cold_low (ff, -40 C, vdda 2.97 V, vddd 1.32 V, wcs passives) among them, ended with ``bias_ok_hv`` high in every sample, read it low at zero current and saw it fall and return in the dip (design run, schematic). Met. See the note on the bias_ok threshold and the note on the design runs.
   * - DR20
     - The unit current spread 7.75% (1 sigma) with mismatch, and 27 of 100 samples at tt drew more than 120 uA in fast mode; the supply rows judge the nominal netlist alone.
     - high
     - Q1 as several instances against many more Q2 and a larger MN1/MN2 pair; the supply current over mismatch is held at tt.
     - supply_mismatch (project rows, 30 samples at tt in CI): the static vdda current of each sample's operating point in each mode, plus the nominal switching and vddd currents. The split of the former spread was 4.5% from the emitter-area draw, 5.7% from MN1/MN2 and 1.4% from MP1/MP2. The core is now 6 Q1 against 96 Q2 instances, MN1/MN2 at 36 um by 18 um and core branches at a quarter unit: the unit current spreads 1.97% (unit_current_spread, limit 3%) in the bench's first run (design run before CI). The nominal supply bench at tt on the present design gives 110.87 uA fast and 23.81 uA low-power (design run). Met on the nominal netlist; the 30-sample rows run in CI. See the note on the supply current over mismatch.
   * - DR24
     - A unit current held to 3% still left the fast supply at 114.8 uA with about 3.2 uA of sigma, so the worst of 30 samples would sit near 121 uA.
     - high
     - The whole supply current is held: mean plus 3 sigma within 120 uA and 30 uA, by a smaller spread or a lower mean.
     - supply_mismatch rows supply_fast_3sigma and supply_lowpower_3sigma (statistic 3sigma over 30 samples at tt). The core's branches at a quarter unit and R1 set for the former unit current at slow_cold bring the fast mean to 110.2 uA at 2.36 uA of sigma (mean plus 3 sigma 117.3 uA, highest sample 115.8 uA) and the low-power mean to 23.5 uA at 0.52 uA (25.1 uA, highest 24.6 uA) in the bench's first run (design run before CI). The op-amp's own bias mirror sets about 1.2 uA of the fast sigma whatever the core does. The bench's switching part was taken again after the bias hold was added (2.79 uA fast and 0.30 uA low-power, against 2.33 and 0.06 uA), which moves each sample up by that much.
   * - DR25
     - The hold acts asynchronously while the logic samples ``bias_ok`` on clock edges, so a 2 to 8 us dip could reset the integrator and drop a packet that the logic still counts; a threshold that follows the core's current compares zero with zero at power-up.
     - medium
     - The logic's ``bias_ok`` is the hold itself, so every hold abandons the conversion; the flag has hysteresis and a defined low at zero current.
     - bias_dip (design run, tt): vdda dips to 1.5 V for 2 us halfway through ``run`` of a 128-cycle conversion with ``start`` held high. bias_dip (design run, tt, drawn core extracted, resized PTAT core): with vdda dipping to 0.5 V for 2 us from 88 us, the logic's ``bias_ok`` falls 0.74 us into the dip, ``run`` ends after 67 of 128 cycles and no ``done`` comes for that conversion. Met. A dip to 1.5 V for 2 us leaves the core's current above the flag's falling threshold, so nothing is held and the conversion runs on; this is listed as supply_dip. ptat_startup shows the defined low and the hysteresis (DR19).

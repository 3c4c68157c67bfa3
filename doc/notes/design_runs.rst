Design runs outside CI
======================

These runs answer findings of the design review and the crossings of the specification's ranges.
They are too long for CI, or sit at corners that CI does not run.
Each was run once with ``signoff sim`` on one ngspice thread, on a machine shared with other jobs.
The drawn op-amp and sc_network are extracted wherever a bench uses them (the ``[[cell]]`` layout keys), and the other blocks are schematics.
CPU times are ngspice's own where the deck prints them, and the user time of the run otherwise.
``make design_runs`` and ``make crossings`` repeat the runs into build/design_runs.

Clock duty
----------

The fast conversion ran at slow_cold with the clock duty at 45%, 50% and 54.9%.
The code is 35 in all three.
The figure that follows the duty finely is the code plus the integrator's residue at the end of ``run``, which we convert to counts with the packet size of the 50% run (0.13696 V a count) so that the three share one scale.

=====  ====  ==========  ================  ==============  =========  ===========
duty   code  residue     code + residue    against 50%     CPU time   timepoints
=====  ====  ==========  ================  ==============  =========  ===========
45%    35    -0.1829     34.817            +2.4e-4         903 s      71,592
50%    35    -0.1912     34.809                            901 s      71,254
54.9%  35    -0.2178     34.782            -7.6e-4         911 s      71,039
=====  ====  ==========  ================  ==============  =========  ===========

The readings agree within 1e-3 of each other, which meets the design review's bound.
In the ratio μ the spread is 2.7e-4, or 0.035 count of 128.
The analog error at 50% is 0.048 count, as in CI, and 0.041 count at 54.9%.

These three runs used the earlier op-amp and the decks at reltol 1e-4.
There the run at exactly 55% stopped with 'timestep too small' at 39.5 us, on Q2 of the PTAT core (``xbias.xq2[7]``), after 395 s of transient analysis, and the 54.9% run stood in for it.
With the resized op-amp and the decks at reltol 3e-4 (see the note on the run time of the conversion), the 45% and 55% runs both finished.

=====  ====  ==========  ================  ==============  =========  ===========
duty   code  residue     code + residue    against 50%     CPU time   timepoints
=====  ====  ==========  ================  ==============  =========  ===========
45%    35    -0.1370     34.863            +1.3e-4         536 s      53,138
50%    35    -0.1415     34.859                            605 s      52,870
55%    35    -0.1646     34.835            -6.6e-4         553 s      52,868
=====  ====  ==========  ================  ==============  =========  ===========

The 50% run is the one of CI (its time is ngspice's elapsed time there), and the 45% run was repeated after the fix of the ΔVBE read below, with an analog error of 0.086 count.
The readings again agree within 1e-3.

conversion_fast read ΔVBE one step before a whole clock period, which is the end of phase 1 only at 50% duty.
At 45% that read fell 30 ns into phase 2, so the deck printed ΔVBE as 20.8 mV and a code error of 15.2 counts (15.9 in the run above).
The code and the residue are read at the duty's own phase ends and were not affected, and the tables do not use the deck's ΔVBE.
Both conversion decks now read at the end of phase 1 for any duty.

Step ratio
----------

integrator_ratio runs the front end, the integrator, the switch driver and the comparator with a fixed branch pattern (one VBE cycle in three) over 24 cycles.
It reads each step of vint and divides the mean PTAT step by the mean VBE step.
It also gives the same ratio of the ideal packets from the front-end voltages at the phase ends, and the quotient of the two.
The runs are at slow_cold, where the op-amp and the front end are slowest.

=========  =====  ==========  ============  ===========  ==============  ========
mode       duty   step ratio  packet ratio  quotient     against 50%     CPU time
=========  =====  ==========  ============  ===========  ==============  ========
fast       45%    0.37282     0.37275       1.0002       +7.5e-4         185 s
fast       50%    0.37254     0.37258       0.99988                      193 s
fast       55%    0.37211     0.37224       0.99964      -1.15e-3        200 s
low power  45%    0.37323     0.37293       1.0008       -3e-5           221 s
low power  50%    0.37324     0.37293       1.0008                       201 s
low power  55%    0.37324     0.37293       1.0008       0               202 s
=========  =====  ==========  ============  ===========  ==============  ========

In low-power mode the ratio does not move with the duty.
In fast mode it moves by -1.15e-3 from 50% to 55%, which misses the 1e-3 bound.
About four fifths of that comes from the front end, because the packet ratio moves by -0.91e-3 and the integrator's quotient by -0.24e-3.
The PTAT packet falls by 33 uV (38 uV of ΔVBE) when phase 2 shortens, so vbe_lo has not settled to the plan's 10 uV at the end of a 55% phase 2 at slow_cold.
In the reading this is 2.3e-4 of μ, or 0.03 count of 128, which agrees with the 54.9% conversion above.
At tt the same step from 50% to 55% duty moves the fast-mode ratio by -2.8e-4 (0.53067 to 0.53052, 186 and 184 s), which meets the bound.

The fast-mode runs at slow_cold were repeated for three changes that aim at the 55% figure.

==========================================================  ==================  ==================  ==========
design                                                      ratio at 50%        ratio at 55%        move
==========================================================  ==================  ==================  ==========
op-amp resized for the GBW floor, drawn network             0.37302             0.37263             -1.05e-3
the same with MPBV and MPBC at 2 um, MVBV, MVBC, MRST 0.5   0.37280             0.37223             -1.53e-3
the same op-amp with MPBV and MPBC at 8 um                  0.37328             0.37296             -0.86e-3
==========================================================  ==================  ==================  ==========

The faster op-amp takes a tenth off the move, and the rest follows the resistance in series with C_ptat, where the 26 kOhm of vbe_lo at 1 uA is most of it.
The 8 um pair meets the bound, but it raises the current into vg at fast_hot to 102, 118 and 222 fA/mV in the hold, VBE and PTAT phase-2 states (sc_leakage, extracted), against 75, 91 and 136 with 4 um, so the drawn network keeps 4 um.
A larger unit current would shorten the vbe_lo pole, but supply_fast is 114.8 uA against its 120 uA limit.
The fast-mode step ratio therefore stays 5% over the bound at 55% duty at slow_cold, which is 2.1e-4 of μ, or 0.03 count of 128.

The fixed pattern moves more VBE charge than PTAT charge at slow_cold, so vint ends about 0.3 V below vcm, which is a harder case for the op-amp than the conversion.
Both steps are 0.5 to 0.6% below their ideal packets in every case, a gain error that is common to the two branches and leaves the ratio alone.
With the trapezoidal steps of integrator_charge this bench stopped on Q2 of the PTAT core at 36.5 us, so it runs with gear and KLU as the conversion decks do.

Late analog supply
------------------

late_supply and mode_change below ran on the design before the bias hold and the resized PTAT core, and were not run again on the present design.
late_supply ran at tt with the drawn op-amp and sc_network extracted.
vdda starts to rise 100 us after ``rst_n`` with ``start`` high.
``bias_ok`` rises 4.0 us into the ramp and ``run`` 19.50 us after the ramp starts, for 128 cycles.
The first ``done`` gives code 45, the code of conversion_fast at tt.
The run took 1,088 s on one thread (the deck prints no CPU time).

Mode change during a conversion
-------------------------------

mode_change runs the macro at tt with a host clock that follows ``fast_mode``, 1 MHz in fast mode and 100 kHz in low-power mode, picked in the host's own logic and fed through a kit buffer as in the conversion decks.
Both changes of clock fall where both host clocks are low.
The host settles the bias in fast mode, drops to low power at 17.25 us and raises ``start``, and goes back to fast mode at 83.25 us, while the low-power conversion runs.

=============================================  =======================
event                                          result
=============================================  =======================
low-power ``run``                              57.5 to 83.5 us (2.6 cycles)
``done`` before the restarted conversion ends  none
restarted ``run``                              87.5 to 215.5 us, 128 cycles, ``fast`` high
first ``done``                                 216.5 us, code 45
code against the front end's own ratio         0.56 count (44.44 expected)
analog error                                   0.041 count
=============================================  =======================

The conversion is abandoned without ``done``, restarts under the new mode and gives the code of conversion_fast at tt.
The run took 930 s and 76,193 timepoints.

Crossings
---------

signoff/crossings.toml holds four corners that cross the ranges of the locked ones.

================  =======  =====  =====  ======  ========================
corner            process  vdda   vddd   temp    res, cap, hbt
================  =======  =====  =====  ======  ========================
slow_cold_high    ss       3.63   1.08   -40 C   wcs
fast_hot_low      ff       2.97   1.32   125 C   bcs
tt_passives_high  tt       3.3    1.2    25 C    res and cap wcs, hbt typ
tt_passives_low   tt       3.3    1.2    25 C    res and cap bcs, hbt typ
================  =======  =====  =====  ======  ========================

Each block's shortest bench ran once at each of them.
opamp_offset ran without mismatch, so it gives the systematic offset, which chopping does not remove.

The table gives each figure at slow_cold_high, fast_hot_low, tt_passives_high and tt_passives_low, in that order, with the bound that judges it.
"Specification" is one of its rows and "plan" a figure of the plan.

=====================  ==========================  ================================  ======================  ========
bench                  figure                      values                            bound                   result
=====================  ==========================  ================================  ======================  ========
ptat_startup           settling time               5.93, 3.56, 5.63, 3.74 us         20 us, specification    met
opamp_ac               GBW, fast                   10.28, 13.67, 10.14, 14.23 MHz    5 MHz, specification    met
opamp_ac               GBW, fast                   as above                          9.5 MHz, plan           met
opamp_ac               GBW, low power              1.09, 1.42, 1.04, 1.52 MHz        0.95 MHz, plan          met
opamp_ac               phase margin, fast          68.2, 63.1, 68.7, 63.6 degrees    60, specification       met
opamp_ac               phase margin, low power     65.4, 62.4, 65.7, 62.4 degrees    60, specification       met
opamp_ac               DC gain, fast               84.1, 82.9, 83.8, 83.7 dB         80 dB, plan             met
opamp_ac               DC gain, low power          86.4, 85.3, 86.3, 86.2 dB         80 dB, plan             met
opamp_offset           systematic offset, fast     8.6, -7.3, 9.7, -3.9 uV           about 20 uV, plan       met
opamp_offset           systematic offset, low pwr  17.2, -20.0, 3.5, -1.1 uV         about 20 uV, plan       met
comparator_decision    decision time, 1 mV         1.31, 1.68, 1.41, 1.33 ns         100 ns, plan            met
switch_timing          non-overlap gap             18.1, 14.9, 19.1, 14.0 ns         10 to 40 ns, plan       met
switch_timing          phase-2 margin              19.6, 17.4, 20.9, 15.8 ns         5 ns, plan              met
switch_timing          vdda current, fast          2.95, 2.17, 2.61, 2.30 uA         8 uA, plan              met
sc_leakage             current into vg, hold       0.15, 0.15, 0.15, 0.15 fA         5 fA, plan              met
sc_leakage             slope at vcm +/- 4.5 mV     0.05, 134, 0.02, 0.02 fA/mV       17 fA/mV, plan          missed at fast_hot_low
sc_leakage             even part at 4.5 mV         0.13, 16.0, 0.11, 0.11 fA         5 fA, plan              missed at fast_hot_low
vcm_kick               error 400 ns after 80 fC    9, 27, 10, 25 uV                  50 uV, vcm follower     met
vcm_kick               error 400 ns after 150 fC   18, 53, 19, 49 uV                 none                    recorded
integrator_charge      charge error of 128 cycles  -0.025, -0.060, -0.035, -0.064       0.5 count, plan         met
=====================  ==========================  ================================  ======================  ========

The op-amp is extracted in opamp_ac and opamp_offset, and sc_network in sc_leakage.
The sc_leakage slope and even part are the worst of the hold, VBE phase-2 and PTAT phase-2 states (72.8, 88.7 and 134.1 fA/mV at fast_hot_low).
The op-amp rows come from a second run after the op-amp was resized for the GBW floor and its low-power M2 segment was added (see the notes on the GBW floor and on the systematic offset).
The first run, on the earlier op-amp, gave 9.47 MHz at tt_passives_high, where the high resistors take the PTAT core current down (0.91 uA a unit in ptat_startup), and a systematic offset of -35 to -105 uV fast and 44 to 49 uV low-power.
The only miss left at the crossings is the leakage slope, which the locked fast_hot corner shows as well.

integrator_charge at tt gives -0.054 count with sc_network extracted and -0.025 count on the schematic.
Each packet error is larger extracted (0.57 mV a VBE packet and -0.39 mV a PTAT packet, against 0.04 and -0.06 mV on the schematic) because both packets come out 0.6 to 0.8% short, a gain error that the two branches share and that leaves μ alone.

The integrator benches needed two changes before they ran.
integrator_charge and integrator_loop had not followed the chopper, so they lacked the ``chop`` input of the switch driver and the ``chop_hv`` lines of the op-amp, and ngspice refused them.
They now hold ``chop`` low through a kit buffer, with the 10 fF chop lines of the macro.
With trapezoidal steps, Q2 of the PTAT core then stopped the run with 'timestep too small' at tt with either passive extreme (at 1.16 and 22.0 us) and at slow_cold_high (38.0 us), and integrator_loop stopped at tt in the supply ramp.
With gear and KLU at the default trtol the stops moved to tt_passives_low (1.18 us) and slow_cold_high (10.5 us).
The conversion decks run their start-up at trtol 1, and with gear, KLU, gmin of 1e-11 and trtol 1 over the whole run integrator_charge runs at tt and at the four crossings and integrator_loop at tt, at about 1.5 times the CPU time.
integrator_loop at tt now gives 0.57 mV a VBE packet, -0.39 mV a PTAT packet and -0.054 count.

CPU times were 3 to 30 s for ptat_startup, opamp_ac, opamp_offset, comparator_decision and vcm_kick, about 1 s for sc_leakage, 208 to 388 s for switch_timing (the longest at slow_cold_high) and 266 to 302 s for integrator_charge.

The figures in this note come from the runs named above, with the op-amp and sc_network extracted and the other blocks on the schematic.

Dip of the analog supply
------------------------

bias_dip runs a 128-cycle fast conversion of the macro at tt with ``start`` held high and dips vdda for 2 us from 88 us, halfway through ``run``.
The drawn op-amp and sc_network are extracted, and the other blocks are schematics with the bias hold and the resized PTAT core.

=====  ====================  ===============  ================  ================  =========
dip    ``bias_ok`` falls      ``run`` cycles   ``done`` for it    code              CPU time
=====  ====================  ===============  ================  ================  =========
0.5 V  0.74 us into the dip   67 of 128        none              none              1,423 s
1.5 V  never                  128              at 153.5 us       46                1,701 s
=====  ====================  ===============  ================  ================  =========

At 0.5 V the core's current collapses, the flag falls, the hold resets the integrator and the logic abandons the conversion, which meets DR25.
At 1.5 V the core keeps more than the flag's falling threshold, so nothing is held, while the op-amp and the switches run far below their supply range.
The conversion gives ``done`` with code 46, one count above the 45 of conversion_fast at tt without the dip.
This stands on the pending list as supply_dip.

bias_ok at the crossings
------------------------

ptat_startup ran with 30 mismatch samples at each crossing of signoff/crossings.toml on the resized PTAT core (schematic, with the drawn op-amp extracted as its load).
fast_cold_low is the crossing of DR19 (ff, -40 C, vdda 2.97 V, vddd 1.32 V, wcs passives).
Each figure is the range over the 30 samples, and each run also dips vdda to 0.8 V after it has settled.

================  ===============  ===============  ============  ============  ============  =========
crossing          settling         Iu               flag rises    flag falls    flag returns  flag idle
================  ===============  ===============  ============  ============  ============  =========
fast_cold_low     10.3 to 11.7 us  0.67 to 0.73 uA  1.53 to 1.68  0.18 to 0.19  0.68 to 0.77  4.5 uV
slow_cold_high    10.1 to 11.5 us  0.67 to 0.73 uA  1.65 to 1.80  0.49 to 0.53  0.74 to 0.83  9.2 uV
fast_hot_low      9.8 to 10.1 us   1.39 to 1.51 uA  0.75 to 0.80  0.40 to 0.43  0.54 to 0.60  9.5 uV
tt_passives_high  8.6 to 10.1 us   0.85 to 0.93 uA  1.17 to 1.26  0.45 to 0.48  0.63 to 0.71  8.0 uV
tt_passives_low   6.9 to 8.5 us    1.04 to 1.13 uA  1.08 to 1.16  0.38 to 0.41  0.64 to 0.72  8.0 uV
================  ===============  ===============  ============  ============  ============  =========

The flag columns are the front end's current at each event over its settled current, and the highest flag voltage while the front end carries under 2% of its settled current.
``bias_ok_hv`` ends high in all 150 runs, reads low at zero current, and falls and returns in the dip.
At -40 C the flag rises while the front end's current still overshoots its settled value, so the fraction passes 1.
The other crossing benches were not run again on the present design.

Power-up with mismatch
----------------------

``make powerup_mismatch`` runs the powerup bench with 30 mismatch samples at slow_cold and at fast_hot (signoff/powerup_mismatch.toml).
It was not run in this session: each sample takes about three CPU minutes, and the machine was taken by the CI runs. The nominal runs of the bench at slow_cold and fast_hot are in the note on the power-up state of the integrator and in CI.

Runs on the real-number model
-----------------------------

These runs use model_trim and the model with parameters from its own block runs (op-amp and sc_network extracted, the other blocks on the schematic).
Every error is after the host's two-point trim at 25 C and 105 C, taken at 3.3 V for each mode and applied at 2.97, 3.3 and 3.63 V, over -40 C to 125 C in 5 C steps.
One count of a 4096-cycle code is about 0.21 K, so each error carries up to about a count of quantisation at the point and at the trim points.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - setting
     - worst error after trim
     - where
   * - DR8
     - tt, no mismatch
     - C_ptat 13 units (alpha 6.5)
     - 1.60 C
     - low power, 2.97 V, -40 C
   * - DR8
     - tt, no mismatch
     - C_ptat 14 units (alpha 7, as built)
     - 0.87 C
     - low power, 2.97 V, -40 C
   * - DR8
     - tt, no mismatch
     - C_ptat 15 units (alpha 7.5)
     - 0.80 C
     - fast, 3.63 V, -40 C
   * - R2.3
     - tt, slow_cold, fast_hot, mismatch
     - supply term, the largest move of the error from 3.3 V to either other supply
     - 0.203 to 0.216 C, one count
     - over the range
   * - DR13
     - fast_hot, mismatch sample 2
     - the sample as measured (+2.21 mV fast, chop low)
     - 0.34 C
     - fast, 3.63 V, 75 C
   * - DR13
     - fast_hot, mismatch sample 2
     - offset set to -3.77 mV chop low and +3.77 mV chop high, chopped
     - 0.38 C
     - low power, 2.97 V, 120 C
   * - DR13
     - fast_hot, mismatch sample 2
     - the same offset with ``chop`` held low in the model
     - 0.35 C
     - fast, 3.63 V, 125 C

The supply term comes from VBE, which rises 1.75 mV per volt of vdda with dVBE nearly still (18 uV/V), so a reading at 2.97 V sits about 0.14 C above the one at 3.3 V on average over the range and a reading at 3.63 V about 0.14 C below, at most one count from it (tt, no mismatch, built ratio).

At 3.3 V the built ratio leaves 0.24 C fast and 0.66 C low-power at -40 C, and 0.11 C at 125 C, so the -40 C end still sets the error, as front_end_curvature found.
One unit of C_ptat either side moves the worst error by +0.73 C and -0.08 C, and its sign at -40 C flips between 14 and 15 units.
The two modes differ by about two counts at the trim points because their packet errors differ (-0.77% and -0.67% fast, -0.59% and -0.66% low-power for the VBE and the PTAT packet at tt), which moves alpha by +0.09% and -0.06%.

Held low, the 3.77 mV offset takes 69 counts off the 25 C code and 56 off the 125 C code in low-power mode, against the chopped run, and the two-point trim takes nearly all of that out.
The current into vg at that offset is about 470 fA at 125 C from the leakage run's 125 fA/mV, which moves a low-power packet by about 5e-5 of its size, below a count.
The offset of the 3 sigma sample is set in the model, since the kit draws a new sample for every deck; the rest of the parameters are those of mismatch sample 2 of model_trim at fast_hot.

DR9 runs the model at tt with the op-amp gain set to 82.9 dB in both modes, the lowest DC gain of opamp_ac over the corners, against 180 dB, in 0.01 C steps over 69.9 to 71.9 C, where mu = 2/5.
At 82.9 dB the 4096-cycle code differs from the one at 180 dB at 1 of 201 points, and no code holds over more than 0.21 C at either gain.
At 60 dB, run as a check that the model shows the effect at all, 24 of 201 points differ and code 1639 holds over 0.26 C.
The dead zone at the lowest corner gain is therefore below one count of a 4096-cycle conversion in this incremental modulator, well inside the 0.1 C that the plan books.

model_trim and model_match runs that close the rows:

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - result
     - CPU time
   * - model_trim, 2 mismatch samples
     - tt
     - 0.37 and 0.50 C
     - 116 s a sample
   * - model_trim, 2 mismatch samples
     - slow_cold
     - 0.76 and 0.88 C
     - 165 s a sample
   * - model_trim, 2 mismatch samples
     - fast_hot
     - 0.40 and 0.34 C, sample 1 on the packet run's second supply ramp
     - 111 s a sample
   * - model_trim, no mismatch
     - tt
     - 0.87 C
     - about 125 s
   * - model_match
     - tt at 25 C
     - code 45 on transistors and 45 in the model (VBE 0.72307 V in both, dVBE 54.947 mV against 54.925 mV)
     - 582 s
   * - model_match
     - slow_cold at 25 C
     - code 45 on transistors and 45 in the model
     - 612 s
   * - model_match
     - fast_hot at 25 C
     - code 45 on transistors (trapezoidal, after the gear run stopped, see the note on model_match at fast_hot) and 45 in the model
     - 584 s

model_trim takes 111 to 165 CPU seconds a sample against its 90 s: the two packet runs take about 44 s each, the front-end and offset runs 17 s and the 204 model conversions about 20 s.

The planted mirror-chopper fault (the gates of the op-amp's mirror chopper swapped between ``chop_hv`` and ``chop_hv_b`` in the schematic and the layout) was applied to a copy and built with ``make netlists layout``.
opamp_ac then finds no unity-gain frequency at tt, slow_cold and fast_hot, so pm_fast, pm_lowpower and gbw_fast give no value and fail.
In the offset run that model_trim takes, at tt without mismatch, the op-amp gain turns from +15,736 to -15,736 in fast mode (and from +20,766 to -20,751 low-power), and the fast offset at 125 C goes from 14 uV to 556 mV, while at 25, 85 and -40 C it stays within 20 uV, because a DC operating point of a follower with positive feedback still exists.
model_trim refuses a gain below 100, so the fault stops it.

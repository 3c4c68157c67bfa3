Op-amp GBW under the plan's floor at slow_cold
==============================================

The plan asks for a fast-mode GBW of at least 9.5 MHz and a low-power GBW of at least 0.95 MHz at
every corner, with the chopper in place. The geometric program aimed at 11.5 and 1.15 MHz, on the
assumption that slow_cold reads 11% below tt. On the extracted op-amp opamp_ac gave 11.13, 9.04 and
13.26 MHz in fast mode (tt, slow_cold, fast_hot) and 0.956 MHz in low-power mode at slow_cold, so
the fast floor was missed at slow_cold and the low-power one was met by 0.6%.

Cause
-----

Three things were missing from the program.

- slow_cold reads 19% below tt in both modes, on the schematic and extracted alike, not 11%.
- Extraction adds 29 fF from out to nc and 11 fF from out to x1 beside Cc, which takes 2% off the
  GBW at tt. It also adds about 0.20 pF of wiring to the first-stage output, 0.19 pF to the mirror
  node and 0.13 pF to the output, none of which the phase budget carried.
- The sizing script doubled M2's width after the program (221 um against the program's 106 um) to
  match its gate voltage to the mirror's, so the program's phase budget saw half of M2's gate.

With the wiring put into the exact phase model of the old design, it reads 62.0 and 61.5 degrees
(fast, low power) against 68.3 and 65.4 without it. opamp_ac at fast_hot gave 62.2 and 61.3
degrees, so the model with the wiring tracks the worst corner within about 1 degree.

Fix
---

- The GBW targets are 12.3 and 1.23 MHz, which puts slow_cold 3% above the floors after the 19%
  and the 2% above.
- The extracted capacitances are program inputs (``wiring_pf``). The Miller wiring adds to Cc in
  the GBW constraint, and the rest adds to the first-stage, mirror and output nodes of the phase
  budget.
- M2 takes part in the program at the width that the gate-voltage match asks in each mode, with
  a low-power segment M2S (see the note on systematic offset).
- The phase budget stays linear in each pole and leaves out the LHP zero's lead, so it reads about
  10 degrees below the exact model. With the wiring in place, a target of 61 in that budget needed
  160 uA in fast mode. The target is now 54.5, which holds the exact model at 66.3 and 63.6 degrees.

========================== ================= ==================
Sizing                     before            after
========================== ================= ==================
GBW targets                11.5 / 1.15 MHz   12.3 / 1.23 MHz
phase budget target        61 deg            54.5 deg
M1a, M1b                   99.5/0.65, 10     111.6/0.55, 12
M3a, M3b                   35.0/1.9, 4       35.2/1.8, 4
M2                         221.1/0.85, 11    157.6/0.85, 16
M2S (low power only)       none              80.0/0.85, 8
M4, M5 (units of M5/4)     16 and 4 units    14 and 4 units
Cc                         20 units, 1.95 pF 25 units, 2.43 pF
Rz                         2.20 kOhm         1.78 kOhm
tail current, fast / low   14.6 / 1.14 uA    19.5 / 1.50 uA
op-amp supply, model       77.5 / 7.0 uA     93.6 / 8.1 uA
========================== ================= ==================

Widths and lengths are in um, followed by the number of fingers. The op-amp's own current from
vdda, measured in the offset testbench at tt without mismatch on the extracted netlist, went from
78.2 to 93.5 uA in fast mode and from 6.4 to 7.6 uA in low-power mode.

Results
-------

The figures come from opamp_ac runs on the extracted op-amp, with the schematic in brackets.

========== ================== ================== ============ ============= =============
Corner     GBW, fast          GBW, low power     PM, fast     PM, low power DC gain, fast
========== ================== ================== ============ ============= =============
tt         11.92 (12.17) MHz  1.247 (1.267) MHz  66.3 (71.9)  64.2 (69.0)   83.8 dB
slow_cold  9.64 (9.82) MHz    1.007 (1.023) MHz  67.6 (72.9)  65.4 (69.8)   84.1 dB
fast_hot   14.26 (14.58) MHz  1.499 (1.526) MHz  63.5 (69.5)  62.4 (67.5)   82.9 dB
========== ================== ================== ============ ============= =============

Both floors are met at every corner, the fast one by 1.4% at slow_cold, partly because the rounded
design's model reads 12.2 MHz against the 12.3 MHz target. The phase margins rose at
every corner. The supply bench, run after the change at tt, gives 114.8 uA against 120 in fast mode and 25.7 uA
against 30 in low-power mode.

Supply against the plan's budget
--------------------------------

The plan gives the op-amp with its bias 30 uA in fast mode and 3.5 uA in low-power mode. The
program minimises the op-amp's branch currents under the GBW, phase, gain, offset, slew and headroom
constraints, so its result is the least current that meets them.

=========================================  ===================  ======================
GBW targets, fast and low power            branch current fast  branch current low power
=========================================  ===================  ======================
9.5 and 0.95 MHz, the floors at tt only    53.3 uA              4.27 uA
11.5 and 1.15 MHz, the first drawn sizing  76.5 uA              6.0 uA
12.3 and 1.23 MHz, the present sizing      92.6 uA              7.1 uA
=========================================  ===================  ======================

The first row was a run of the program outside the build, with the present constraints and the
targets set to the bare floors, without the allowance for slow_cold and the layout. Even there the
budget is missed by 78% and 22%, so it is out of reach for this load and phase margin, and the
specification's supply rows carry the difference.


Supply current over mismatch
============================

Nearly all the supply current follows the PTAT core's unit current. The op-amp takes one unit from
``iref_op`` and multiplies it about 93 times in fast mode, the front end takes nine units and the
core's own branches most of the rest. The plan holds the supply current at tt over mismatch to a
mean plus 3 sigma within 120 uA fast and 30 uA low-power, with every one of 30 samples within the
limits. With Q1 a single npn13G2 against eight Q2 instances and MN1/MN2 at 4 um by 2 um, the unit
current spread 6.8% (1 sigma) in supply_mismatch and 8 of its 30 samples drew more than 120 uA in
fast mode.

Where the spread came from
--------------------------

We solved the static operating point of ptat_core, front_end and the op-amp (schematics) at tt in
fast mode for 30 mismatch samples, with the kit's mismatch switched off (``mm_ok=0``) in every
device but one group at a time. The table gives the unit current's sigma over its mean.

=============================== ============ =============================
Devices with mismatch           former core  new core, before the R1 trim
=============================== ============ =============================
all                             7.98%        1.71%
Q1, Q2 (emitter area draw)      4.52%        1.82%
MN1, MN2                        5.68%        0.49%
MP1, MP2                        1.41%        0.62%
R1                              0.24%        0.11%
=============================== ============ =============================

Outside the unit current, MPR's own draw moves ``iref_op`` by 0.49%, and the op-amp's own bias
mirror moves its current by 0.94% and 1.35% in fast mode (seeds 1 to 30 and 31 to 60) and by 2.1%
in low-power mode. That part, about 1.2 uA (1 sigma) in fast mode, stays whatever the core does.
At the former mean of 114.8 uA it leaves the unit current under 1.2% of sigma, which would take
several hundred bipolars, so the mean had to fall as well.

What was changed
----------------

- Q1 is 6 instances against 96 Q2 instances, a ratio of 16 and 71.2 mV of dVBE at 25 C. The area
  draw then moves the unit current 1.8%. A pair of 8 against 128 was also simulated. It gained
  about 0.3 uA of mean plus 3 sigma for 32 more bipolars in every bench, so the smaller pair was
  kept.
- MN1 and MN2 are 36 um by 18 um (648 um2 each), in weak inversion. The long channel also removes
  most of the former core's dependence on vdda, which came from MN2's drain following the supply.
- The core branches MP1 and MP2 run at a quarter unit (1 um by 32 um, W/L 1/32, the width of the
  units they set), which saves 1.5 uA.
- R1 is 302.1 um long (0.5 um wide, one bend). With the better supply rejection, the same unit
  current at tt gives 3.3% more at slow_cold (2.97 V, -40 C). R1 was lengthened until the unit
  current at slow_cold matched the former core's, so the op-amp's GBW at slow_cold, where its floor
  binds, is unchanged and the unit current at tt falls to 0.97 uA.
- MPR, the start-up, the flag comparator and the vcm generator are unchanged. Larger units were not
  taken, because a unit of another size changes its ratio to the 1 um by 8 um units of the front
  end. Four 1 um by 32 um devices in place of MPR gave 2% less current than one unit.

Results
-------

Supply current at tt from supply_mismatch, 30 mismatch samples, with the drawn op-amp and capacitor
network extracted. The bench adds the nominal switching and vddd currents of the supply bench to
each sample's static vdda current.

========================== ============== ==============
Figure                     former core    new core
========================== ============== ==============
fast, nominal              114.8 uA       110.4 uA
fast, mean                 114.7 uA       110.2 uA
fast, sigma                7.18 uA        2.36 uA
fast, mean plus 3 sigma    136.2 uA       117.3 uA
fast, highest sample       129.6 uA       115.8 uA
fast, samples over 120 uA  8              0
low power, nominal         25.7 uA        23.6 uA
low power, mean            25.6 uA        23.5 uA
low power, sigma           1.70 uA        0.52 uA
low power, mean plus 3 sig 30.7 uA        25.1 uA
low power, highest sample  29.3 uA        24.6 uA
unit current, mean         0.994 uA       0.970 uA
unit current, sigma/mean   6.8%           1.97%
========================== ============== ==============

opamp_ac with the extracted op-amp biased by the schematic core, former core and new core:

========== ================ ================ ============ ============
Corner     GBW fast (MHz)   GBW low power    PM fast      PM low power
========== ================ ================ ============ ============
tt         11.92, 11.67     1.247, 1.214     66.3, 66.1   64.2, 64.2
slow_cold  9.64, 9.67       1.008, 1.012     67.6, 67.6   65.4, 65.4
fast_hot   14.26, 13.88     1.499, 1.449     63.5, 63.3   62.4, 62.4
========== ================ ================ ============ ============

ptat_startup (schematic, both supply ends and both temperature ends at each corner):

========== ============== ============== ========================================
Corner     settle, former settle, new    unit current at -40 C, 2.97 V, new/former
========== ============== ============== ========================================
tt         4.2 to 5.2 us  8.8 to 10.5 us 0.760 / 0.761 uA
slow_cold  5.2 to 6.6 us  9.4 to 11.2 us 0.690 / 0.686 uA
fast_hot   3.2 to 4.0 us  8.3 to 10.0 us 0.846 / 0.853 uA
========== ============== ============== ========================================

The core now runs at a quarter of the current into a larger NMOS pair, which slows its last
percent. The limit is 20 us.

Flag at the crossings
---------------------

ptat_startup ran with 30 mismatch samples at each crossing of the crossings configuration,
including fast_cold_low (ff, -40 C, vdda 2.97 V, vddd 1.32 V, high passives), where the former
flag held ``bias_ok`` low in 7 of 60 samples. In every sample ``bias_ok_hv`` ended high, read low
while the front end carried under 2% of its current, and fell and rose again in the supply dip.
The fall and return columns give the front end's current at those edges over its settled value.

================= ================ ================ ============ ============
Crossing          settle           flag rises at    falls at     returns at
================= ================ ================ ============ ============
fast_cold_low     10.3 to 11.7 us  6.61 to 6.68 us  0.18 to 0.19 0.68 to 0.77
slow_cold_high    10.1 to 11.5 us  6.32 to 6.39 us  0.49 to 0.53 0.74 to 0.83
fast_hot_low      9.8 to 10.1 us   7.79 to 7.92 us  0.40 to 0.43 0.54 to 0.60
tt_passives_high  8.6 to 10.1 us   6.85 to 6.93 us  0.45 to 0.48 0.63 to 0.71
tt_passives_low   6.9 to 8.5 us    6.77 to 6.86 us  0.38 to 0.41 0.64 to 0.72
================= ================ ================ ============ ============

Simulation time
---------------

The 102 bipolars of the new core, against 10, lengthen every bench that holds ptat_core. CPU
times are on one thread at tt, on a shared machine.

=============================== ============== ==============
Run                             former core    new core
=============================== ============== ==============
ptat_startup, four runs         99 s           121 s
conversion_fast, to 151 us      935 s          981 s
supply_mismatch, 30 samples     not taken      239 s
=============================== ============== ==============

The conversion ran 53,534 and 53,480 accepted timepoints, so the 5% comes from the cost of each
timepoint.

Later start of the conversion
-----------------------------

On the new core conversion_fast at tt gave no value. ``run`` rose at 24.5 us against 21.5 us and
had not fallen when the run ended at 151 us, because ``bias_ok_hv`` now rises later. Probed at tt
and 3.3 V on the ptat_startup deck, the flag rose at 3.89 us on the former core without the
flag's capacitor CZ, at 6.11 us with CZ and at 6.83 us on the new core with CZ. The switch
driver's hold and the logic's wait of 32 cycles turn that into three clock cycles. A copy of the
bench run to 156 us gave code 45 against 44.47 (a code error of 0.53 count and an analog error of
0.088 count, against 0.554 and 0.0875 before) in 1,003 s with 55,210 accepted timepoints. The
conversion benches need about 5 us more run time.

Runs
----

- Spread by device group: static operating point of ptat_core, front_end and the op-amp at tt, fast
  and low-power mode, 30 samples (seeds 1 to 30, and 31 to 60 for the op-amp alone), schematics.
- Supply current: supply_mismatch at tt, 30 samples, extracted op-amp and capacitor network.
- GBW and phase margin: opamp_ac at tt, slow_cold and fast_hot, no mismatch, extracted op-amp.
- Start-up: ptat_startup at tt, slow_cold and fast_hot, no mismatch, schematic.
- Flag at the crossings: ptat_startup at each crossing, 30 samples, schematic.
- Simulation time: ptat_startup and conversion_fast at tt, no mismatch.

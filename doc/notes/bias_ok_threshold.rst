bias_ok threshold
=================

The first flag compared a unit PMOS from pbias with a single hv NMOS (0.45/20 um) whose gate sat on vddd.
That sink carried about 0.33 uA, so the flag tripped near a third of the core current at tt.
Its current followed vddd and the NMOS corner, not the core.
At ff, -40 C, vddd 1.32 V and vdda 2.97 V with wcs passives the sink exceeded the unit current (0.76 uA at -40 C) in 7 of 60 mismatch samples, the flag stayed low and the control never left its bias wait.

The flag now compares the core with itself:

- MPZ is a unit PMOS from pbias and pulls z up with the unit current.
- MNZ, four times MND and with its gate on x, pulls z down through RZA.
  At low current the degeneration is small and MNZ sinks more than a unit, so z is low.
  Above the threshold RZA takes most of the gate drive and MNZ sinks less than a unit, so z rises.
  The threshold is a voltage across rppd, as the unit current is (ΔVBE over R1), so it moves with the unit current over process and temperature.
- While the flag is low, MNH shorts RZB.
  Once it is high, RZA and RZB together set a lower threshold, which gives the hysteresis.
- MNY pulls z down while the start-up node y reads no core current, where MPZ and MNZ would both be off.
- CZ (10 by 10 um of cap_cmim, about 150 fF) keeps z from rising faster than x at start-up.
  Without it the flag rose at 8% of the settled front-end current at tt and -40 C, because MPZ charged the small z node well before MND had charged the gates on x.

The flag leaves ptat_core at 3.3 V as ``bias_ok_hv`` and goes to the switch driver's hold.
The logic's ``bias_ok`` comes back from the hold through a down level shifter in the switch driver, so ptat_core no longer uses vddd.

Threshold of the degenerated sink
---------------------------------

A DC sweep of a current into an MND replica against MNZ with RZA gave the current where the sink equals the input (schematic, outside CI).
With RZA at 450 um of rppd the rising threshold is 0.34 to 0.62 uA over tt, ss at -40 C with wcs passives, ff at -40 and 125 C with bcs passives, and tt with either passive extreme.
That is 41 to 52% of the unit current at each of these corners.
With RZA and RZB (650 um) the falling threshold is 0.20 to 0.36 uA, 24 to 31% of the unit current.

Start-up and the dip
--------------------

ptat_startup ramps vdda over 5 us, waits until 40 us, then dips vdda to 0.8 V and back to the corner's supply at 70 us.
It prints the front-end current when the flag rises (``bias_ok_fraction``), falls in the dip (``bias_ok_fall_fraction``) and rises again (``bias_ok_return_fraction``), each over the settled current, and the highest flag voltage while the front end carries under 2% of its settled current (``bias_ok_idle_v``).
A run fails if the flag reads high at zero current or does not come back after the dip.

At tt (schematic with the drawn op-amp extracted as the load):

==========  =======  ===========  ==============  =======  ==========
temp        vdda     flag rises   falls in dip    returns  idle
==========  =======  ===========  ==============  =======  ==========
-40 C       2.97 V   0.96         0.06            0.82     5.4 uV
-40 C       3.63 V   0.99         0.40            0.80     6.5 uV
125 C       2.97 V   0.87         0.25            0.61     9.5 uV
125 C       3.63 V   0.88         0.53            0.62     11.4 uV
==========  =======  ===========  ==============  =======  ==========

In every case the flag returns at a higher current than it falls at.
In the dip the whole core loses its headroom, so the fall fractions also carry the discharge of the front end's nodes and are not a clean measure of the falling threshold.

bias_ok trips too early on a ramp
=================================

With one node serving both the start-up injector and bias_ok, the weak pull-down had its gate on vdda. On a 5 us ramp its current was only about 50 nA when vdda passed 1.9 V, so bias_ok rose with the front end at 2 to 6 percent of its final current.

bias_ok now has its own comparator. A unit PMOS from pbias works against a single hv NMOS (0.45/20 um) whose gate is on vddd, which sinks about 0.33 uA almost independently of temperature. The start-up node keeps its vdda-gated string so that the core starts before vddd is present. ptat_startup prints bias_ok_fraction (front end current when the flag rises, over its final value), which is 0.22 to 0.79 over the three corners and both supply and temperature ends.

The figures in this note come from ptat_startup runs on the schematic.

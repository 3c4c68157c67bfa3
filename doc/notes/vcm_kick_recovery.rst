vcm recovery from the sampling kick
===================================

The first vcm follower used three hv NMOS of 2/1 um at 1 uA each with 3.75 pF of decoupling. An 80 fC kick left 170 to 200 uV on vcm after 400 ns at tt, against 50 uV. The devices were in moderate inversion, so their gm was well below I/(n UT), and the large capacitor made the recovery slower, because the time constant grows with the capacitance faster than the initial step shrinks.

The follower and its replica are now 10/1 um, which puts them in weak inversion, and the decoupling is 2 pF, with 0.94 pF on the follower gate to hold it against the gate-source coupling of the kick. vcm_kick gives 5 to 25 uV after 400 ns and under 5 uV after 4 us at the three corners.

The figures in this note come from vcm_kick runs on the schematic.

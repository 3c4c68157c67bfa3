Power-up of the model's packet run
==================================

The packet run of model_trim used to stand its clock still until the bias had settled (12 us fast, 20 us low power) and raised ``int_rst`` only one cycle before the packets.
One fast_hot mismatch sample (sample 3 of the ten that CI runs) then gave no value.
Its fast run ended the reset with vint 14.4 mV from vcm, and its VBE packet came out 7.3% off the capacitor ratio, which the bench refuses.

Cause
-----

We ran the old fast deck of that sample again, with the same seed, and saved vint, vg, vcm and the retimed ``int_rst_hv``.
It gave the same 14.4 mV.

- The switch driver retimes ``int_rst`` on phase 1, so with the clock still the integrator stayed open through the supply ramp, whatever ``int_rst`` did.
- The op-amp output went to the rail in the ramp (vint 650 mV above vcm at 6 us), and vcm rose to 2.97 V and stayed there, against about 1.48 V when settled. Which path pulled vcm up was not traced.
- ``int_rst_hv`` rose only on the first phase 1, at 12.5 us, and vcm peaked at 3.03 V just after it.
- At the end of the reset (13 us) vcm was still at 2.45 V and falling, so the offset and both packets were read while vcm recovered. It settled near 1.48 V at about 14 us, inside the first packet.

Fix
---

The packet run now drives the clock and ``int_rst`` as the macro's control does.
The clock ran from the start of the supply ramp, and ``int_rst`` follows the vddd ramp and stays high through the bias wait, so the integrator is held in reset from the first clock edges. The wait was 13 us in fast mode at first and is now 30 us in both modes, and in fast mode the clock now starts four cycles before the packets (see below).
The change is in the strings that the model's block runs replace in the integrator_charge deck. In this first form it did not rely on the switch driver holding the reset itself, which the fast run now does (see the last section).

With it, sample 3 at fast_hot ends the fast reset with vint 0.47 mV from vcm (vcm 1.4806 V) and gives an error after trim of 1.13 C, against 0.32 C for samples 1 and 2.
Its fast run still stopped once with 'timestep too small' on Q2 of the PTAT core at 12.0 us on the 5 us ramp, and went through on the 7 us ramp, so the packet run keeps its retries.

At tt without mismatch the packet errors moved by at most 4.3e-5 (fast PTAT packet, -6.721e-3 to -6.678e-3), the worst error after trim stayed at 0.3714 C, and 8 of the 204 trim codes moved by one count.

The clocked bias wait costs CPU time.
At tt the fast run took about 134 s in place of 67 s and the low-power run 69 s in place of 59 s, with two to four other simulations on the machine.

A shared start-up for both modes
--------------------------------

The macro's control holds ``fast`` low through the bias wait and raises it with the four reset cycles that start a conversion.
We tried one packet run for both modes in that order, with the bias wait in low power at 100 kHz, the low-power packets, and then fast mode with its own reset.
At tt the fast packets then came out 1.3e-3 larger (VBE) and 1.2e-3 smaller (PTAT) than with ``fast`` high from the start, with the offset 6 uV apart.
They did not move with 4, 8 or 12 fast reset cycles, so this is no settling after the mode change, and the cause is not found.
It also saved no time: the 30 us low-power bias wait, with steps of at most 100 ns, costs about as much as 13 fast cycles, and the fast packets after it with 8 reset cycles took 12,860 accepted timepoints against 11,612 for the fast run alone.
The packet run therefore keeps one run for each mode with ``fast`` at its final level from the start, as integrator_charge has it.

Bias wait on the resized PTAT core
----------------------------------

The first CI run on the resized PTAT core (quarter-unit core branches, MN1 and MN2 at 36 um by 18 um) refused every fast packet run: the VBE packet came out 2 to 12% off and the PTAT packet 5 to 21% off, at every corner, while the low-power packets, read after 30 us, stayed within 1%.
The core now settles in about 10 us after the 5 us ramp, and vcm and the op-amp's bias keep moving for some 20 us after that, so packets read from 13 us on carried the drift of vcm on the bottom plates.
With the reset held to 22, 30 and 40 us, tt sample 1 gave VBE and PTAT packet errors of -0.56% and -1.28%, -0.70% and -1.04%, and -0.71% and -1.03%.
slow_cold sample 1 gave -0.35% and -1.71% and fast_hot sample 1 -0.92% and -0.87% at 22 us.

A clocked wait of 30 us is too dear for CI.
In the CI run of fcc10ed each fast packet run took about 7.5 CPU minutes on the loaded machine, many samples stopped once with 'timestep too small' on Q2 and ran again on the 7 us ramp, and the whole run was heading past two hours.
The fast run therefore holds the host clock still until four cycles before the packets (26 us), with ``int_rst`` high throughout, and reads the packets after 30 us.
This is the other way the product starts, a host that starts ``clk`` late, and the switch driver's bias hold now keeps the integrator in reset until the clock runs and releases it on the third phase 1.
The low-power run keeps its clock from the start of the ramp, because its wait is three cycles.
With the clock from 26 us, tt sample 1 gives -0.699% and -1.038%, against -0.698% and -1.036% with the clock from the start, and slow_cold sample 1 gives -0.63% and -0.98%.
Each of these runs took about 2.5 CPU minutes on the machine loaded by a CI run, against about 7.5 minutes with the clocked wait.

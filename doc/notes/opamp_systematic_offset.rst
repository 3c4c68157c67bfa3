Systematic offset of the chopped op-amp
=======================================

The chopper swaps the pair and the mirror, so their random offsets change sign, but the systematic
offset keeps its sign in both chop states and stays in the conversion. With M2 sized for the same
inversion level as M3, half the sum of the two chop states was 197 uV in fast mode at tt. M2
(L = 0.85 um) and M3 (L = 1.9 um) differ in threshold by about 34 mV, because the hv NMOS threshold
falls with length, and the 32 mV between the mirror gate and the M2 gate is divided only by the
first stage's gain of about 165.

Equal lengths for M2 and M3 would remove the difference at every corner, but the geometric program
then needs 98 to 113 uA in fast mode against 77 uA, which leaves the fast-mode supply row without
margin. The sizing script now sets the M2 width so that its gate voltage, from the characterised
threshold against length and the all-inversion charge model, matches the mirror's in both modes as
nearly as one width can (7.2 mV in the worse mode). The unchopped offset fell to -56 uV in fast mode
and +46 uV in low-power mode at tt, against about 20 uV in the plan.

The figures in this note come from opamp_offset runs on the schematic and from sizing/size_opamp.py.

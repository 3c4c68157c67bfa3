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

The figures in this section come from opamp_offset runs on the schematic and from sizing/size_opamp.py.

Low-power segment of M2
-----------------------

The offset that remained came from the same mismatch of gate voltages. Without mismatch, x1 lay
9.1 mV below mg in fast mode and 8.7 mV above it in low-power mode, and opamp_offset gave -55.9 and
+45.6 uV. One width can't match both modes, because M2 and M3 have different lengths and so
different slopes of gate voltage against the log of current.

M2 is now matched in fast mode alone, and a segment M2S of the same length is joined to it in
low-power mode. Its gate is switched to x1 by MSW and held at vss in fast mode by MSP, and a small
inverter inside the op-amp (MIP, MIN) gives the low-power level from fast_hv. The switches carry no
DC current, so they add no drop between x1 and the segment's gate. The program takes each mode's
M2 width at the inversion level where the model's gate voltages agree. The model leaves out M2's
drain voltage, which sits at the output and not at a gate voltage, and the first sizing with the
segment left x1 3.4 mV below mg in fast mode and 0.6 mV above it in low-power mode. That difference
is now an input of the sizing (``m2_gate_shift_mv``).

============================== ========================== ==========================
opamp_offset at tt             fast                       low power
============================== ========================== ==========================
before, extracted, 30 samples  -70 to -39 uV, mean -56    +38 to +53 uV, mean +46
after, no mismatch, extracted  +3.4 uV (x1 - mg 0.47 mV)  +1.4 uV (x1 - mg 0.22 mV)
after, extracted, 30 samples   -17 to +29 uV, mean +3.9   -17 to +16 uV, mean +1.4
after, schematic, 30 samples   -13 to +31 uV, mean +5.3   -7 to +22 uV, mean +4.0
============================== ========================== ==========================

The systematic part is now a few microvolts. The spread (12 uV sigma in fast mode and 8 uV in
low-power mode, extracted) was not broken down by device. offset_sigma is 0.88 mV extracted and 1.48 mV on the schematic. The kit scales the mismatch
with the total area of an instance, so the extracted netlist, with one instance for each finger,
should give the same sigma as the schematic; the cause of the difference was not found.

The runs without mismatch use a copy of the opamp_offset deck with the kit's typical libraries and
a print of v(x1) - v(mg).

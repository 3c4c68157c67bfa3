Op-amp DC solution above the supply
===================================

The first offset run gave an output of 11 mV for an input of 1.37 V. The operating point had
converged to a non-physical solution, with the first-stage output at 50 V, the tail at 41 V and
175 mA from the supply. The op-amp has no DC path that pins those high-impedance nodes, and Newton
started from zero lands there.

Both op-amp benches now set nodesets near the working point on the first-stage output, the mirror
node, the tail, the bias line and the output. The operating points then agree with the closed-loop
values (output within 0.5 mV of the input), and every run prints the DC output so that a wrong
solution is seen.

The figures in this note come from opamp_offset runs on the schematic.

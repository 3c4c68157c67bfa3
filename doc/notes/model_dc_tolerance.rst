Tolerance of the model's DC block runs
======================================

The first ten-sample run of model_trim at tt stopped on sample 5, whose VBE fit missed the front-end sweep by 40 uV against the bench's 20 uV limit.
The other nine samples fitted within 2 to 8 uV.
The misfit sat at one point, 25 C, where both temperature sweeps start from an operating point found from scratch, and VBE there was 44 uV off the smooth line through its neighbours.

Newton stops once every node has moved by less than reltol times its voltage plus vntol, which at the configuration's reltol of 1e-4 is about 73 uV on VBE.
The sweep points after the first start from the previous point and land closer to the solution, so only the first point showed the error.
With reltol 1e-6 in the sweep deck the same sample fitted within 1.3 uV, and the 25 C point moved by 44 uV onto the line.

The op-amp offset run showed the same error.
At reltol 1e-4 the fast offsets of that sample at 25 C were +0.597 and -0.861 mV in the two chop states, which would put 132 uV into the unchopped part.
At 1e-6 they are +0.723 and -0.743 mV (10 uV unchopped), while the 85 C points, reached from a nearer start, did not move.

The front-end and offset decks of the model's block runs now set reltol to 1e-6.
Each takes a few seconds more.

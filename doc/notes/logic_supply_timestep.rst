Timestep failure of the standard-cell logic
===========================================

The supply bench simulates the conversion control alone as kit standard-cell transistors (about 2,300 devices).
ngspice stopped with 'timestep too small' on a clock edge within 2 to 40 cycles.
The failing node was the supply when it was fed through 1 to 20 ohm, the clock net when a pulse source drove it through 200 ohm, and the first node of the clock buffer when a pulse source drove the buffer.
A single flip-flop and every cell type used, each alone on the same feed, ran clean.
Trapezoidal or gear integration, ``reltol`` of 1e-3 or 1e-4, ``gmin``, ``maxord=2``, ``rshunt``, sharper edges and the sparse solver in place of KLU moved the failure but did not remove it.

The logic-only deck now passes the host's signals through XSPICE bridges into kit buffers on a supply of their own, as the compiled logic drives its own outputs in the macro decks, and takes ``vddd`` straight from its source.
It then ran the 60 cycles of a fast supply window clean with gear at ``reltol=1e-4`` and KLU.
KLU halves the time per timepoint on this netlist.

The figures in this note come from supply runs on the schematic.

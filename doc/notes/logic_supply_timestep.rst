Timestep failure of the standard-cell logic on a resistive supply
=================================================================

The supply bench simulates the conversion control alone as kit standard-cell transistors (about 2,300 devices).
Fed through 1 to 20 ohm, with or without decoupling, ngspice stopped within a few clock edges with 'timestep too small' on ``vddd``.
A single flip-flop and every cell type used, each alone on the same feed, ran clean, as did the whole netlist fed straight from the source.
Neither ``reltol=1e-3``, trapezoidal integration with ``xmu`` nor lower tolerances cured the resistive feed for every clock edge.

The logic-only deck therefore takes ``vddd`` straight from its source and measures the current there.
The macro decks keep their 1 ohm supply feeds, because their logic is compiled Verilog and the failure does not occur.
KLU is used in the logic-only deck, which halves the time per timepoint there.

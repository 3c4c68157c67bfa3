Compiled logic with all outputs low
===================================

In the first macro runs the conversion never started. ``busy``, ``run`` and ``int_rst`` all stayed at 0 V, so the integrator sat open and drifted, and no ``done`` came.
The output ``dac_bridge`` of the compiled logic took ``out_high={vddd}``, and ngspice gave the expression no value inside a ``.model`` line, so every high output was driven to 0 V.

The bridges now take fixed levels (0 and 1.2 V), and the kit buffers after them restore the ``vddd`` levels at every corner.

The figures in this note come from conversion_fast runs on the schematic.

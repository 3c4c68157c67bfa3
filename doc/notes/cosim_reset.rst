Compiled logic left unreset in low-power mode
=============================================

In the first low-power macro run ``busy`` read high and ``int_rst`` low with ``run`` low, and no conversion started.
The host held ``rst_n`` low for 2 us from time zero, and the first 100 kHz clock edge came at 5 us.
The compiled logic sees no falling edge on an input that is already low when the run starts, so its asynchronous reset never acted and every register stayed unknown.

The bench now holds ``rst_n`` low over three clock edges in both modes. The synthesised netlist resets from the level, as the kit's flip-flops do, so this is a property of the simulation and not of the logic.

The figures in this note come from conversion_lowpower runs on the schematic.

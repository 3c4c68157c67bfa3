Conversion error read against run averages
==========================================

The first fast conversion at tt that ran to its end gave code 48 against an expected 45.7, an error of 2.27 counts, over the row's 2.
The expected code took VBE and dVBE as averages of the front-end waveforms over the whole integration.
Those averages include the kicks that the switched capacitors put on vbe_hi and vbe_lo at each phase start, and in fast mode the kicks fill more of each phase, so dVBE read 53.5 mV there against 54.7 mV in low-power mode.
The charge that the integrator moves is set by the settled voltages at the ends of the phases, not by the averages.

The conversion benches now take vbe_hi, vbe_lo and gnd_bjt one time step before each clock edge of the 128 integration cycles, after settling and before the switches open, and pair them as each branch moves its charge.
With that reference the same code of 48 is 1.58 counts from the expected 46.4 in both modes.

The figures in this note come from conversion_fast and conversion_lowpower runs on the schematic.

Fast conversion at the corners
==============================

The 128-cycle fast conversion first met its row at tt only.
At fast_hot ngspice stopped with 'timestep too small' on the clock source 121 us into the 215 us run, the same failure that the standard-cell logic showed on its clock node.
At slow_cold the run did not finish within its 40-minute limit, against about 19 minutes at tt.

Both came back to the step control on the switching edges.
The macro's clock now comes from a kit buffer on a host supply of its own, fed through XSPICE bridges as in the supply bench, and the fixes in the note on the run time of the 128-cycle conversion bring each corner to about 10 minutes.
The conversion now meets its row at every corner.

=========  ====  ==============  ==========  ==========  ===========  ==================
corner     code  128·μ           error       VBE         ΔVBE         phase-2 margin
=========  ====  ==============  ==========  ==========  ===========  ==================
tt         48    46.464          1.536       0.72307 V   54.94 mV     18.2 ns
slow_cold  38    36.535          1.465       0.79788 V   42.50 mV     21.3 ns
fast_hot   63    61.599          1.401       0.60286 V   74.57 mV     15.9 ns
=========  ====  ==============  ==========  ==========  ===========  ==================

The phase-2 margin is the shortest time between a phase-2 switch opening or closing and a change of ``sel``, ``run_hv``, ``int_rst_hv`` or ``chop_hv`` from two cycles before ``run`` to two cycles after it.

The figures in this note come from conversion_fast runs on the schematic.

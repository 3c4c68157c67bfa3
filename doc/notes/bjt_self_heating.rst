Self-heating of the npn13G2 transistors
=======================================

The kit's npn13G2 carries a thermal network (a thermal node with ``rth`` and ``cth``) that its instance parameter ``selft`` switches.
With the network on, the PTAT core stopped the fast conversion at fast_hot with 'timestep too small' on a clock edge, as the note on the run time of the 128-cycle conversion explains.
Every npn13G2 of ptat_core and front_end now has ``selft=0``.
The xschem symbol in ``xschem/devices`` passes the parameter, because the kit's symbol writes only ``Nx``.
Later runs, recorded in the note on the run time of the 128-cycle conversion, found NaN in the solution at the stops with looser step control, and the stops stayed with a plain Gummel-Poon transistor in place of the npn13G2, so the thermal network is not their cause.
Whether the network can be switched back on with the present step control was not tried.

Each transistor dissipates a few microwatts at most, so the heating is small, but it is not zero.
We measured it on ptat_core with front_end, after a 5 us supply ramp and 200 us of settling (gear, ``reltol=1e-5``), with the network on and off.
VBE is ``vbe_hi`` and ΔVBE is ``vbe_hi - vbe_lo``, as the conversion benches read them.

=========  ==============  ==============  ============  =============  =================
corner     VBE, on         VBE, off        VBE change    ΔVBE change    ΔVBE change
=========  ==============  ==============  ============  =============  =================
tt         722.986 mV      723.070 mV      +84 uV        +69 uV         +0.126%
slow_cold  797.815 mV      797.878 mV      +63 uV        +51 uV         +0.121%
fast_hot   602.754 mV      602.862 mV      +108 uV       +90 uV         +0.121%
=========  ==============  ==============  ============  =============  =================

With the network off, VBE reads about 0.1 mV high and ΔVBE about 0.12% high at every corner.
At tt that moves 128·μ by about 0.04 count.
The change of ΔVBE is nearly a fixed fraction, so it acts mostly as a gain error, which the two-point trim removes.
The model must carry both changes when it takes VBE and ΔVBE from the transistor runs.

The figures in this note come from DC runs of ptat_core and front_end on the schematic.

Leakage into the virtual ground
===============================

Every switch that touches vg is an hv PMOS in an n-well at vcm, so its vg diffusion is biased by the op-amp's offset.
The chopper cancels the part of the current that is odd in the offset, and the even part stays.
The plan holds the even part to 5 fA at fast_hot, low-power mode and 3 sigma of offset, and turns that into a slope of at most 17 fA per mV of vg - vcm.

Where the current comes from
----------------------------

Single-device runs at fast_hot showed that the current does not follow the drawn junction area.
An off 2 um switch with one side at vg and 3 mV of offset takes 51 fA, of which about 44 fA stays when the area and perimeter given to the model are made tiny, and the figure does not move with the gate voltage or the channel length.
The kit's junction model adds a gate-edge component that scales with the width of every diffusion on vg, about 7.5 fA per mV for each um at 125 C.
Only a narrower switch, or fewer of them, lowers it.

Block run
---------

sc_leakage now also holds vg at vcm - 4.5 mV, vcm and vcm + 4.5 mV in the phase 1 hold and in each phase 2.
It prints the slope and the even part of the current into vg in each state.
Until the op-amp carries its input chopper, the bench stands in for it with two 1 um hv PMOS per input (two fingers, the input on the middle diffusion) in a well at vcm, which puts four diffusions on vg.

.. list-table::
   :header-rows: 1

   * - network at fast_hot
     - hold slope (fA/mV)
     - hold even (fA)
     - VBE phase 2 slope / even
     - PTAT phase 2 slope / even
   * - first schematic (8, 4, 2, 2, 2 um) with the chopper
     - 126
     - 13.2
     - 156 / 16.8
     - 206 / 22.4
   * - drawn network (4, 4, 1, 1, 1 um) with the chopper
     - 75
     - 8.2
     - 91 / 10.3
     - 136 / 16.1
   * - PTAT bottom-plate pair at 2 um (2, 2, 1, 1, 1 um)
     - 62
     - 7.3
     - 78 / 9.2
     - 93 / 11.2
   * - VBE pair and reset switch at 0.5 um (2, 2, 0.5, 0.5, 0.5 um)
     - 54
     - 6.3
     - 63 / 7.7
     - 86 / 10.4

Without the chopper the first schematic gave 96 fA/mV, and the chopper stand-in adds about 30.
The drawn network alone is about 45 fA/mV in the hold.

The widths in the first column are MPBV, MPBC, MVBV, MVBC and MRST.
Each vcm switch keeps the width of its vg twin, so that their charges cancel (see the note on the charge error of the PTAT bottom-plate switches).

The last two rows were tried and taken back, and the drawn network stays at 4, 4, 1, 1 and 1 um.

- With the PTAT pair at 2 um, MPBV adds 9 kOhm at slow_cold to the 26 kOhm of vbe_lo.
  With the narrowest network, the step-ratio run of the design runs (integrator_ratio, slow_cold, fast mode) moved by -1.5e-3 from 50% to 55% duty, against a bound of 1e-3, and most of the move was in the PTAT packet.
- With the reset switch at 0.5 um, its resistance and C_int put a pole-zero pair near the low-power crossover in the reset state.
  opamp_ac on the extracted cells gave 60.95 degrees of low-power phase margin at fast_hot, against 62.4 with 1 um and a limit of 60.
- The VBE pair at 0.5 um alone would take about 4 fA/mV off the hold and 8 off the VBE phase 2, which is not worth a new settling case.

The conversion_fast run at tt with the narrowest network gave code 45 and an analog error of 0.035 count, and the same run at slow_cold stopped with 'timestep too small' on Q2 of the PTAT core at 116.5 us.

The slope stays more than four times the plan's 17 fA/mV.
The chopper stand-in alone takes about 30 fA/mV at 1 um, and the switches that touch vg are at the narrowest widths that settle and keep the phase margin.

Averaged over a cycle at fast_hot (half in the hold, the phase 2 split by mu = 0.46), the even part is 10.8 fA at 4.5 mV with the drawn network (7.6 fA with the narrowest one).
It grows with the square of the offset, so 5 fA needs at most 3.1 mV at 3 sigma, a sigma of 1.0 mV for each chop state, where the plan designs for 1.5 mV.
The measured even part is about a third of the ideal-diode estimate Is (Vos/VT)^2 / 2 for the same slope, which is why the slope target of the plan is stricter than the 5 fA that it stands for.

The leakage figures in this note come from sc_leakage runs at fast_hot, on the schematic for the first network and on the extracted layout for the others.

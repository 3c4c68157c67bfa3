Capacitor ratio from the front-end curvature
============================================

The ratio alpha = C_ptat/C_vbe sets how much of the VBE curvature the two-point trim at 25 C and 105 C leaves at the ends of the range.
The plan carried 7.5 (15 units over 2) from the typical npn13G2 card.
Because the capacitor array fixes the ratio, it was taken from a sweep of the front end before the array was drawn.

The front_end_curvature bench runs ptat_core and front_end, loaded by the op-amp bias and by sampling capacitors, from a supply ramp at nine temperatures from -40 C to 125 C at tt.
It reads VBE (vbe_hi against gnd_bjt) and dVBE (vbe_hi against vbe_lo) at the end of each run.
Its post script forms mu for each ratio, trims a straight line through the 25 C and 105 C points, and prints the largest error over the range.

.. list-table::
   :header-rows: 1

   * - alpha
     - units (C_ptat/C_vbe)
     - largest error after trim (K)
   * - 6.5
     - 13/2
     - 0.97
   * - 7.0
     - 14/2
     - 0.18
   * - 7.5
     - 15/2
     - -0.58
   * - 8.0
     - 16/2
     - -1.31

The smallest error, 0.04 K, is at alpha = 7.13, and the error moves by about 1.5 K per unit of alpha, with the largest value at -40 C.
With C_vbe kept at 2 units, 7.0 is the nearest ratio, so C_ptat is now 14 units and C_int stays at 16.
The array then holds 32 units.
The sweep took 16 s of CPU time.

The figures in this note come from front_end_curvature runs on the schematic at tt.

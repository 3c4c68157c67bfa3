Op-amp layout against the kit's rules and the schematic
=======================================================

The op-amp is drawn by layout/opamp.tcl with the kit's Magic generators.
The p-devices sit in three wells above a channel of metal5 buses (tail for the input pair, inp for the input chopper, vdda for the current sources), the n-devices in three rows below it, and the Cc array to the right.
Every terminal reaches its bus on its own metal4 riser.
The first runs of signoff's drc and lvs on it found four faults.

Wire loads in the schematic
---------------------------

lvs refused the schematic because it held the estimated wire loads (cparasitic), which are ideal elements and can't be drawn.
Now that extraction gives the real loads, the op-amp schematic holds none, as for sc_network.

Lower gate pads
---------------

The generator puts a gate contact at both ends of every finger.
The gates are joined by a metal2 bar at the upper pads only, so each lower pad (0.43 um by 0.29 um) was left under the Metal2 minimum area (M2.d, 39 places).
A second metal2 bar now joins the lower pads of each device.

Guard ring of Rz
----------------

The rppd generator's default guard ring put its contacts at a spacing to the salicide block that the kit's deck does not allow (Rppd.c, 38 places).
Rz is now drawn with guard 0, and its body reaches vss through the substrate and the ptap strips of its row.
lvs still finds the resistor with its three terminals.

Cut enclosure at the end of a tap strip
---------------------------------------

Magic centres the contact cuts along a tap strip.
On one strip the length was such that the cuts filled it to 0.03 um from each end, under the 0.07 um Activ enclosure (Cnt.c).
Each strip's diffusion is now drawn 0.2 um beyond its contact area at both ends.

Benches in the core configuration
---------------------------------

Once the op-amp's layout was judged, opamp_ac in signoff/core.toml stopped at 'unknown subckt' for ptat_core, because the core configuration lists only the two drawn cells and the bench biases each loop from its own PTAT core and front end.
The configuration now includes the schematic netlists of ptat_core and front_end.

Phase margin in low-power mode
------------------------------

In the first layout every bus ran the full width of the channel, and d1a, d1b and mg lay side by side.
The extraction gave 46 fF from d1b to mg and 34 fF from d1a to mg, against the 3 fF per net that the schematic had carried.
opamp_ac on that netlist at fast_hot met gbw_fast (13.26 MHz) and pm_fast (60.10 deg), but missed pm_lowpower with 59.89 deg in the reset state.

Each bus now ends at its last riser, and the quiet nets (vdda, vss, pb, iref_op, nf, fast_hv) lie between the sensitive ones.
The coupling from d1a and from d1b to mg fell to 27 fF each, and the total wiring capacitance went from 1362 fF to 1231 fF.
The opamp_ac run on the new netlist was not repeated at any corner.
A copy of the fast_hot deck cut down to the low-power reset loop gave 59.89 deg on the old netlist, as the full bench did, and 61.46 deg on the new one.
The same cut-down deck gave 62.16 deg and 13.26 MHz for the fast reset loop.

At tt the full bench on the old netlist did not finish within signoff's 30 minutes, because the operating point fell back to a transient one after gmin and source stepping failed.
Single loops at tt on the new netlist converged and gave 65.0 deg and 11.13 MHz (fast, reset) and 63.4 deg and 1.18 MHz (low power, reset).

Resized op-amp
--------------

The resizing for the GBW floor changed every row. The input pair is now 12 fingers of 9.3 um at
0.55 um, the sources row holds M4 in two groups of 7 units beside M5 and MB3, with the mode
inverter's PMOS MIP at its end, and the main n-row starts with the low-power segment M2S (8
fingers) beside M2 (16 fingers). MSW, MSP and the inverter's NMOS MIN sit at the end of the second
bias row, and the Cc array has a fifth row of five units. The bus channel carries two more nets,
g2s beside x1 and fast_b among the quiet ones. Switches and the inverter are 2 um wide, because at
1 um the source and drain tracks of a one-finger device would lie under the metal3 spacing.

signoff's drc and lvs pass on the new layout, and the extraction gives 44 fF of Miller wiring
(out to nc and to x1) against 40 fF before.

The extracted netlist holds one node with no device on it (``net_161_71_n50_1``), which signoff ties
to ground through 1e15 Ohm. It couples only to vss (0.43 fF), x1 and nc (0.04 fF each), and its name
places it at the lower end of the body of Rz (rz_length 3.2 um, from -50.1 to -46.9 um). We take it
for the body of the resistor, which extraction leaves as a node of its own, and leave it as drawn.

The layer was then traced on build/gds/opamp.gds, by a KLayout read of every layer in a window
around the lower end of Rz and a Magic ``what`` at the node's corner. The node's name is the lower
left corner (161.71 um, -50.10 um) of one rectangle, 0.5 um by 3.2 um, that GatPoly, PolyRes (128/0)
and HeatRes (52/0) share, under the salicide block (161.51 to 162.41 um by -50.10 to -46.90 um): the
unsalicided body of Rz between its two contact heads. The heads' contacts lie outside it (-50.46 to
-50.30 um and -46.70 to -46.54 um), and only the metal2 pads above the heads reach 0.01 um over its
ends. So the node is
the resistor body itself, which Magic keeps as a node of its own beside the device that joins the two
heads, and its 0.43 fF to vss is the body's capacitance to the substrate, which on silicon is spread
along the resistor between x1 and nc. Against the Miller capacitor (25 units) it is negligible, so
the layout stays as drawn and the find is closed.

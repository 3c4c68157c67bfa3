bias_ok high during the supply ramp
===================================

In the first ptat_core, the start-up node was pulled up by a weak PMOS string (gate on vss) and pulled down by a mirror of the core current, so a low node meant a running core. During the ramp the string carried almost no current below about 2 V of vdda, the node stayed low, and bias_ok went high at 125 C while vdda was still near 0.6 V. The down level shifter latch also had no defined state while vdda was absent.

We reversed the sense. A unit PMOS from pbias now pulls the node up and a weak NMOS string pulls it down, so a core without current always reads as off and turns the start-up injector on. An hv PMOS from vddd, gated by vdda, sets the latch to not-ok while vdda is absent and is off once vdda is above vddd. ptat_startup keeps bias_ok low until the core has started at every corner, and a run with the injector disabled ends with bias_ok low.

The figures in this note come from ptat_startup runs on the schematic.

The latch and its vdda-gated PMOS have since left ptat_core: the logic's ``bias_ok`` now comes from the switch driver's bias hold through its own down level shifter (see the note on the bias_ok threshold).

Power-up state of the integrator
================================

The switch driver retimes ``run``, ``int_rst`` and ``chop`` on the rising phase 1, in flip-flops that move only on a clock edge.
Before the clock runs they hold whatever state they powered up in.
In model_trim's fast packet run at fast_hot, mismatch sample 3, they powered up with the integrator open.
The op-amp railed high, the reset switch's vint diffusion forward-biased into its n-well at vcm and held vcm near vdda - 0.65 V, where the PMOS input pair has no headroom.
The loop only came back when the first phase 1 closed the reset, so the offset read at the end of the reset was 14.4 mV and the VBE packet 7.3% off, and the bench refused the sample.
A host that starts the clock late leaves the product in the same state, so the fix belongs in the circuit and not in the bench.

Fix
---

The switch driver now holds the integrator in reset while the bias is not good, with or without a clock:

- ptat_core gives its flag at 3.3 V (``bias_ok_hv``), low while the core carries no current (see the note on the bias_ok threshold).
- A shift register of three flip-flops on the rising phase 1, cleared at once while ``bias_ok_hv`` is low, gives ``release`` on the third phase 1 with the flag high.
- While ``release`` is low, the slave stages of the retiming flip-flops force ``int_rst_hv`` high and ``run_hv`` and ``chop_q`` low. Their master stages keep clocking, so on release they already hold the control's levels.
- ``release`` goes back to the logic as ``bias_ok`` through a down level shifter (an hv inverter on vddd and an lv inverter). Every hold that touches the integrator therefore also abandons the conversion in the logic, and a short dip can never drop a packet that the logic still counts.

Without a clock the register never releases, which is the state wanted at power-up.
The hold depends only on ``bias_ok_hv`` and the clock, and the logic waits on the hold, so the two cannot wait on each other.
A conversion under way when the flag falls sees ``run_hv`` fall and the reset close at once, and the logic sees ``bias_ok`` fall within a down level shifter's delay.

What the change removed is the open integrator without a clock: the reset is now closed by the hold from the moment the switch driver's logic has a supply until the third phase 1 after the core is up.
A longer reset in the bench would only have moved the first phase 1 past the railed state.

Power-up bench
--------------

The powerup bench runs ptat_core, front_end, the integrator, the switch driver and the comparator, with the control's outputs during the bias wait (``int_rst`` high, ``run`` and ``chop`` low) through kit buffers.
The host starts the clock at 20 us, after the core has settled, so the hold alone keeps the integrator in reset until then.
It runs three cases in one deck: a 5 us supply ramp in fast mode, the same in low-power mode, and low-power mode from a railed integrator (supplies up, vint at vdda - 0.05 V, vcm at vdda - 0.65 V).
It prints the largest distance of vint from vcm over the 2 us before the first clock edge (``held_vint_mv``), and, when the logic's ``bias_ok`` rises, vcm against the core's replica of its follower (``vcm_error_mv``) and vint against vcm (``vint_error_mv``).
The three rows hold each figure to 20 mV, a tenth of the plan's range of vint around vcm.

On the nominal netlist (drawn op-amp and sc_network extracted, other blocks schematic), slow_cold on the former PTAT core and fast_hot and tt on the resized one:

==========  =====  ==========  ============  =============  ============  =========
corner      case   release     vcm error     vint error     held vint     CPU time
==========  =====  ==========  ============  =============  ============  =========
slow_cold   fast   22.5 us     3.19 mV       2.74 mV        0.018 mV      175 s
slow_cold   low    45.0 us     3.14 mV       3.86 mV        0.023 mV
slow_cold   rail   45.0 us     3.15 mV       3.86 mV        0.020 mV
fast_hot    fast   22.5 us     6.82 mV       3.41 mV        1.14 mV       160 s
fast_hot    low    45.0 us     6.78 mV       4.87 mV        1.35 mV
fast_hot    rail   45.0 us     6.78 mV       4.87 mV        0.55 mV
tt          fast   22.5 us     5.09 mV       3.40 mV        1.12 mV       208 s
tt          low    45.0 us     5.04 mV       4.65 mV        1.19 mV
tt          rail   45.0 us     5.04 mV       4.65 mV        0.40 mV
==========  =====  ==========  ============  =============  ============  =========

In the railed case at slow_cold vint is at 1.20 V and vcm at 1.18 V 0.2 us after the start, because the hold closes the reset as soon as the switch driver has a supply.
On the resized PTAT core the railed case stops at slow_cold on its first timepoint ('timestep too small' on Q2 of the core), because its initial conditions for the core's nodes were set for the former core at 25 C; the two ramp cases there give vcm 3.16 and 3.10 mV from the replica, vint 2.71 and 3.86 mV from vcm and 2.21 and 2.71 mV before the first clock edge.
The rows stand in signoff/pending until the railed case's initial conditions follow the present core.
Two more starts were tried at slow_cold (design runs, not committed), and both gave no value:

- ``uic`` from the core and front-end levels that the first case reaches at this corner before its clock starts (pbias 1.641 V, iref_op 0.663 V and the core's internal nodes), read in the same deck: Q2 of the core stopped the first timepoint as before, which points at the nodes that ``uic`` leaves at zero (the transistors' internal nodes among them) rather than at the levels.
- No ``uic``: an operating point with vint, vcm and ``bias_ok_hv`` held at the railed values and Newton started from those levels by nodesets. gmin stepping, source stepping and the transient fallback all failed.

A fourth try reached the railed state from the ramp instead: a bench PMOS from vdda pulled vint up until 12 us, while the hold kept the reset closed. At 10 um wide it moved vint to 1.16 V at 8 us, and at 200 um to 2.14 V, but the op-amp's output stage, in unity gain through the reset switch, took vint back to 1.34 V by 11.9 us as its bias came up, so vint never stood near vdda with vcm at vdda - 0.65 V (design runs at slow_cold, not committed).

A fifth try pushed a current into vint from 5 to 10 us of the low-power ramp, after the supplies were up, with the hold keeping the reset closed (bench current source ``0 vint``, design runs at slow_cold on the nominal netlist, not committed). With 0.2 mA vint stood at 1.306 V and vcm at 1.318 V at 10 us, and with 2 mA at 1.315 and 1.318 V: the op-amp's output stage, in unity gain through the closed reset switch, sinks milliamperes at a few millivolts, so while the hold acts the bench cannot lift vint towards vdda at all. The state of the review arises only with the integrator open, which the hold now prevents from the first moment the switch driver has a supply; in those runs the two ramp cases gave vcm 3.16 and 3.10 mV, vint 2.70 and 3.86 mV and 2.32 and 2.78 mV before the first clock edge, and the current source's case (2 mA) gave vcm 3.10 mV from the replica, vint 3.86 mV from vcm and 2.69 mV before the first clock edge.

The railed case therefore still gives no value at slow_cold after five attempts, and the committed deck is the one of the first attempt, which gives values at fast_hot and tt.
The vcm figure is mostly the systematic difference between the three follower devices and the replica, and the vint figure is read on a phase-1 edge, where the comparator's kickback adds a few millivolts.

Each run takes about three CPU minutes, most of it in the clocked cycles after the start, at the reltol of 1e-4 and trtol of 1 that the start-up needs (at reltol 3e-4, or at trtol 7, Q2 of the core stopped the run with 'timestep too small').
Thirty mismatch samples at two corners would cost about three CPU hours, so CI runs the nominal netlist at slow_cold and fast_hot, and ``make powerup_mismatch`` runs 30 samples at both outside CI (see the note on the design runs).

Dip in the middle of a conversion
---------------------------------

bias_dip runs the macro with the 128-cycle control and ``start`` held high, and dips vdda to 1.5 V for 2 us halfway through ``run``.
``make bias_dip`` runs it outside CI, and its result is in the note on the design runs.

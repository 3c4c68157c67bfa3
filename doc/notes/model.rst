Real-number model of the analog part
====================================

The model (``model/gostherm_analog.sv``) stands for ptat_core, front_end, the integrator, switch_driver and the comparator, and faces the conversion control pin to pin (``clk``, ``run``, ``int_rst``, ``fast``, ``chop`` in, ``cmp`` and ``bias_ok`` out).
It runs a full 4096-cycle conversion in Icarus in about 0.15 s.
model_trim runs it as ``make build`` builds it with Verilator (``build/model/model_4096``), which takes about 0.012 s a conversion and gave the same 204 codes as Icarus on the parameters of a tt run.
Its parameters are read at time 0 from a file of ``name value`` lines named by ``+model_params=``, with the die temperature in ``+temp_c=`` and vdda in ``+vdda=``.
An unknown name or an unreadable line stops the run with ``$fatal``.

Sequence
--------

The model follows the switch driver and the comparator as drawn.

- Phase 1 is the clock high and phase 2 the clock low, each starting ``gap_ns`` after its clock edge.
- The comparator is clocked by phase 1. It decides ``cmp`` high when vint is above vcm by more than ``cmp_offset``, on vint as the last phase 2 left it.
- ``run``, ``int_rst`` and ``chop`` are retimed on the same phase 1, after the decision, so a change of ``chop`` or the end of the reset never reaches the decision of that edge.
- The phase 2 after a phase 1 with the retimed ``run`` high is steered by that phase 1's decision: ``cmp`` high moves a VBE packet, which takes vint down, and ``cmp`` low a PTAT packet, which takes it up. The logic takes ``cmp`` on the falling clock edge and counts it on the next rising edge, so decision k steers phase 2 of cycle k and 4096 decisions are counted.
- In phase 1 only C_int and the parasitic on vg hang on vg, so the charge on vg is held, and vint follows from it when the offset changes with ``chop``.
- With the retimed ``int_rst`` high, C_int is shorted and vint sits at the op-amp's own offset.

Equations
---------

The front end, with T in kelvin, T_r = 298.15 K and V_T = kT/q:

- VBE_hi(T) = V_gap − (V_gap − VBE_r)·T/T_r − η·V_T·ln(T/T_r) + c·(T/T_r − 1)² + λ·L(T) + s_vbe·(vdda − 3.3 V), with L(T) = (T/T_r)³·exp(E_g/kT_r − E_g/kT) and E_g = 1.12 eV
- ΔVBE(T) = V_T·(ln(8·(1 + ε_ratio)) + k·(T/T_r − 1) + k_2·(T/T_r − 1)²) + s_dvbe·(vdda − 3.3 V)

ε_ratio carries the mismatch of the 1:8 current ratio and of the two transistors.
The square terms take up the curvature of the bias current itself. Without it the VBE fit missed the tt sweep by 62 uV at -40 C, and with it by 1.7 uV. Without k_2 the ΔVBE fit missed one slow_cold sample by 18 uV.
λ·L(T) takes up the junction leakage of the resized PTAT core, whose 102 bipolars and large MN1/MN2 pair leak into its quarter-unit branches and lift the unit current near 125 C.
Without it the VBE fit missed every sample of the first CI run on that core by 78 to 104 uV at 125 C, against the fit's bound of 20 uV, and with it by 0.4 uV (λ is about 2.3e-9 V at tt, so the term is about 0.3 mV at 125 C before the other terms absorb its smooth part).
A cubic term in place of it left 41 to 51 uV.

The integrator is solved by charge on vg against vcm, in capacitor units, with e = vg − vcm and x = vint − vcm.
The op-amp with gain A and offset V_os holds e = V_os − x/A.
In phase 1 the charge Q = C_int·(e − x) + C_vg·e is kept.
In a steered phase 2 the selected capacitor C_sel joins vg with its top plate stepping by ΔV (+VBE_hi for the VBE branch, −ΔVBE for the PTAT branch), so

- (C_int + C_vg + C_sel)·e − C_int·x = Q + C_sel·ΔV·(1 + ε_packet)
- Q then becomes Q + C_sel·(ΔV·(1 + ε_packet) − e) as the capacitor leaves.

A finite A leaves part of each packet on C_sel, which makes the leaky integrator and its dead zone near simple ratios of μ.
The current into vg, I = (I_0 + G·e)·2^((T − 125 C)/T_half) for the hold, VBE and PTAT states, adds I·t to Q over each phase.
The offset in each mode and chop state is V_os = a_0 + a_1·t + a_2·t² with t = (T − 25 C)/100 K.

``mu`` is α·ΔVBE/(VBE_hi + α·ΔVBE) with α = C_ptat/C_vbe of the model's own units and capacitor errors.

Parameters and their block runs
-------------------------------

model_trim and model_match take every parameter below from their own block runs at the corner they run, through the sign-off header and netlist, and write them to ``model_params.txt`` in the run folder.
The code that runs and fits these decks is ``model/block_runs.py``, shared by both benches.
The defaults typed into the model are from the tt runs named in its comments.

.. list-table::
   :header-rows: 1

   * - parameters
     - block run
     - how they are read
   * - V_gap, VBE_r, η, c, ε_ratio, k, k_2
     - front-end DC sweep, ptat_core and front_end, -40 to 125 C in 5 C steps at 3.3 V
     - least squares; the bench fails if the fit misses the sweep by more than 20 uV (VBE) or 40 uV (ΔVBE, where mismatch samples reached 18 uV before the square term and 11 uV with it)
   * - s_vbe, s_dvbe
     - the same sweep at 2.97 and 3.63 V
     - mean slope over temperature
   * - a_0, a_1, a_2 for fast and low-power, chop low and high
     - the circuit of opamp_offset (op-amp in unity gain through a reset switch, on ptat_core) at -40, 25, 85 and 125 C, each read at the end of 30 us of transient from its operating point
     - quadratic least squares; the run fails if the offset moves by more than 2 uV from 20 to 30 us
   * - A fast and low-power
     - the same circuit, AC at 0.1 Hz with a current into vcm
     - vint/(vcm − vg)
   * - I_0, G, T_half for each switch state
     - the circuit of sc_leakage, DC sweep 25 to 125 C with vg at vcm and at vcm ± 4.5 mV
     - values at 125 C, and a log-linear fit of G
   * - ε_packet for each branch and mode
     - the circuit of integrator_charge on the corner's nominal netlist, with the integrator reset from the start of the supply ramp through a 30 us bias wait and the clock from the ramp's start in low-power mode and over the last four cycles of the wait in fast mode, then one VBE and one PTAT packet, in each mode at the corner temperature; one run for each corner, shared by its samples
     - the step of vint against −(C_sel/C_int)·(ΔV − V_os), with V_os read at the end of that run's own reset; a run that stops with 'timestep too small' is run again at reltol 5e-5, then on a 7 us ramp, then with trapezoidal integration
   * - the sample's share of ε_packet
     - the same circuit as the sample's own packet run, parsed with its mismatch and stepped 2 ps from zero, with ``show c``
     - C_vbe/C_int and C_ptat/C_int of the kit capacitors of sc_network against those of the nominal netlist; ε_packet = (1 + ε_nominal)·(1 + δ_ratio) − 1
   * - C_vbe, C_ptat, C_int
     - drawn units of sc_network (2, 14, 16)
     - a model parameter for the capacitor-ratio runs
   * - cmp_offset
     - not measured; zero
     - it shifts the comparator's threshold on vint and so moves the code by at most its share of one packet

Each bench builds its decks from the circuits of the project's own decks (opamp_offset, sc_leakage, integrator_charge and conversion_fast), read by ``block_runs.circuit_of``, so the model's blocks are the ones that the other benches judge.
The front-end run loads iref_op with a device of the size of the op-amp's bias diode.

Mismatch
--------

The kit draws mismatch for each instance as it parses a deck, so two decks of one sample do not see the same draws, and two decks with the same circuit lines and seed do.
The front end, the op-amp offsets and the gain come from one deck each, so each parameter belongs to one sample of its block.
The model's sample is therefore the front end and op-amp of the DC runs with the capacitors of the packet deck, which are independent blocks.

The packet run is the one long block run (150 s fast and about 140 s low-power at tt with two to four other simulations on the machine, against about 50 s for all the others of a sample), so it runs once for each corner on the nominal netlist, and each sample adds the error of its own capacitor ratios.
The nominal run is kept in ``build/packet_runs``, in a folder named by a hash of the nominal header, the netlist and the decks, and the samples of a corner wait on a lock for the one that runs it.
The sample's capacitor ratios come from the circuit lines of its own packet deck, so they are the draws that its own packet run would have seen.
What the shared run leaves out is the part of each packet error that follows the sample's switches and op-amp.
That part was never the model's own op-amp: the offsets come from the offset deck, whose op-amp is another draw than the packet deck's.

``make packet_runs`` (design run, schematic of the cells without layout, extracted op-amp and capacitor network, as ``signoff sim`` runs them) ran model_trim at tt over the 10 locked samples both ways:

.. list-table::
   :header-rows: 1

   * - tt sample
     - own packet runs: VBE, PTAT fast packet error (%); worst error after trim (C)
     - nominal run and capacitor ratios: the same
   * - 1
     - −0.699, −1.038; 0.9574
     - −0.742, −0.907; 0.8511
   * - 2
     - −0.628, −0.889; 0.4497
     - −0.632, −0.859; 0.2122
   * - 3
     - −0.708, −0.869; 0.4800
     - −0.737, −0.801; 0.5319
   * - 4
     - −0.807, −0.597; 0.4749
     - −0.764, −0.802; 0.4749
   * - 5
     - −0.624, −1.012; 0.1852
     - −0.678, −0.789; 0.2639
   * - 6
     - −0.564, −0.846; 0.1969
     - −0.578, −0.809; 0.1969
   * - 7
     - −0.666, −0.560; 0.4974
     - −0.587, −0.836; 0.3675
   * - 8
     - −0.589, −0.799; 0.8289
     - −0.597, −0.827; 0.6150
   * - 9
     - −0.523, −0.792; 0.5497
     - −0.531, −0.780; 0.5497
   * - 10
     - −0.403, −0.693; 1.8750
     - −0.391, −0.752; 1.8750

The nominal run's fast packet errors are −0.637% and −0.813%.
Over the ten samples the worst error after trim is 1.875 C both ways, at sample 10, and the mean 0.65 C with the own runs against 0.59 C with the shared one; the largest move of one sample is 0.24 C (sample 2).
The own runs spread the PTAT packet error from −0.56 to −1.04%, the capacitor ratios alone from −0.78 to −0.91%: the rest follows the sample's switches and the packet run's own op-amp. In sample 1, whose packet run showed an offset of −1.31 mV, what the capacitors leave of the PTAT packet error is 0.13% (71 uV), about 5% of that offset, after the offset itself is taken out.
The worst error after trim moves in steps of about 0.2 C, one count of the 4096-cycle code between the trim points, and which count a point rounds to turns on a few parts in 10^4 of a packet: with the shared run's parameters of sample 1, putting back the own run's packet error of either low-power branch alone took the worst error from 0.8511 to 0.7447 C, and with the own run's parameters, moving all four packet errors by +0.1% left it at 0.9574 C.
So the two ways differ by about a count a sample and not in the worst figure.

Limits of the model
-------------------

- The packet errors are read at the corner temperature and used at every temperature.
- The settling of each packet and its switch charge are not told apart, so both are carried as ε_packet.
- Leakage is averaged over each phase and does not follow vg within it.
- The packet errors of a sample are the nominal run's with its capacitor ratios; the share that follows its switches and its op-amp's offset (about 5% of the offset, a packet) is left out (see Mismatch).

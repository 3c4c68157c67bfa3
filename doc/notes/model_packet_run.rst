Packet run of the model benches
===============================

The model takes the error of each packet from a short run on the circuit of integrator_charge, whose own 24 cycles take about 300 CPU seconds.

The first short run started the reset 6 us after the supply ramp began, with the clock running from the start.
In fast mode the bias had not settled by then, and the PTAT packets came out 6% and 1% large while dVBE still moved by 0.5 mV.
The clock then stood still until the bias had settled (12 us fast, 20 us low power), because the switch driver's edges cost most of the timepoints, and the run held one reset cycle, one VBE packet and one PTAT packet.
That left the integrator open through the power-up. The run now clocks from the start with the integrator in reset through the bias wait (see the note on the power-up of the model's packet run).

At reltol 3e-4 one mismatch sample stopped with 'timestep too small' on Q2 of the PTAT core at the ``int_rst`` edge, so the run keeps the reltol of 1e-4 and the trtol of 1 of integrator_charge.
At fast_hot one mismatch sample stopped the same way on Q2, 1.7 us into the 5 us supply ramp of the fast run.
The same sample ran on a 7 us ramp and at reltol 5e-5 on the 5 us ramp, with packets within 40 uV of each other, so a run that stopped on a timestep was first run once more on the 7 us ramp.

On ten samples at fast_hot that was not enough: four samples stopped on Q2 under gear on both ramps, in the fast or the low-power run.
Trapezoidal runs of the same four decks went through, and on a sample that ran both ways the packets agreed within 6 uV of 74 mV (fast and low-power).
A run that stops on a timestep is now run again on the 7 us ramp, and then with trapezoidal integration on the 5 us ramp.

A fifth sample gave no packets in the low-power run, because ``run_hv`` of the switch driver crossed half its supply at 2.5 us, inside the supply ramp, and the search for the steered window took that crossing for the start of ``run``.
The search starts at the end of the reset.

Raising the longest step between edges from 100 ns to a fiftieth of the clock period took nothing off the low-power run.

With the clock standing still, each mode took about 44 CPU seconds: 12 s of start-up and about 8 s for each clocked cycle.
The two runs were the larger part of model_trim's 111 to 165 CPU seconds a sample, against the 90 s it is allowed (see the design-run note).

The first version of the benches also failed on the line 'doAnalyses: pause requested', which ngspice prints when the conversion deck stops at 6 us to raise xtrtol, and which is no error.

One fast_hot sample (sample 3 of the ten that CI runs) gave no value, because vcm had not recovered from the open power-up when the reset ended. The note on the power-up of the model's packet run gives the cause and the fix.

In the CI run of dac0dfe, tt sample 4 gave no value: its fast packet run stopped with 'timestep too small' on Q2 of the PTAT core at 32.0006 us, 0.6 ns after the falling clock edge inside the second packet, under gear on the 5 us and on the 7 us ramp, and in the supply ramp (2.78 us) under trapezoidal integration.
The same deck under gear went through at reltol 5e-5 and, apart from that, with 3 ns edges on the clock source; both gave the same packets within 2 uV (step_0 -89.010 and -89.008 mV, step_1 48.314 mV). With the longest step cut to 50 ns, or with xtrtol 7 after 20 us, it stopped at the same edge (design runs on that sample's deck).
The packet run is now tried again at reltol 5e-5 before the longer ramp, so the tighter tolerance costs time only where the first run stops.

Logic bench and reset test
==========================

Both run in Icarus through benches/logic_run.py, which compiles the sources afresh, runs them and prints the figures.
A source that is missing or fails to compile, a simulation that stops, and a figure printed other than once all fail the run.

Logic bench
-----------

benches/logic_bench.sv connects the conversion control (``CYCLES_LOG2`` = 12) to the real-number model of the analog part pin to pin and runs every conversion for the full 4096 cycles.
The model runs at -40, 25 and 125 C, one simulation each, on its default parameters with the packet errors, the leakage and the op-amp offsets set to zero by benches/logic_bench_params.txt, with the host clock at 1 MHz in fast mode and 100 kHz in low-power mode.
Two overrides sit between the model and the control: one takes ``bias_ok`` away as a supply dip would, and one holds every decision at one.

Every conversion that ends with ``done`` is checked as follows:

- ``run`` is high for exactly 4096 cycles, and ``code`` equals the decisions counted at the falling edges, saturated at 4095.
- ``chop`` is low for the first 2048 cycles of ``run`` and high for the last 2048.
- ``int_rst`` is high for at least 4 cycles before ``run``.
- ``code`` lies within one count plus the dead zone of 4096 μ, with μ read from the model. We take the dead zone as 4096 times the integrator's leak for each packet, C_sel/(C_int A), at the larger capacitor and the lower gain, which gives 0.256 count on the defaults.
- ``done`` lasts one cycle, the block is then idle, and ``code`` holds.

The sequence covers ``start`` held from reset with ``bias_ok`` late (nothing integrates before it, and the first ``done`` carries a full conversion), back-to-back conversions, ``start`` while busy, a start refused without ``bias_ok``, a one-cycle ``start`` in the last cycle of the bias wait (ignored) and in the first idle cycle (accepted), a loss of ``bias_ok`` in the second half (abandoned without ``done``), a change of ``fast_mode`` in each half (abandoned and restarted under the new mode), and the counter's saturation.
At every falling edge ``int_rst`` is the complement of ``run``, ``done`` and ``busy`` are never high together, ``chop`` is low outside ``run`` and no output is unknown, and ``chop`` is low 1 ns after every rise of ``int_rst``.

Once the model's defaults took the block runs' packet errors, leakage and offsets, the bench missed 18 checks: the codes moved by up to 2.2 counts from 4096 μ (1118 against 1115.8 at -40 C in low-power mode, where the unchopped offset of the defaults is about 96 uV).
Those terms are the model's job, judged by model_trim and model_match, and μ leaves them out, so the bench now sets them to zero and checks the control against the ideal ratio.

One run of ``signoff sim signoff/gostherm.toml logic_bench --corner tt`` with the first defaults gave 0 failures of 101 checks at each temperature, in 5.4 s of CPU and 4.8 s of wall time, and one with the parameter file on the final model gave 0 failures as well.
The codes were 1086, 1436 and 2039 at -40, 25 and 125 C in both modes, against 4096 μ of 1085.46, 1435.67 and 2039.42.

Reset test
----------

benches/logic_reset.sv starts with every input unknown, the clock included, and asserts ``rst_n``.
It checks all 18 output bits before every clock edge and a quarter period after every change with the clock stopped: in reset with ``clk`` unknown, held low and held high, with the clock running and the other inputs still unknown, through a conversion, and after ``rst_n`` is asserted again mid-conversion with the clock stopped low, stopped high and running.
The test stops with an error unless the block reaches idle, ``run`` and ``chop``, so a netlist that never leaves reset cannot pass.

The test runs on the RTL and on the gate netlist of flow/synth_stdcell.tcl with the kit's standard-cell Verilog models, because RTL hides X propagation.
The gate netlist runs at zero delay, since the kit's models carry no delays.
One run of ``signoff sim signoff/gostherm.toml logic_reset --corner tt`` found no unknown output in either, in 1.6 s of CPU and 1.0 s of wall time.
The flow's routed netlist (6_final.v, with its clock tree and hold buffers) went through the same test once by hand and gave no unknown output either. CI does not run that case, because the reset test does not wait for the flow.
With the reset of ``fast`` taken out of a copy of the RTL, the test finds exactly that output unknown, as one of the project's tests checks.

# Gostherm

Gostherm is a die-temperature sensor macro for IHP SG13G2. Two npn13G2 transistors biased at a 1:8 current ratio give VBE and ΔVBE, and a first-order incremental ΔΣ modulator balances the charge C_ptat·ΔVBE against C_vbe·VBE over 4096 clock cycles. Its op-amp is chopped once per conversion, halfway through. The 12-bit count of ones is near-linear in temperature, and the host maps it to degrees with a two-point trim at 25 C and 105 C. The macro runs from a 3.3 V analog supply and a 1.2 V logic supply, in a fast mode at 1 MHz (4.1 ms a conversion) or a low-power mode at 100 kHz (41 ms).

The [datasheet](doc/datasheet.rst) gives the pins, the timing of a conversion, the trim procedure and the electrical characteristics.

## Block diagram

```
 ptat_core --pbias--> front_end --vbe_hi, vbe_lo, gnd_bjt--> sc_network <--vg, vint--> opamp
   |    |                                                     ^                      ^  ^  |
   |    +--iref_op, vcm-------------------------------------- | ---------------------+  |  | vint
   |                                                          | phases, rst_b   chop_hv |  v
   +--bias_ok_hv-------------------------------------> switch_driver ------------------+  comparator
                                                        ^       |   ^                    |      |
                         clk, run, int_rst, fast, chop  |       |   +-------sel----------+      | cmp
                                                        |       | bias_ok (from the hold)       |
                                                        |       v                               |
                                                    conversion_control <------------------------+
                                    clk, rst_n, start, fast_mode --^   +--> code[11:0], done, busy
```

## Results

Each figure names its corner and the run that made it. "CI 5759820" is the `.ci/run` of commit 5759820, and the configuration and bench follow it (`signoff sim signoff/CONFIG.toml BENCH --corner CORNER` runs one of them alone). "Extracted" means the drawn op-amp and capacitor network are simulated from their extracted layouts (capacitance), with the other blocks as schematics; "schematic" means transistor netlists from xschem with estimated wire loads; "model" means the real-number SystemVerilog model run in Icarus with parameters from block simulations at the same corner and mismatch sample. There is one row for each row of the locked limits of the macro (gostherm) and of the drawn core (core), and the project's own leakage_drift row. Rows that are not met or not built stand in `signoff/pending`.

| row | limit | tt | slow_cold | fast_hot | source | run |
|---|---|---|---|---|---|---|
| trim_error, error after two-point trim at 25 and 105 C, -40 to 125 C, both modes, supplies 2.97/3.3/3.63 V, 10 mismatch samples | at most 2.5 C | 1.81 C | 2.09 C | 1.29 C over 9 samples, no value for sample 3 (listed in `signoff/pending`) | model, parameters from block runs on the extracted core | CI 5759820, gostherm model_trim |
| trim_error_stretch, the same, stretch | at most 2.0 C | 1.81 C | 2.09 C, missed | 1.29 C over 9 samples | model | CI 5759820, gostherm model_trim |
| model_match, code of a 128-cycle conversion at 25 C, model against transistors | at most 2 counts | 0 (45 and 45) | 0 (45 and 45) | 0 (45 and 45) | model against extracted | CI 5759820, gostherm model_match |
| conversion_fast, code error of a 128-cycle fast conversion | at most 2 counts | 0.554 (45 against 44.45) | 0.230 (35 against 34.77) | 0.600 (60 against 59.40) | extracted | CI 5759820, gostherm conversion_fast |
| analog error of the same conversion (code plus residue against 128·μ) | plan: 0.5 count | 0.088 | 0.089 | 0.098 | extracted | as above |
| conversion_lowpower, the same in low-power mode | at most 2 counts | 0.565 (45 against 44.44), analog error 0.063 | | | extracted | CI 5759820, gostherm conversion_lowpower |
| gbw_fast, fast-mode gain-bandwidth into 2 pF | at least 5 MHz | 11.92 MHz | 9.64 MHz | 14.26 MHz | extracted | CI 5759820, gostherm opamp_ac |
| pm_fast, lowest phase margin over the integrator and chop states | at least 60 degrees | 66.3 | 67.6 | 63.5 | extracted | CI 5759820, gostherm opamp_ac |
| pm_lowpower, the same in low-power mode | at least 60 degrees | 64.2 | 65.4 | 62.4 | extracted | CI 5759820, gostherm opamp_ac |
| core gbw_fast, the same row in the drawn core's configuration | at least 5 MHz | 11.92 MHz | 9.64 MHz | 14.26 MHz | extracted | CI 5759820, core opamp_ac |
| core pm_fast | at least 60 degrees | 66.3 | 67.6 | 63.5 | extracted | CI 5759820, core opamp_ac |
| core pm_lowpower | at least 60 degrees | 64.2 | 65.4 | 62.4 | extracted | CI 5759820, core opamp_ac |
| low-power gain-bandwidth (plan: 0.95 MHz) | | 1.247 MHz | 1.008 MHz | 1.499 MHz | extracted | CI 5759820, core opamp_ac |
| offset_sigma, op-amp input offset, chop low, 30 mismatch samples | at most 3 mV | 0.875 mV | | | extracted | CI 5759820, gostherm opamp_offset |
| startup, PTAT core settled after the supply ramp, at 2.97/3.63 V and -40/125 C | at most 20 us | 4.27 to 5.24 us | 5.26 to 6.68 us | 3.28 to 4.09 us | schematic bias with the extracted op-amp as its load | CI 5759820, gostherm ptat_startup |
| supply_fast, both supplies summed | at most 120 uA | 114.8 uA (vdda 113.70, vddd 1.09) | | | extracted | CI 5759820, gostherm supply |
| supply_lowpower, both supplies summed | at most 30 uA | 25.7 uA (vdda 25.56, vddd 0.14) | | | extracted | CI 5759820, gostherm supply |
| logic_bench, failed checks of the self-checking bench around the model | 0 checks | 0 of 303 | | | RTL with the model | CI 5759820, gostherm logic_bench |
| logic_reset, outputs unknown after reset in Icarus | 0 outputs | 0 (RTL 0, gate netlist 0) | | | RTL and gate netlist | CI 5759820, gostherm logic_reset |
| route_violations, stock OpenROAD flow | 0 violations | 0 (routing DRC 0, antenna 0) | | | routed logic | CI 5759820, gostherm flow |
| slack_slow, worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.534 ns (hold; setup 19.72) | | | routed logic | CI 5759820, gostherm flow |
| slack_fast, worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.105 ns (hold; setup 19.89) | | | routed logic | CI 5759820, gostherm flow |
| leakage_drift (project row), error from leakage into vg after chopping, 30 samples | at most 0.2 K | | | 0.0056 K | extracted | CI 5759820, gostherm leakage_drift |

The logic and flow rows run once, at one setting, and are listed under tt.

The conversion rows compare the code with 128·μ, where μ = α·ΔVBE / (VBE + α·ΔVBE) takes VBE and ΔVBE from the same run at the ends of the phases and α = 7 from the capacitors in the netlist (14 units over 2, from the curvature sweep of the front end). The code error of a 128-cycle conversion is mostly quantisation, and the analog error (the code plus the integrator's residue against 128·μ) is the part that the loop adds.

## Drawn core

The op-amp and the capacitor network are drawn by one Magic Tcl script each (`layout/opamp.tcl`, `layout/sc_network.tcl`). Both pass the kit's DRC and match their schematics under `signoff run signoff/core.toml`. The project's own measure of the latch-up tie distance and the wide-line spacing (`layout/layout_rules.py`) finds no violation in either. The areas and the extracted wiring capacitance below are the figures of the core configuration in the `.ci/run` of this landing.

| cell | area | wiring | matching |
|---|---|---|---|
| opamp | 30,438 um² | 1,401 fF | ABBA input pair between dummies, interdigitated mirror with dummies, M4 split around the tail source, 25-unit Cc array |
| sc_network | 41,708 um² | 404 fF | one row of 36 cap_cmim units, the 32 of C_vbe, C_ptat and C_int mirrored about the middle, two dummies at each end |

![op-amp layout](layout/opamp.png)

![capacitor network layout](layout/sc_network.png)

The pictures are generated from the GDS by `layout/snapshot.py` (`make layout/opamp.png`).

## Run time

The conversion decks run at reltol 3e-4 with breakpoints across the non-overlap delay after each clock edge (see the note on the run time of the conversion). CPU time is the user plus system time of one `signoff sim` run on one thread of the final design, measured with one to three other simulations sharing the 8 cores (slow_cold at 45% and 55% clock duty); elapsed time is what ngspice reports inside the `.ci/run` of this landing, where eight runs and their mismatch samples share the cores, so it stands above the CPU time. The drawn cells are extracted.

| run | corner | CPU time | elapsed in CI | accepted timepoints |
|---|---|---|---|---|
| conversion_fast (128 cycles at 1 MHz) | tt | 9.1 min | 12.0 min | 53,575 |
| conversion_fast | slow_cold | 8.9 to 9.3 min | 11.9 min | 52,870 |
| conversion_fast | fast_hot | 9.2 min | 12.6 min | 53,996 |
| conversion_lowpower (128 cycles at 100 kHz) | tt | 10.6 to 11.4 min | 13.6 min | 63,412 |
| supply (four simulations at once, tt), before the single logic run | tt | 34.4 min in all | 14.1 min of wall time | |
| supply (three simulations at once: the macro in each mode and the logic alone in fast mode) | tt | 23.5 min in all, of which about 15.5 min for the logic run (c) | not run in CI yet | |
| model_match (128-cycle fast conversion on transistors and in the model, 25 C) | tt, slow_cold, fast_hot | 9.7, 10.2 and 9.7 min (a) | 11.8 to 12.3 min | |
| model_trim (block runs and 204 model conversions, one mismatch sample) | tt | 2.1 min a sample (10 samples, 21.4 min in all) (b) | 1.9 to 3.7 min a sample | |
| model_trim | slow_cold, fast_hot | 2.8 and 1.9 min a sample (a) | as above | |
| model_trim, packet run clocked from the start, model in Verilator | tt, fast_hot | 3.7 min without mismatch, 4.0 min a sample at fast_hot (3 samples, one with a second packet run) (c) | not run in CI yet | |
| flow (stock OpenROAD flow, two cores) | | 1.5 min | 2.5 min | |

(a) From runs of two samples or one corner made before the model's DC block runs were set to reltol 1e-6 and before the packet run's retries were added, so they do not count the retries that some fast_hot samples take now. (b) Before the packet run's retries were added. The elapsed times come from the file times of the runs in the CI of 5759820. (c) Runs of this landing with two to six other simulations on the machine. The clocked bias wait takes the fast packet run from about 67 s to 134 s, and the Verilator model takes the 204 conversions from 32 s to 2 s.

At reltol 1e-4 the fast conversion took 14.0 CPU minutes at tt (69,064 timepoints) with the same code; between the two tolerances VBE agrees within 1 uV and the analog error within 0.004 count. The CPU time of one deck moves by about a tenth between runs with the same timepoints. The low-power conversion stays over the plan's 10 minutes in every run and stands on the pending list as conversion_run_time. The whole `.ci/run` of commit 0af86ee on a fresh clone with an empty HOME took 2,047 s of wall time on 8 cores, over the plan's 30 minutes (listed in `signoff/pending` as ci_wall_time), and ended SIGNOFF PASS on the core configuration and SIGNOFF OPEN on the macro's. signoff takes the rows in the order of the locked limits, so the 30 model_trim samples and the three model_match conversions run ahead of the conversion benches and the supply bench. The run before it, on 5759820, took about 2,250 s and ended SIGNOFF FAIL, on the fast_hot sample of model_trim that gave no value, which is now listed in `signoff/pending`. The figures of the two runs are the same.

`.ci/run` now runs the tests and both configurations side by side (`make -j 3 check`), with 16 runs at once in each configuration, so that the conversions and the supply bench, which stand behind the 30 model_trim samples, start sooner. The supply bench runs the logic once, and model_trim takes its model from `make build`. The clocked packet runs take back about as much CPU time as those two changes save, and a processor-sharing model of the schedule, fed with the CPU times above, puts the whole run at 33 to 36 minutes on 8 cores. It has not been run in CI.

## Design runs

The design runs of the review (clock duty, step ratio, late analog supply, a mode change during a conversion, a dip of the analog supply during a conversion) and each block's shortest bench at the crossings of the specification's ranges run outside CI with `make design_runs` and `make crossings`, and the power-up bench with 30 mismatch samples at slow_cold and fast_hot with `make powerup_mismatch`. Their results are in the note on the design runs and in the design review table.

## Set-up and use

Two commands do all set-up on a fresh machine of the project's kind and run the work:

| command | what it does |
|---|---|
| `make` | makes a Python environment under `build/` from `requirements.txt`, builds the netlists, the logic, the op-amp sizing and the drawn layouts from source, runs a 128-cycle fast conversion at the typical corner on transistors and prints its code with the temperature it reads on the nominal, untrimmed line |
| `make check` | builds, runs the project's tests and `signoff run` on each configuration in `signoff/` (side by side under `make -j`), and prints `signoff/pending` |

`.ci/run` installs any missing Debian package it uses and runs `make build` and `make -j 3 check`; make installs the Python packages. The machine image supplies ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`.

The project needs `signoff`, the sign-off command of the workplace, which judges every row of the specification from the project's benches. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault not yet met or built.

## Tree

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics and the project's MOS and npn13G2 symbols, which carry junction areas and the self-heating switch |
| `layout/` | Magic Tcl scripts of the drawn op-amp and capacitor network, their pictures, and the project's own layout-rule measure |
| `spice/` | hand-written SPICE above the leaf cells: integrator, macro, and the compiled-logic wrapper |
| `benches/` | ngspice testbenches, the command benches (supply, model_trim, model_match) and the Icarus logic bench and reset test |
| `rtl/` | conversion control in SystemVerilog |
| `sizing/` | device characterisation and the geometric program that sizes the op-amp |
| `model/` | the real-number SystemVerilog model of the analog part, its block runs and fits, the two-point trim, and the nominal temperature line |
| `flow/` | Yosys synthesis to kit standard cells, the SPICE writer for its netlist, and the stock OpenROAD flow of the conversion control with its constraints |
| `signoff/` | the locked limits, the macro's configuration (gostherm), the drawn core's (core) and the pending list |
| `doc/` | datasheet and the script that draws its plots, design review table and design notes |
| `tests/` | project tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |

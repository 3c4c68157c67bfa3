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

Each figure names its corner and the run that made it. "CI dac0dfe" is a fresh-clone `.ci/run` of commit dac0dfe with an empty HOME, which ran to its end in 71 minutes (its macro configuration ended SIGNOFF FAIL on one model_trim sample, tt sample 4, whose packet run stopped on a timestep; the next commit tries that run again at a tighter reltol), and "CI 27b91a9" the run of that next commit. "Design run" is one `signoff sim signoff/CONFIG.toml BENCH --corner CORNER` of the present design outside CI. "Extracted" means the drawn op-amp and capacitor network are simulated from their extracted layouts (capacitance), with the other blocks as schematics; "schematic" means transistor netlists from xschem with estimated wire loads; "model" means the real-number SystemVerilog model with parameters from block simulations at the same corner and mismatch sample. Rows that are not met or not built stand in `signoff/pending`.

| row | limit | tt | slow_cold | fast_hot | source | run |
|---|---|---|---|---|---|---|
| trim_error, error after two-point trim at 25 and 105 C, -40 to 125 C, both modes, supplies 2.97/3.3/3.63 V, 10 mismatch samples | at most 2.5 C | 0.19 to 1.88 C | 0.27 to 1.95 C | 0.21 to 1.94 C | model, parameters from block runs on the extracted core | CI 27b91a9, gostherm model_trim (tt sample 4, which gave no value in CI dac0dfe, gave 0.47 C; the other 29 as in CI dac0dfe) |
| trim_error_stretch, the same, stretch | at most 2.0 C | as above | as above | as above | model | as above |
| model_match, code of a 128-cycle conversion at 25 C, model against transistors | at most 2 counts | 0 (45 and 45) | 1 (45 on transistors, 44 in the model) | 0 (45 and 45) | model against extracted | CI dac0dfe, gostherm model_match |
| conversion_fast, code error of a 128-cycle fast conversion | at most 2 counts | 0.530 (45 against 44.47) | 0.236 (code 35) | 0.538 (code 60) | extracted | CI dac0dfe, gostherm conversion_fast (run to 170 us; run starts at 24.5 us at every corner) |
| analog error of the same conversion (code plus residue against 128·μ) | plan: 0.5 count | 0.088 | 0.089 | 0.101 | extracted | as above |
| conversion_lowpower, the same in low-power mode | at most 2 counts | 0.540, analog error 0.064 | | | extracted | CI dac0dfe, gostherm conversion_lowpower |
| gbw_fast, fast-mode gain-bandwidth into 2 pF | at least 5 MHz | 11.67 MHz | 9.67 MHz | 13.88 MHz | extracted | CI dac0dfe, core and gostherm opamp_ac |
| pm_fast, lowest phase margin over the integrator and chop states | at least 60 degrees | 66.1 | 67.6 | 63.3 | extracted | CI dac0dfe, core and gostherm opamp_ac |
| pm_lowpower, the same in low-power mode | at least 60 degrees | 64.2 | 65.4 | 62.4 | extracted | CI dac0dfe, core and gostherm opamp_ac |
| low-power gain-bandwidth (plan: 0.95 MHz) | | 1.214 MHz | 1.012 MHz | 1.449 MHz | extracted | CI dac0dfe, core opamp_ac |
| offset_sigma, op-amp input offset, chop low, 30 mismatch samples | at most 3 mV | 1.12 mV | | | extracted | CI dac0dfe, gostherm opamp_offset |
| startup, PTAT core settled after the supply ramp, at 2.97/3.63 V and -40/125 C | at most 20 us | 8.82 to 10.55 us | 9.37 to 11.16 us | 8.33 to 9.98 us | schematic bias with the extracted op-amp as its load | CI dac0dfe, gostherm ptat_startup |
| supply_fast, both supplies summed | at most 120 uA | 110.87 uA (vdda 109.78, vddd 1.088) | | | extracted | CI dac0dfe, gostherm supply |
| supply_lowpower, both supplies summed | at most 30 uA | 23.81 uA (vdda 23.666, vddd 0.144) | | | extracted | CI dac0dfe, gostherm supply |
| logic_bench, failed checks of the self-checking bench around the model | 0 checks | 0 | | | RTL with the model | CI dac0dfe, gostherm logic_bench |
| logic_reset, outputs unknown after reset in Icarus | 0 outputs | 0 (RTL 0, gate netlist 0) | | | RTL and gate netlist | CI dac0dfe, gostherm logic_reset |
| route_violations, slack_slow, slack_fast (stock OpenROAD flow) | 0, at least 0 ns | 0 violations, 0.534 ns slow and 0.105 ns fast (hold) | | | routed logic | CI dac0dfe, gostherm flow |
| leakage_drift (project row), error from leakage into vg after chopping, 30 samples | at most 0.2 K | | | 0.0050 K | extracted | CI dac0dfe, gostherm leakage_drift |
| powerup_vcm (project row), vcm against the core's replica when the bias hold releases | at most 20 mV | | 3.16 mV in the ramp cases; the railed case gives no value (pending) | 6.82 mV | extracted | CI dac0dfe, gostherm powerup (nominal) |
| powerup_vint (project row), vint against vcm when the hold releases | at most 20 mV | | 3.86 mV in the ramp cases, railed case no value | 4.87 mV | extracted | as above |
| powerup_held (project row), vint against vcm before the first clock edge | at most 20 mV | | 2.71 mV in the ramp cases, railed case no value | 1.35 mV | extracted | as above |
| supply_fast_mismatch and supply_fast_3sigma (project rows), 30 samples | every sample and mean + 3 sigma at most 120 uA | highest 116.3 uA, mean 110.7 uA, sigma 2.35 uA, mean + 3 sigma 117.7 uA | | | static operating point (extracted) plus the nominal switching and vddd currents | CI dac0dfe, gostherm supply_mismatch |
| supply_lowpower_mismatch and supply_lowpower_3sigma (project rows) | at most 30 uA | highest 24.83 uA, mean 23.74 uA, sigma 0.52 uA, mean + 3 sigma 25.31 uA | | | as above | as above |
| unit_current_spread (project row), sigma over mean of the unit current | at most 3% | 1.97% (mean 0.970 uA) | | | schematic | as above |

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

The fresh-clone `.ci/run` of dac0dfe with an empty HOME took 71 minutes of wall time and 471 CPU minutes (user time of every process) on the 8 cores. The plan's 30 minutes is not met; ci_wall_time stands on the pending list with the causes. Its core configuration's spec rows took 28 minutes and the macro's 62 minutes, with the tests (5.4 minutes) and both configurations side by side under `make -j 3 check`, 16 runs at once in each configuration.

The table gives the wall time of each bench's runs in that CI run, read from the times of their files, with up to about 30 simulations sharing the 8 cores, so each run had a quarter of a core or less for most of its length. CPU time is the user plus system time of one run on one thread; the figures marked as design runs were measured beside fewer other runs.

| bench | runs | wall time of each run | run |
|---|---|---|---|
| conversion_fast (128 cycles at 1 MHz, to 170 us) | tt, slow_cold, fast_hot | 59.6 to 61.3 min, from the start of the configuration | CI dac0dfe |
| conversion_lowpower | tt | 61.1 min | CI dac0dfe |
| model_trim (block runs and 204 model conversions a sample) | 30 samples | 11.5 to 26.3 min, 459 run-minutes in all, the last ending 33 min in | CI dac0dfe |
| model_match (block runs and a 128-cycle transistor conversion, tried again with trap where gear stops) | tt, slow_cold, fast_hot at 25 C | 29.1 to 35.3 min | CI dac0dfe |
| supply (the macro in each mode and the logic alone once) | tt | 25.2 min | CI dac0dfe |
| opamp_ac | tt, slow_cold, fast_hot | 1.3 to 16.0 min | CI dac0dfe |
| ptat_startup | 12 points | 1.2 to 1.5 min | CI dac0dfe |
| leakage_drift, supply_mismatch | 30 samples each | 0.3 to 0.9 min | CI dac0dfe |
| powerup | slow_cold, fast_hot | 6.2 and 6.7 min | CI dac0dfe |
| flow | one run | 4.8 min | CI dac0dfe |
| model_trim, one sample | slow_cold | 6.7 CPU min (two samples took 13.4 CPU min in all: fast packets 2.5 min, low-power packets 2.1 min, offset run 2 min with its transients, the rest under 0.5 min) | design run, 4 to 7 simulations on the machine |
| model_trim, fast packet run, unclocked ramp and bias wait to 26 us alone | tt | 0.6 CPU min, against 2.75 for the whole run to 33 us | design run |
| model_trim, fast packet run with xtrtol 7 after 20 us | tt | 2.4 against 2.75 CPU min, the same packets to the printed digits; at tt sample 4 it stopped on the clock edge where gear at reltol 1e-4 stops | design runs, not taken |
| bias_dip (dip to 0.5 and 1.5 V) | tt | 23.7 and 28.3 CPU min | design runs |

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

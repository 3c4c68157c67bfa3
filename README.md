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

Each figure names its corner and the run that made it. "CI 5513a19" is a fresh-clone `.ci/run` of commit 5513a19 with an empty HOME (see Run time); the figures of its transistor runs are those of the earlier runs CI dac0dfe and CI 381df3d to the printed digits, and its model_trim figures come from the corner's shared packet run with each sample's capacitor ratios (see the note on the model). "Design run" is one `signoff sim signoff/CONFIG.toml BENCH --corner CORNER` of the present design outside CI. "Extracted" means the drawn op-amp and capacitor network are simulated from their extracted layouts (capacitance), with the other blocks as schematics; "schematic" means transistor netlists from xschem with estimated wire loads; "model" means the real-number SystemVerilog model with parameters from block simulations at the same corner and mismatch sample. Rows that are not met or not built stand in `signoff/pending`.

| row | limit | tt | slow_cold | fast_hot | source | run |
|---|---|---|---|---|---|---|
| trim_error, error after two-point trim at 25 and 105 C, -40 to 125 C, both modes, supplies 2.97/3.3/3.63 V, 10 mismatch samples | at most 2.5 C | 0.20 to 1.88 C | 0.20 to 1.95 C | 0.21 to 1.56 C | model, parameters from block runs on the extracted core | CI 5513a19, gostherm model_trim |
| trim_error_stretch, the same, stretch | at most 2.0 C | as above | as above | as above | model | as above |
| model_match, code of a 128-cycle conversion at 25 C, model against transistors | at most 2 counts | 0 (45 and 45) | 1 (45 on transistors, 44 in the model) | 0 (45 and 45) | model against extracted | CI 5513a19, gostherm model_match |
| conversion_fast, code error of a 128-cycle fast conversion | at most 2 counts | 0.530 (45 against 44.47) | 0.236 (code 35) | 0.538 (code 60) | extracted | CI 5513a19, gostherm conversion_fast (run to three cycles after done; run starts at 24.5 us at every corner) |
| analog error of the same conversion (code plus residue against 128·μ) | plan: 0.5 count | 0.088 | 0.089 | 0.101 | extracted | as above |
| conversion_lowpower, the same in low-power mode | at most 2 counts | 0.540, analog error 0.064 | | | extracted | CI 5513a19, gostherm conversion_lowpower |
| gbw_fast, fast-mode gain-bandwidth into 2 pF | at least 5 MHz | 11.67 MHz | 9.67 MHz | 13.88 MHz | extracted | CI 5513a19, core and gostherm opamp_ac |
| pm_fast, lowest phase margin over the integrator and chop states | at least 60 degrees | 66.1 | 67.6 | 63.3 | extracted | CI 5513a19, core and gostherm opamp_ac |
| pm_lowpower, the same in low-power mode | at least 60 degrees | 64.2 | 65.4 | 62.4 | extracted | CI 5513a19, core and gostherm opamp_ac |
| low-power gain-bandwidth (plan: 0.95 MHz) | | 1.214 MHz | 1.012 MHz | 1.449 MHz | extracted | CI 5513a19, core opamp_ac |
| offset_sigma, op-amp input offset, chop low, 30 mismatch samples | at most 3 mV | 1.12 mV | | | extracted | CI 5513a19, gostherm opamp_offset |
| startup, PTAT core settled after the supply ramp, at 2.97/3.63 V and -40/125 C | at most 20 us | 8.82 to 10.55 us | 9.37 to 11.16 us | 8.33 to 9.98 us | schematic bias with the extracted op-amp as its load | CI 5513a19, gostherm ptat_startup |
| supply_fast, both supplies summed | at most 120 uA | 110.87 uA (vdda 109.78, vddd 1.088) | | | extracted | CI 5513a19, gostherm supply |
| supply_lowpower, both supplies summed | at most 30 uA | 23.81 uA (vdda 23.666, vddd 0.144) | | | extracted | CI 5513a19, gostherm supply |
| logic_bench, failed checks of the self-checking bench around the model | 0 checks | 0 | | | RTL with the model | CI 5513a19, gostherm logic_bench |
| logic_reset, outputs unknown after reset in Icarus | 0 outputs | 0 (RTL 0, gate netlist 0) | | | RTL and gate netlist | CI 5513a19, gostherm logic_reset |
| route_violations, slack_slow, slack_fast (stock OpenROAD flow) | 0, at least 0 ns | 0 violations, 0.534 ns slow and 0.105 ns fast (hold) | | | routed logic | CI 5513a19, gostherm flow |
| leakage_drift (project row), error from leakage into vg after chopping, 30 samples | at most 0.2 K | | | 0.0050 K | extracted | CI 5513a19, gostherm leakage_drift |
| powerup_vcm (project row), vcm against the core's replica when the bias hold releases | at most 20 mV | | 3.16 mV in the ramp cases; the railed case gives no value (pending) | 6.82 mV | extracted | CI 5513a19, gostherm powerup (nominal) |
| powerup_vint (project row), vint against vcm when the hold releases | at most 20 mV | | 3.86 mV in the ramp cases, railed case no value | 4.87 mV | extracted | as above |
| powerup_held (project row), vint against vcm before the first clock edge | at most 20 mV | | 2.71 mV in the ramp cases, railed case no value | 1.35 mV | extracted | as above |
| supply_fast_mismatch and supply_fast_3sigma (project rows), 30 samples | every sample and mean + 3 sigma at most 120 uA | highest 116.3 uA, mean 110.7 uA, sigma 2.35 uA, mean + 3 sigma 117.7 uA | | | static operating point (extracted) plus the nominal switching and vddd currents | CI 5513a19, gostherm supply_mismatch |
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

The fresh-clone `.ci/run` of 5513a19 with an empty HOME took 52 minutes of wall time (3,101 s) and 355 CPU minutes (user time of every process) on the 8 cores. The fresh-clone run of 79cad94, which changes only texts and plots, took 45 minutes (2,681 s) and 308 CPU minutes with the same figures, so the wall time of one tree moves by several minutes between runs. The plan's 30 minutes is not met; ci_wall_time stands on the pending list with the causes. The tests took 2.8 minutes, the core configuration's spec rows 17 minutes, and the macro's spec rows 43 minutes and its faults 7 more, all side by side under `make -j 3 check`. Earlier fresh-clone runs took 71 minutes and 471 CPU minutes (dac0dfe, with each model_trim sample running its own packet runs), 66 minutes and 436 CPU minutes (381df3d, the first with the shared packet runs, the same figures to the printed digits), and in 2c25be6, without the niceness of the model's block runs, the core's opamp_ac at fast_hot ran past its 30-minute time-out with about 45 simulations on the cores, and that run was stopped.

The macro's configuration hands out 40 runs at once, so the seven transistor conversions start at the beginning beside the 30 model_trim samples. The samples' own simulations run niced, and they mostly wait for their corner's shared packet run. The table gives the wall time of each bench's runs in CI 5513a19, read from the times of their files. For most of its length each long run had about half a core. The CPU figures in the last rows are analysis times of single runs, from design runs with two to six other simulations on the machine.

| bench | runs | wall time of each run in CI 5513a19 |
|---|---|---|
| conversion_fast (128 cycles at 1 MHz, to three cycles after done) | tt, slow_cold, fast_hot | 40.9, 40.0 and 40.5 min |
| conversion_lowpower | tt | 41.5 min |
| model_match (block runs and a 128-cycle transistor conversion) | tt, slow_cold, fast_hot at 25 C | 41.0, 40.5 and 43.3 min |
| model_trim (block runs, the corner's shared packet runs, 204 model conversions a sample) | 30 samples | 38.7 to 41.8 min, all from the start |
| supply (the macro in each mode and the logic alone once) | tt | 31.2 min |
| opamp_ac | tt, slow_cold, fast_hot | 1.7, 1.6 and 18.0 min (the core configuration's fast_hot run 17.0 min) |
| ptat_startup | 12 points | 0.9 to 1.8 min |
| powerup | slow_cold, fast_hot | 5.8 and 6.6 min |
| leakage_drift, supply_mismatch, opamp_offset | 30 samples each | at most 0.8 min |
| flow | one run | 4.2 min |

| run, outside CI | CPU or analysis time |
|---|---|
| conversion_fast at tt to 170 us | 1,487 s (60,121 timepoints); 1,432 s (55,397) ending three cycles after done |
| model_match's transistor conversion at tt | 1,424 s, 85% of it loading the devices |
| model_trim sample at tt: fast packet run, low-power packet run | 150 s and about 140 s, now once a corner |
| model_trim sample at tt: offset run, front-end sweeps, capacitor read | 33 s, 10 s and 2.3 s |
| opamp_ac at fast_hot, core configuration (every solve steps gmin and source) | 5.7 minutes of wall time beside three other runs |
| opamp_offset, supply_mismatch and leakage_drift, one sample | about 3, 10 and 16 s |

## Design runs

The design runs of the review (clock duty, step ratio, late analog supply, a mode change during a conversion, a dip of the analog supply during a conversion) and each block's shortest bench at the crossings of the specification's ranges run outside CI with `make design_runs` and `make crossings`, and the power-up bench with 30 mismatch samples at slow_cold and fast_hot with `make powerup_mismatch`. Their results are in the note on the design runs and in the design review table. `make packet_runs` (part of `make design_runs`) runs model_trim at tt over the 10 locked samples with each sample's own packet runs and with the corner's shared run, and the note on the model gives both.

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

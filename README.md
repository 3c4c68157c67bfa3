# Gostherm

Gostherm is a die-temperature sensor macro for IHP SG13G2. Two npn13G2 transistors biased at a 1:8 current ratio give VBE and ΔVBE, and a first-order incremental ΔΣ modulator balances the charge C_ptat·ΔVBE against C_vbe·VBE over 4096 clock cycles. The 12-bit count of ones is near-linear in temperature, and the host maps it to degrees with a two-point trim at 25 C and 105 C. The macro runs from a 3.3 V analog supply and a 1.2 V logic supply, in a fast mode at 1 MHz (4.1 ms a conversion) or a low-power mode at 100 kHz (41 ms).

## Block diagram

```
 ptat_core --pbias--> front_end --vbe_hi, vbe_lo, gnd_bjt--> sc_network <--vg, vint--> opamp
   |    |                                                     ^                         ^  |
   |    +--iref_op, vcm-------------------------------------- | ------------------------+  | vint
   |                                                          | phases, rst_b              v
   |                                                   switch_driver <------sel------ comparator
   |                                                          ^ clk, run, int_rst, fast    | cmp
   +--bias_ok-------------------------------------> conversion_control <------------------+
                                     clk, rst_n, start, fast_mode --^   +--> code[11:0], done, busy
```

## Results

Figures from the runs named in the last column. Every figure is from the schematic (transistor netlists from xschem, kit models, estimated wire loads); nothing is extracted from a layout yet and the real-number model is not built yet. Rows that are not met or not built stand in `signoff/pending`.

| row | limit | figure | source | run |
|---|---|---|---|---|
| conversion_fast, code error of a 128-cycle fast conversion | at most 2 counts | 1.58 counts at tt (code 48 against 46.42); no figure yet at slow_cold and fast_hot (pending) | schematic | `signoff sim signoff/gostherm.toml conversion_fast --corner tt` |
| conversion_lowpower, the same in low-power mode | at most 2 counts | 1.58 counts at tt (code 48 against 46.42) | schematic | `signoff sim signoff/gostherm.toml conversion_lowpower --corner tt` |
| gbw_fast, fast-mode gain-bandwidth into 2 pF | at least 5 MHz | 10.99 MHz tt, 9.80 slow_cold, 11.45 fast_hot | schematic (the specification asks for extracted) | `signoff sim signoff/gostherm.toml opamp_ac` at each corner |
| pm_fast, lowest phase margin over the integrator states | at least 60 degrees | 66.9 tt, 68.4 slow_cold, 64.0 fast_hot | schematic (extracted asked) | as above |
| pm_lowpower, the same in low-power mode | at least 60 degrees | 67.3 tt, 68.1 slow_cold, 66.1 fast_hot | schematic (extracted asked) | as above |
| offset_sigma, op-amp input offset, 30 mismatch samples | at most 3 mV | 1.42 mV | schematic | `signoff sim signoff/gostherm.toml opamp_offset --corner tt --samples 30` |
| startup, PTAT core settled after the supply ramp | at most 20 us | 4.27 to 5.24 us at tt over 2.97/3.63 V and -40/125 C | schematic | `signoff sim signoff/gostherm.toml ptat_startup --corner tt` |
| supply_fast, both supplies summed | at most 120 uA | 73.3 uA (vdda 72.25, vddd 1.07) | schematic | `signoff sim signoff/gostherm.toml supply --corner tt` |
| supply_lowpower, both supplies summed | at most 30 uA | 22.4 uA (vdda 22.27, vddd 0.14) | schematic | as above |
| trim_error, model_match, logic rows, flow rows | | not built | | listed in `signoff/pending` |


The conversion rows compare the code with 128·μ, where μ = α·ΔVBE / (VBE + α·ΔVBE) takes VBE and ΔVBE from the same run at the ends of the phases and α = 7.5 from the capacitors in the netlist. At 25 C the code of 48 reads 42.5 C on the nominal, untrimmed line, where one count of a 128-cycle conversion is about 7 C; the host trim is not applied to it.

## Run time

Each figure is the CPU time of one ngspice run on one thread, on a shared 8-core machine.

| run | CPU time | timepoints |
|---|---|---|
| conversion_fast at tt (128 cycles at 1 MHz) | 18.9 min | 164,992 |
| conversion_lowpower at tt (128 cycles at 100 kHz, started from idle) | 17.5 min | 155,648 |
| supply at tt (four simulations, run in parallel) | 59.6 min in all, 28 min wall | 202,252 |

A 128-cycle conversion is over the plan's 10-minute budget. The cost is in the switching edges of the switch driver, as the design note on the run time of the 128-cycle conversion explains. The whole CI run (`.ci/run` on a fresh clone with an empty HOME: build, 43 tests, `signoff run` ending SIGNOFF OPEN) took 2,441 s of wall time on 8 cores, most of it the slow_cold fast conversion, which ran into its 40-minute limit.

## Set-up and use

Two commands do all set-up on a fresh machine of the project's kind and run the work:

| command | what it does |
|---|---|
| `make` | builds the netlists, the logic and the op-amp sizing from source, runs a 128-cycle fast conversion at the typical corner on transistors and prints its code with the temperature it reads on the nominal, untrimmed line |
| `make check` | builds, runs the project's tests, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages (and any missing Debian package it uses) and runs `make check`. The machine image supplies ngspice 45, xschem, Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`.

The project needs `signoff`, the sign-off command of the workplace, which judges every row of the specification from the project's benches. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault not yet met or built.

## Tree

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics and the project's MOS symbols, which carry junction areas |
| `spice/` | hand-written SPICE above the leaf cells: integrator, macro, and the compiled-logic wrapper |
| `benches/` | ngspice testbenches and the two command benches |
| `rtl/` | conversion control in SystemVerilog |
| `sizing/` | device characterisation and the geometric program that sizes the op-amp |
| `model/` | the nominal temperature line (the real-number model comes later) |
| `flow/` | Yosys synthesis to kit standard cells and the SPICE writer for its netlist |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | project tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |

#!/usr/bin/env python3
"""Supply current of the macro in each mode, both supplies summed."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

MODES = {"fast": {"fclk": 1e6, "mode": 1}, "lowpower": {"fclk": 1e5, "mode": 0}}

# The average is taken over integration cycles 5 to 15 after run rises
WINDOW_DELAY_CYCLES = 5
WINDOW_CYCLES = 10

# Cycles simulated: run rises after about 24.5 cycles in the macro's 128-cycle
# control, where the bias hold releases on the third phase 1 after the flag, and
# after 42.5 in the logic alone; the window ends 15 cycles later, and 1.5 cycles
# are left to spare
MACRO_CYCLES = {"fast": 41, "lowpower": 41}
LOGIC_CYCLES = 59

# The logic does the same work in every cycle of either mode, so one run in fast mode gives
# both: its charge per cycle over the window, less the leakage, scales with the clock.
LOGIC_MODE = "fast"

# Leakage is read from 0.3 to 0.45 of a period after each clock edge of the window
QUIET = (0.3, 0.45)


class BenchError(Exception):
    pass


def window(fclk, probe):
    return f"""meas tran run_start when v({probe})=0.6 rise=1
let window_from = run_start + {WINDOW_DELAY_CYCLES / fclk}
let window_to = window_from + {WINDOW_CYCLES / fclk}
echo "run_start = $&run_start"
echo "window_to = $&window_to"
"""


def macro_deck(fclk, mode, cycles):
    stop = cycles / fclk
    return f"""Gostherm supply current, macro with compiled logic
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {STDCELLS}
.option method=gear reltol=1e-4 klu gmin=1e-11
.param fclk={fclk} duty=0.5 mode={mode} tstart=3u
.include {ROOT}/benches/macro_fixture.spice
.model conversion_control_model d_cosim simulation="ivlng" sim_args=["{ROOT}/build/logic/conversion_control_128.vvp"]
.control
save i(vdda_source) i(vddd_source) v(xmacro.run)
stop when time > 6u
tran {0.02 / fclk} {stop}
delete all
set xtrtol=7
resume
{window(fclk, "xmacro.run")}meas tran idda avg i(vdda_source) from=$&window_from to=$&window_to
meas tran iddd avg i(vddd_source) from=$&window_from to=$&window_to
let analog_ua = -1e6 * idda
let interface_ua = -1e6 * iddd
echo "analog_ua = $&analog_ua"
echo "interface_ua = $&interface_ua"
.endc
.end
"""


def logic_deck(fclk, mode, cycles):
    stop = cycles / fclk
    period = 1 / fclk
    # cmp is high on one decision in three, near the middle of the code range.
    # The host's signals pass through bridges into kit buffers on a supply of
    # their own, so the logic sees buffer edges, and vddd comes straight from its
    # source. Driven from a pulse source, through a resistor or a buffer, the
    # first clock node stopped ngspice with 'timestep too small' within 40 cycles.
    return f"""Gostherm supply current, conversion control as kit standard cells
.include {os.environ['SIGNOFF_HEADER']}
.include {STDCELLS}
.include {ROOT}/build/logic/conversion_control.spice
.option method=gear reltol=1e-4 klu
vddd_source vddd 0 {{vddd}}
vhost_source host 0 {{vddd}}

* HOST
vclk clk_source 0 pulse(0 {{vddd}} {period / 2} 2n 2n {period / 2 - 2e-9} {period})
vrst rst_source 0 pwl(0 0 {3 * period} 0 {3 * period + 2e-9} {{vddd}})
vstart start_source 0 {{vddd}}
vmode mode_source 0 {{{mode}*vddd}}
vbias bias_source 0 {{vddd}}
vcmp cmp_source 0 pulse(0 {{vddd}} {period * 0.1} 2n 2n {period - 2e-9} {3 * period})
ahost_in [clk_source rst_source start_source mode_source bias_source cmp_source]
+ [host_clk host_rst host_start host_mode host_bias host_cmp] host_in
.model host_in adc_bridge in_low=0.6 in_high=0.6
ahost_out [host_clk host_rst host_start host_mode host_bias host_cmp]
+ [clk_in rst_in start_in mode_in bias_in cmp_in] host_out
.model host_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
xdrive_clk clk clk_in host 0 sg13g2_buf_4
xdrive_rst rst_n rst_in host 0 sg13g2_buf_1
xdrive_start start start_in host 0 sg13g2_buf_1
xdrive_mode fast_mode mode_in host 0 sg13g2_buf_1
xdrive_bias bias_ok bias_in host 0 sg13g2_buf_1
xdrive_cmp cmp cmp_in host 0 sg13g2_buf_1

* LOGIC
xlogic clk rst_n start fast_mode bias_ok cmp
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 done busy
+ run int_rst fast chop vddd 0 conversion_control
xload_run run 0 cparasitic c=10f
xload_int_rst int_rst 0 cparasitic c=10f
xload_fast fast 0 cparasitic c=10f
xload_chop chop 0 cparasitic c=10f
.control
save i(vddd_source) run
set xtrtol=7
tran {0.02 / fclk} {stop}
{window(fclk, "run")}meas tran iddd avg i(vddd_source) from=$&window_from to=$&window_to
let logic_ua = -1e6 * iddd
echo "logic_ua = $&logic_ua"

* LEAKAGE
* The clock edges fall on whole and half periods and cmp 0.1 period after them
let half = {period / 2}
let quiet = 0
let count = 0
let start = ceil(window_from / half) * half
while start + half <= window_to
  let quiet_from = start + {QUIET[0] * period}
  let quiet_to = start + {QUIET[1] * period}
  meas tran level avg i(vddd_source) from=$&quiet_from to=$&quiet_to
  let quiet = quiet + level
  let count = count + 1
  let start = start + half
end
let leakage_ua = -1e6 * quiet / count
echo "leakage_ua = $&leakage_ua"
.endc
.end
"""


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {KIT / 'libs.tech/ngspice/osdi' / model}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck, stop, wanted):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    values = {}
    for key in wanted:
        found = re.findall(rf"^{key}\s*=\s*({NUMBER})\s*$", result.stdout, re.M)
        if not found:
            raise BenchError(f"{name}: {key} not measured, see {name}.log")
        values[key] = float(found[-1])
    if values["window_to"] > stop:
        raise BenchError(f"{name}: the averaging window ends after the simulation")
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    runs = {}
    logic_setting = MODES[LOGIC_MODE]
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs["logic"] = pool.submit(simulate, folder, "logic", logic_deck(**logic_setting, cycles=LOGIC_CYCLES),
                                    LOGIC_CYCLES / logic_setting["fclk"], ["window_to", "logic_ua", "leakage_ua"])
        for mode, setting in MODES.items():
            cycles = MACRO_CYCLES[mode]
            runs[mode] = pool.submit(simulate, folder, f"{mode}_macro", macro_deck(**setting, cycles=cycles),
                                     cycles / setting["fclk"], ["window_to", "analog_ua", "interface_ua"])
    try:
        logic = runs["logic"].result()
        print(f"vddd_logic_leakage_ua = {logic['leakage_ua']:.4f}")
        for mode, setting in MODES.items():
            macro = runs[mode].result()
            switching = (logic["logic_ua"] - logic["leakage_ua"]) * setting["fclk"] / logic_setting["fclk"]
            logic_ua = logic["leakage_ua"] + switching
            total = macro["analog_ua"] + macro["interface_ua"] + logic_ua
            print(f"{mode}_vdda_ua = {macro['analog_ua']:.3f}")
            print(f"{mode}_vddd_interface_ua = {macro['interface_ua']:.3f}")
            print(f"{mode}_vddd_logic_ua = {logic_ua:.3f}")
            print(f"{mode}_ua = {total:.3f}")
    except BenchError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

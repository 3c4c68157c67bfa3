#!/usr/bin/env python3
"""Supply current of one mismatch sample in each mode, both supplies summed."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# NOMINAL TRANSIENT PART
# The bias blocks and the op-amp carry nearly all the supply current, and their static vdda current
# is solved here for each sample. The rest comes from a nominal run of the supply bench at tt on the
# extracted core, with the bias hold in the switch driver and the resized PTAT core (signoff sim,
# outside CI): the switching current of the switch driver, the comparator and the capacitor network
# is its vdda average (109.78 uA fast, 23.666 uA low-power) less this bench's nominal static
# current (106.987 and 23.363 uA), and vddd is taken whole (1.088 and 0.144 uA). Take both again
# whenever the switch driver, the comparator, the capacitor network or the logic changes.
SWITCHING_VDDA_UA = {"fast": 2.793, "lowpower": 0.303}
VDDD_UA = {"fast": 1.088, "lowpower": 0.144}

# Nodes whose state after the supply ramp seeds the operating points. The op-amp has a second,
# non-physical DC solution with its first stage far above the supply.
SEED_NODES = ["pbias", "iref_op", "vcm", "vbe_hi", "vbe_lo", "gnd_bjt", "vint", "bias_ok_hv",
              "xint.vg", "xint.xamp.d1a", "xint.xamp.d1b", "xint.xamp.mg", "xint.xamp.x1",
              "xint.xamp.tail", "xint.xamp.pb", "xint.xamp.g2s", "xint.xamp.fast_b",
              "xint.xcaps.vbe_bot", "xint.xcaps.ptat_bot",
              "xcore.n1", "xcore.e1", "xcore.e2", "xcore.e2r", "xcore.x", "xcore.vgr", "xcore.vr",
              "xcore.ve", "xcore.y", "xcore.z", "xcore.zs", "xcore.zh", "xcore.okb", "xcore.yb"]

# Integrator gate levels in port order, reset state (the state between conversions)
GATES = {"rst_b": 0, "v_top_gnd": 1, "v_top_hi": 0, "v_bot_cm_b": 0, "v_bot_vg_b": 1,
         "p_top_hi": 1, "p_top_lo": 0, "p_bot_cm_b": 0, "p_bot_vg_b": 1}


class BenchError(Exception):
    pass


def circuit(fast):
    gates = "\n".join(f"v{gate}_source {gate}_level 0 dc {{{level}*vdd}}\n"
                      f"x{gate}_wire {gate}_level {gate} 0 rppd w=0.5e-6 l=2e-6 m=1 b=0"
                      for gate, level in GATES.items())
    return f""".include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/integrator.spice
.option itl1=1000

* SUPPLY
vsupply supply 0 dc {{vdd}} pwl(0 0 5u {{vdd}})
rsupply supply vdda 1
vfront_probe vdda vdda_front 0

* BIAS AND FRONT END
xcore vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xflag_load bias_ok_hv 0 cparasitic c=5f
xfront vdda_front 0 pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt 0 Rparasitic r=0.5

* INTEGRATOR
xint vdda 0 fast_hv chop_hv chop_hv_b iref_op vcm vbe_hi vbe_lo gnd_bjt vint
+ v_top_gnd v_top_hi v_bot_cm_b v_bot_vg_b p_top_hi p_top_lo p_bot_cm_b p_bot_vg_b rst_b integrator

* GATE LEVELS
* Each level comes from its own source through a kit resistor, as from the switch driver's inverters.
vfast_source fast_level 0 dc {{{fast}*vdd}}
xfast_wire fast_level fast_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vchop_source chop_level 0 dc 0
xchop_wire chop_level chop_hv 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
vchop_b_source chop_b_level 0 dc {{vdd}}
xchop_b_wire chop_b_level chop_hv_b 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
{gates}
"""


def seed_deck():
    prints = "\n".join(f'let value = v({node})[last]\necho "seed {node} = $&value"' for node in SEED_NODES)
    return f"""Gostherm supply spread, power-up of the bias blocks and the integrator in fast mode
{circuit(1)}
.control
save {' '.join(f'v({node})' for node in SEED_NODES)} i(vfront_probe)
tran 20n 30u uic
let last = length(time) - 1
{prints}
let iu_ua = 1e6 * i(vfront_probe)[last] / 9
echo "seed_iu_ua = $&iu_ua"
.endc
.end
"""


def operating_deck(fast, seed):
    nodesets = dict(seed)
    if not fast:
        # The low-power M2 segment's gate follows x1, and the mode inverter's output is high.
        nodesets["xint.xamp.g2s"] = seed["xint.xamp.x1"]
        nodesets["xint.xamp.fast_b"] = float(os.environ["SIGNOFF_VDD"])
    lines = "\n".join(f".nodeset v({node})={value:.6g}" for node, value in nodesets.items())
    return f"""Gostherm supply spread, static operating point in {'fast' if fast else 'low-power'} mode
{circuit(fast)}
{lines}
.control
op
let vdda_ua = -1e6 * i(vsupply)
let iu_ua = 1e6 * i(vfront_probe) / 9
let out_error_mv = 1e3 * abs(v(vint) - v(vcm))
echo "vdda_ua = $&vdda_ua"
echo "iu_ua = $&iu_ua"
echo "out_error_mv = $&out_error_mv"
let flag = v(bias_ok_hv)
echo "flag_v = $&flag"
.endc
.end
"""


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")

    # A failed operating point falls back to a transient one without an error, which leaves the
    # op-amp or the flag wherever the fallback stops.
    if re.search(r"transient op|source stepping failed", text, re.I):
        raise BenchError(f"{name}: the operating point did not converge, see {name}.log")
    return text


def value(text, name, key):
    found = re.findall(rf"^{re.escape(key)}\s*=\s*({NUMBER})\s*$", text, re.M)
    if not found:
        raise BenchError(f"{name}: {key} not measured, see {name}.log")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        text = simulate(folder, "seed", seed_deck())
        seed = {node: value(text, "seed", f"seed {node}") for node in SEED_NODES}
        if value(text, "seed", "seed_iu_ua") < 0.3:
            raise BenchError("seed: the PTAT core did not start, see seed.log")

        results = {}
        for mode, fast in (("fast", 1), ("lowpower", 0)):
            text = simulate(folder, mode, operating_deck(fast, seed))
            figures = {key: value(text, mode, key) for key in ("vdda_ua", "iu_ua", "out_error_mv", "flag_v")}

            # A railed op-amp or a core off its working point would still give a current.
            if figures["out_error_mv"] > 30:
                raise BenchError(f"{mode}: the op-amp output sits {figures['out_error_mv']:.3g} mV from vcm")
            if figures["flag_v"] < vdd / 2 or figures["iu_ua"] < 0.3:
                raise BenchError(f"{mode}: the PTAT core is not at its working point, see {mode}.log")
            results[mode] = figures
    except BenchError as error:
        print(f"supply_mismatch: {error}", file=sys.stderr)
        return 1

    for mode, figures in results.items():
        total = figures["vdda_ua"] + SWITCHING_VDDA_UA[mode] + VDDD_UA[mode]
        print(f"{mode}_static_vdda_ua = {figures['vdda_ua']:.3f}")
        print(f"{mode}_switching_vdda_ua = {SWITCHING_VDDA_UA[mode]:.3f}")
        print(f"{mode}_vddd_ua = {VDDD_UA[mode]:.3f}")
        print(f"{mode}_ua = {total:.3f}")
    print(f"iu_ua = {results['fast']['iu_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

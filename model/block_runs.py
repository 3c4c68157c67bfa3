"""Block simulations that give the real-number model its parameters, and the fits that read them."""
import fcntl
import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KELVIN = 273.15
REFERENCE_KELVIN = 25.0 + KELVIN
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
SILICON_GAP_V = 1.12

# Drawn units of sc_network, as in the model
UNITS = {"vbe": 2.0, "ptat": 14.0, "int": 16.0}

SWEEP_CELSIUS = list(range(-40, 126, 5))
SUPPLIES = (2.97, 3.3, 3.63)
LEAK_CELSIUS = list(range(25, 126, 10))
LEAK_OFFSETS = (-4.5e-3, 0.0, 4.5e-3)

# Fits must follow the sweep to within these, or the model would not read like the blocks
VBE_FIT_LIMIT = 20e-6
DVBE_FIT_LIMIT = 40e-6


class BlockRunError(Exception):
    pass


# RUNNING NGSPICE
def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {KIT / 'libs.tech/ngspice/osdi' / model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# The block runs yield the cores to the transistor conversions, which are the longest runs of the
# sign-off: the samples of model_trim and the block runs of model_match run at this niceness, and
# the transistor conversion of model_match at the default. In the CI run of 2c25be6, without it,
# the samples' runs beside the conversions put about 45 simulations on the 8 cores, and the core
# configuration's opamp_ac at fast_hot ran past its 30 minutes.
BLOCK_NICENESS = 10


def simulate(folder, name, deck, strict=True, niceness=BLOCK_NICENESS):
    """Runs one deck; strict also fails it on any error line that ngspice printed and went on from."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    command = ["ngspice", "-b", f"{name}.sp"]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    patterns = (r"timestep too small", r"no convergence", r"simulation\(s\) aborted")
    for pattern in patterns + ((r"^\s*Error\b",) if strict else ()):
        found = re.search(pattern, log, re.M | re.I)
        if found:
            raise BlockRunError(f"{name}: '{found.group(0).strip()}' in {name}.log")
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    return log


def figures(log, names, source="run log"):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
        if not found:
            raise BlockRunError(f"{name} is missing from the {source}")
        values[name] = float(found[-1])
    return values


def read_table(path, columns, rows=None):
    """Columns of a wrdata file; wrdata writes the scale before every vector."""
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"{path.name} was not written")
    table = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise BlockRunError(f"{path.name}:{number}: {len(fields)} fields, {2 * columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BlockRunError(f"{path.name}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockRunError(f"{path.name}:{number}: not a finite number")
        table.append([values[0]] + values[1::2])
    if rows is not None and len(table) != rows:
        raise BlockRunError(f"{path.name}: {len(table)} points, {rows} expected")
    return np.array(table)


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n.include {ROOT}/spice/integrator.spice\n"


def circuit_of(deck_path):
    """The circuit lines of a project deck: its title and its control section are dropped."""
    lines = Path(deck_path).read_text().splitlines()[1:]
    circuit, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and word != ".end":
            circuit.append(line)
    return "\n".join(circuit) + "\n"


def temperature_sweeps(corner_celsius):
    """dc temp segments that start at the corner's temperature, named by their direction."""
    low, high = SWEEP_CELSIUS[0], SWEEP_CELSIUS[-1]
    step = SWEEP_CELSIUS[1] - low
    if corner_celsius not in SWEEP_CELSIUS:
        raise BlockRunError(f"the corner's {corner_celsius} C is off the sweep grid")
    segments = []
    if corner_celsius < high:
        segments.append(("up", f"temp {corner_celsius} {high} {step}"))
    if corner_celsius > low:
        segments.append(("down", f"temp {corner_celsius} {low} {-step}"))
    return segments


# Core nodes that the offset run starts Newton from, read from the front-end run at each temperature
CORE_NODES = ("pbias", "iref_op", "vcm", "bias_ok_hv", "xcore.n1", "xcore.e1", "xcore.e2", "xcore.e2r", "xcore.x",
              "xcore.vgr", "xcore.vr", "xcore.ve", "xcore.y", "xcore.z", "xcore.okb", "xcore.yb", "xcore.zs", "xcore.zh")
OFFSET_CELSIUS = (-40, 25, 85, 125)
FRONT_END_SAVED = ("vbe_hi", "vbe_lo", "gnd_bjt") + CORE_NODES


def front_end_deck(header, netlist, folder, corner_celsius):
    """ptat_core and front_end at DC against temperature and supply.

    iref_op feeds the op-amp's bias diode, so it is loaded by a device of the same size.
    """
    saved = " ".join(f"v({node})" for node in FRONT_END_SAVED)
    control = []
    for direction, temps in temperature_sweeps(corner_celsius):
        control += [f"dc {temps}", f"wrdata {folder}/dc_nominal_{direction}.txt {saved}", "destroy all"]
        for end, supply in (("low", SUPPLIES[0]), ("high", SUPPLIES[-1])):
            control += [f"dc vsupply 3.3 {supply + 0.001 * (supply - 3.3) / abs(supply - 3.3):.3f} {supply - 3.3:.2f} {temps}",
                        f"wrdata {folder}/dc_supply_{end}_{direction}.txt {saved}", "destroy all"]
    body = "\n".join(control)
    return f"""Gostherm model blocks, front end against temperature and supply
.include {header}
.include {netlist}
* Newton stops within reltol of each node, 73 uV of VBE at 1e-4, so the DC runs take 1e-6
.option klu gmin=1e-11 reltol=1e-6

* SUPPLIES
vsupply supply 0 dc 3.3
rsupply supply vdda 2
vlogic logic 0 dc {{vddd}}
rlogic logic vddd 5

* BLOCKS
xcore vdda 0 pbias iref_op vcm bias_ok_hv ptat_core
xflag_load bias_ok_hv 0 cparasitic C=5f
xfront vdda 0 pbias vbe_hi vbe_lo gnd_bjt front_end
xkelvin gnd_bjt 0 Rparasitic r=0.5
xbias_diode iref_op iref_op 0 0 sg13_hv_nmos w=33.6u l=4u ng=8 m=1 as=7.644p ad=6.384p ps=45.64u pd=36.64u

.nodeset v(pbias)=1.9 v(xcore.n1)=1.52 v(xcore.e1)=0.67 v(xcore.e2)=0.61 v(xcore.e2r)=0.67 v(xcore.x)=0.89
.nodeset v(xcore.vgr)=2.3 v(xcore.vr)=1.38 v(xcore.ve)=0.67 v(xcore.y)=3.2 v(xcore.z)=3.2 v(iref_op)=0.57
.nodeset v(xcore.okb)=0 v(xcore.yb)=0 v(xcore.zs)=0.05 v(xcore.zh)=0.01 v(bias_ok_hv)=3.3
.nodeset v(vbe_hi)=0.72 v(vbe_lo)=0.67 v(gnd_bjt)=0

.control
{body}
.endc
.end
"""


# The offset is read at the end of a short transient from the operating point. At ss, -40 C and
# low-power mode the operating point, which ngspice reached by its transient op after gmin and
# source stepping failed, left vcm 0.76 mV from where the core holds it and gave an offset 0.66 mV
# off in both chop states; 10 us of transient from there moved it to its settled value, which held
# within 1 nV to 400 us. The offset at OFFSET_CHECK against that at OFFSET_SETTLE must agree within
# OFFSET_DRIFT.
OFFSET_STEP, OFFSET_CHECK, OFFSET_SETTLE = "0.5u", "20u", "30u"
OFFSET_DRIFT = 2e-6


def offset_deck(header, netlist, core_levels):
    """Op-amp offset in each mode and chop state at OFFSET_CELSIUS, and its DC gain.

    The circuit is that of opamp_offset, read from its deck. Newton starts each case from the core
    voltages of the front-end run at the same temperature and from the mode and chop levels, because
    from the deck's own 25 C nodesets it went through gmin and source stepping away from 25 C. Each
    offset is read after a transient from that point (see OFFSET_SETTLE).
    """
    names = {node: f"ns_{index}" for index, node in enumerate(CORE_NODES)}
    params = ".param mode=1 " + " ".join(f"{name}=0" for name in names.values())
    nodesets = "\n".join(f".nodeset v({node})={{{name}}}" for node, name in names.items())
    control = []
    order = sorted(core_levels, key=lambda celsius: abs(celsius - 25))
    for celsius in order:
        levels = core_levels[celsius]
        control += [f"alterparam {names[node]}={levels[node]:.6f}" for node in CORE_NODES]
        for mode in ("fast", "lowpower"):
            for chop in (0, 1):
                tag = f"{mode}_chop{chop}_t{'m' if celsius < 0 else 'p'}{abs(celsius)}"
                # reset puts back the deck's temperature, so the run's own comes after it
                control += [f"alterparam chop={chop}", f"alterparam mode={int(mode == 'fast')}", "reset",
                            f"option temp={celsius}", f"alter vfast_src dc={'$high' if mode == 'fast' else 0}",
                            f"tran {OFFSET_STEP} {OFFSET_SETTLE}", "let offset = v(out) - v(vcm)",
                            f"meas tran early find offset at={OFFSET_CHECK}",
                            f"meas tran late find offset at={OFFSET_SETTLE}",
                            "let drift = abs(late - early)",
                            f"echo \"offset_{tag} = $&late\"", f"echo \"drift_{tag} = $&drift\"", "destroy all"]
    control += [f"alterparam {names[node]}={core_levels[order[0]][node]:.6f}" for node in CORE_NODES]
    for mode in ("fast", "lowpower"):
        control += [f"alterparam mode={int(mode == 'fast')}", "alterparam chop=0", "reset", f"option temp={order[0]}",
                    f"alter vfast_src dc={'$high' if mode == 'fast' else 0}", "ac lin 1 0.1 0.1",
                    "let gain = real(v(out)/(v(vcm) - v(vg)))", f"echo \"gain_{mode} = $&gain\"", "destroy all"]
    body = "\n".join(control)
    return f"""Gostherm model blocks, op-amp offset in each mode and chop state
.include {header}
.include {netlist}
.option klu gmin=1e-11 reltol=1e-6
.csparam high={{vdd}}
{circuit_of(ROOT / "benches/opamp_offset.sp")}
* NEWTON START
{params}
{nodesets}
.nodeset v(chop_hv)={{chop*vdd}} v(chop_hv_b)={{(1-chop)*vdd}} v(fast_hv)={{mode*vdd}}
.nodeset v(xdut.fast_b)={{(1-mode)*vdd}} v(xdut.g2s)={{(1-mode)*0.7}}

* GAIN PROBE
* The AC current into vcm moves the op-amp's input against vg, which the reset switch ties to out.
* The real part keeps the sign, so an op-amp that inverts reads as a negative gain.
iprobe 0 vcm dc 0 ac 1n

.control
set high = "$&high"
{body}
.endc
.end
"""


# PACKETS
# Cycles of the short packet run in each mode: reset until first_run, then PACKET_CYCLES cycles,
# which steer one VBE packet and then one PTAT packet. int_rst is high from the start of the supply
# ramp through the bias wait (30 us in both modes), as the macro's control holds it. The PTAT
# core's quarter-unit branches settle vcm and the op-amp's bias slowly: fast packets read after
# 13 us were 3 to 20% off, after 22 us 0.14 and 0.25% off their value after 30 or 40 us, which agree
# within 0.01%. The host clock starts clock_start cycles in: at once in low-power mode, and four
# cycles before the packets in fast mode, where each clocked cycle costs about 10 CPU seconds and
# a clocked wait made model_trim too long for CI. The switch driver's bias hold keeps the
# integrator in reset until the clock runs, and releases on the third phase 1.
PACKET_TIMING = {"fast": {"fclk": 1e6, "first_run": 30, "clock_start": 26},
                 "lowpower": {"fclk": 1e5, "first_run": 3, "clock_start": 0}}
PACKET_CYCLES = 2

# Timing strings of the integrator_charge deck that the packet run moves. The reset source then
# follows the vddd ramp, which the ramp replacement below moves with the supplies.
CHARGE_TIMING = (("pwl(0 0 {10/fclk+200n} 0 {10/fclk+200n+edge} {vddd}", "pwl(0 0 5u {vddd}"),
                 ("pulse(0 {vddd} {0.5/fclk}", "pulse(0 {vddd} {(clock_start+0.5)/fclk}"),
                 ("{14/fclk", "{first_run/fclk"), ("(14+cycles)", "(first_run+cycles)"),
                 ("{14.6/fclk}", "{(first_run+0.6)/fclk}"))


# Attempts of the packet run: integrator_charge's own 5 us ramp under gear at its reltol of 1e-4,
# the same at reltol 5e-5, a 7 us ramp, and trapezoidal integration. In the CI run of dac0dfe
# tt sample 4 stopped at 32.0006 us, on a falling clock edge in the second packet, with 'timestep too
# small' on Q2 of the PTAT core under gear on both ramps, and in the ramp under trap; at reltol
# 5e-5 (or with 3 ns clock edges) it ran through, and the two gave the same packets within 2 uV.
PACKET_ATTEMPTS = (("5u", "gear", "1e-4"), ("5u", "gear", "5e-5"), ("7u", "gear", "1e-4"), ("5u", "trap", "1e-4"))
CHARGE_OPTION = ".option method=gear reltol=1e-4 klu gmin=1e-11 trtol=1"


def packet_deck(header, netlist, mode, ramp="5u", method="gear", reltol="1e-4"):
    """A few integrator cycles on the blocks of integrator_charge, with a short start-up.

    The circuit is read from the integrator_charge deck, with its reset held from the start and
    its run window moved earlier. vint against vcm at the end of the reset is the op-amp's offset,
    which the model carries apart from the packets.
    """
    timing = PACKET_TIMING[mode]
    circuit = circuit_of(ROOT / "benches/integrator_charge.sp")
    for old, new in CHARGE_TIMING:
        if old not in circuit:
            raise BlockRunError(f"integrator_charge no longer holds '{old}'")
        circuit = circuit.replace(old, new)
    circuit = re.sub(r"^\.param fclk=\S+ mode=\S+ cycles=\S+", f".param fclk={timing['fclk']} mode={int(mode == 'fast')} "
                     f"cycles={PACKET_CYCLES}", circuit, count=1, flags=re.M)
    circuit = circuit.replace(".include spice/integrator.spice", f".include {ROOT}/spice/integrator.spice")
    for supply in ("vdd", "vddd"):
        if f"pwl(0 0 5u {{{supply}}})" not in circuit:
            raise BlockRunError(f"integrator_charge no longer ramps {supply} over 5 us")
        circuit = circuit.replace(f"pwl(0 0 5u {{{supply}}}", f"pwl(0 0 {ramp} {{{supply}}}")
    if CHARGE_OPTION not in circuit:
        raise BlockRunError(f"integrator_charge no longer holds '{CHARGE_OPTION}'")
    circuit = circuit.replace(CHARGE_OPTION, CHARGE_OPTION.replace("method=gear", f"method={method}")
                              .replace("reltol=1e-4", f"reltol={reltol}"))
    first_run = timing["first_run"]
    stdcells = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"""Gostherm model blocks, integrator packets in {mode} mode
.include {header}
.include {netlist}
.include {stdcells}
.param first_run={first_run} clock_start={timing['clock_start']}
{circuit}
.control
save v(vint) v(vcm) v(vbe_hi) v(vbe_lo) v(gnd_bjt) v(xdrive.run_hv)
let stop = ({first_run} + cycles + 1) * tclk
* The packets are read at the phase ends, where the nodes have settled, so the steps between the
* clock edges may grow to 100 ns as in the conversion decks.
tran 10n $&stop 0 100n

* OFFSET AT THE END OF THE RESET
let read = 20n
let reset_end = {first_run} * tclk - read
meas tran reset_vint find v(vint) at=reset_end
meas tran reset_vcm find v(vcm) at=reset_end
let offset = reset_vint - reset_vcm
echo "offset_v = $&offset"

* STEERED WINDOW
* The level shifter can cross half its supply in the ramp, so the search starts at the end of the reset
let steer_from = {first_run} * tclk
meas tran steer_start when v(xdrive.run_hv)=half_hv rise=1 from=$&steer_from
let steer_cycle = floor(steer_start / tclk - 0.5)
echo "steer_cycle = $&steer_cycle"

* STEPS
* Packet k is the change of vint from the end of the phase 1 ahead of it to the end of the next
* phase 1, beside the front-end voltages that it moved.
let cycle = 0
while cycle < cycles
  let end1 = (steer_cycle + cycle + 1) * tclk - read
  let end2 = (steer_cycle + cycle + 1.5) * tclk - read
  let next1 = (steer_cycle + cycle + 2) * tclk - read
  meas tran hi1 find v(vbe_hi) at=end1
  meas tran ground1 find v(gnd_bjt) at=end1
  meas tran hi2 find v(vbe_hi) at=end2
  meas tran lo2 find v(vbe_lo) at=end2
  meas tran vint1 find v(vint) at=end1
  meas tran vint2 find v(vint) at=next1
  let step = vint2 - vint1
  let vbe = hi2 - ground1
  let dvbe = hi1 - lo2
  set index = "$&cycle"
  echo "step_$index = $&step"
  echo "vbe_$index = $&vbe"
  echo "dvbe_$index = $&dvbe"
  let cycle = cycle + 1
end
.endc
.end
"""


# LEAKAGE
LEAK_STATES = {
    "hold": {},
    "vbe": {"vtg_source": 0, "vbc_source": 1, "vth_source": 1, "vbv_source": 0},
    "ptat": {"vpth_source": 0, "vpbc_source": 1, "vptl_source": 1, "vpbv_source": 0},
}


def leakage_deck(header, netlist, folder):
    """Current into vg of sc_network against vg - vcm and temperature, in each switch state.

    The circuit is that of sc_leakage, read from its deck: the network referenced to vcm, with
    vg held by its meter and the op-amp's input chopper as a stand-in.
    """
    control = []
    for state, levels in LEAK_STATES.items():
        for source, level in levels.items():
            control.append(f"alter {source} dc={'$high' if level else 0}")
        for index, offset in enumerate(LEAK_OFFSETS):
            control += [f"alter vg_meter dc={offset}", f"dc temp {LEAK_CELSIUS[0]} {LEAK_CELSIUS[-1]} {LEAK_CELSIUS[1] - LEAK_CELSIUS[0]}",
                        f"wrdata {folder}/leak_{state}_{index}.txt i(vg_meter)", "destroy all"]
        for source in levels:
            control.append(f"alter {source} dc={0 if levels[source] else '$high'}")
    body = "\n".join(control)
    return f"""Gostherm model blocks, current into vg against vg - vcm and temperature
.include {header}
.include {netlist}
.csparam high={{vdd}}
{circuit_of(ROOT / "benches/sc_leakage.sp")}
.control
set high = "$&high"
{body}
.endc
.end
"""


# FITS
def thermal_voltage(kelvin):
    return BOLTZMANN_OVER_Q * np.asarray(kelvin, dtype=float)


def junction_leakage(kelvin):
    """Temperature law of a junction's saturation current, (T/Tr)^3 exp(Eg/kTr - Eg/kT), 1 at 25 C."""
    kelvin = np.asarray(kelvin, dtype=float)
    return (kelvin / REFERENCE_KELVIN) ** 3 * np.exp(SILICON_GAP_V / thermal_voltage(REFERENCE_KELVIN)
                                                     - SILICON_GAP_V / thermal_voltage(kelvin))


def fit_vbe(kelvin, vbe):
    """VBE = gap - (gap - ref) T/Tr - eta VT ln(T/Tr) + square (T/Tr - 1)^2 + leak L(T), least squares.

    L(T) is junction_leakage. The PTAT core's junctions leak into its quarter-unit branches near 125 C,
    which lifts the unit current there by a few parts in a thousand.
    """
    kelvin = np.asarray(kelvin, dtype=float)
    ratio = kelvin / REFERENCE_KELVIN
    # The leakage column spans five decades, so it is solved at unit height and scaled back
    leakage = junction_leakage(kelvin)
    leak_scale = float(np.max(leakage))
    basis = np.column_stack([1 - ratio, ratio, -thermal_voltage(kelvin) * np.log(ratio), (ratio - 1) ** 2,
                             leakage / leak_scale])
    solution, *_ = np.linalg.lstsq(basis, np.asarray(vbe, dtype=float), rcond=None)
    worst = float(np.max(np.abs(basis @ solution - vbe)))
    solution[4] /= leak_scale
    if worst > VBE_FIT_LIMIT:
        raise BlockRunError(f"VBE fit misses the sweep by {worst * 1e6:.0f} uV")
    return dict(zip(("vbe_gap", "vbe_ref", "vbe_eta", "vbe_square", "vbe_leak"), map(float, solution))), worst


def fit_dvbe(kelvin, dvbe, nominal=8.0):
    """dVBE = VT (ln(ratio) + slope (T/Tr - 1) + square (T/Tr - 1)^2), least squares."""
    kelvin = np.asarray(kelvin, dtype=float)
    normalised = np.asarray(dvbe, dtype=float) / thermal_voltage(kelvin)
    offset = kelvin / REFERENCE_KELVIN - 1
    basis = np.column_stack([np.ones_like(kelvin), offset, offset ** 2])
    solution, *_ = np.linalg.lstsq(basis, normalised, rcond=None)
    worst = float(np.max(np.abs((basis @ solution - normalised) * thermal_voltage(kelvin))))
    if worst > DVBE_FIT_LIMIT:
        raise BlockRunError(f"dVBE fit misses the sweep by {worst * 1e6:.1f} uV")
    logarithm, slope, square = map(float, solution)
    return {"ratio_nominal": nominal, "ratio_error": math.exp(logarithm) / nominal - 1, "dvbe_slope": slope,
            "dvbe_square": square}, worst


def fit_offset(celsius, offset):
    """Offset as a quadratic in t = (T - 25 C)/100."""
    t = (np.asarray(celsius, dtype=float) - 25.0) / 100.0
    c2, c1, c0 = np.polyfit(t, np.asarray(offset, dtype=float), 2)
    return c0, c1, c2


def supply_slope(low, high, low_supply=2.97, high_supply=3.63):
    """Mean slope of a quantity against vdda over the sweep, from its values at both supply ends."""
    return float(np.mean((np.asarray(high) - np.asarray(low)) / (high_supply - low_supply)))


def fit_leakage(celsius, currents, offsets=LEAK_OFFSETS):
    """Current at vg = vcm and its slope against vg - vcm at 125 C, and the halving step below it.

    currents holds one array against celsius for each offset of vg - vcm.
    """
    celsius = np.asarray(celsius, dtype=float)
    below, centre, above = (np.asarray(current, dtype=float) for current in currents)
    slope = (above - below) / (offsets[-1] - offsets[0])
    hot = int(np.argmax(celsius))
    usable = slope > 0
    if usable.sum() < 2 or not usable[hot]:
        raise BlockRunError("the vg leakage slope is not positive at the hot end")
    rate, _ = np.polyfit(celsius[usable], np.log2(slope[usable]), 1)
    if rate <= 0:
        raise BlockRunError("the vg leakage slope does not rise with temperature")
    return float(centre[hot]), float(slope[hot]), float(1 / rate)


def packet_errors(steps, vbe, dvbe, offset, units=UNITS):
    """Relative error of the VBE and the PTAT packet, once the offset's share is taken out.

    The model moves vint by -(C_sel/C_int)(step (1 + error) - offset) for a front-end step of +VBE
    (VBE packet) or -dVBE (PTAT packet).
    """
    vbe_ratio = units["vbe"] / units["int"]
    ptat_ratio = units["ptat"] / units["int"]
    vbe_error = (offset - steps[0] / vbe_ratio) / vbe[0] - 1
    ptat_error = (offset - steps[1] / ptat_ratio) / -dvbe[1] - 1
    for name, value in (("VBE", vbe_error), ("PTAT", ptat_error)):
        if not math.isfinite(value) or abs(value) > 0.05:
            raise BlockRunError(f"{name} packet is {value:+.3%} off its capacitor ratio")
    return vbe_error, ptat_error


# PARAMETER SET
def read_sweep(folder, name, corner_celsius, inner=1):
    """A front-end sweep from -40 C to 125 C, joined from its segments, as [temperature, supply, column].

    inner is the count of supply points at each temperature. Column 0 is the inner sweep's scale
    and the others follow FRONT_END_SAVED.
    """
    parts = []
    for direction, _ in temperature_sweeps(corner_celsius):
        count = len([celsius for celsius in SWEEP_CELSIUS
                     if (celsius >= corner_celsius if direction == "up" else celsius <= corner_celsius)])
        table = read_table(Path(folder) / f"dc_{name}_{direction}.txt", len(FRONT_END_SAVED), count * inner)
        table = table.reshape(count, inner, len(FRONT_END_SAVED) + 1)
        parts.append(table if direction == "up" else table[::-1])
    if len(parts) == 2:
        parts = [parts[1][:-1], parts[0]]
    return np.concatenate(parts)


def column(table, node):
    return table[..., 1 + FRONT_END_SAVED.index(node)]


def core_levels(folder, corner_celsius, offset_celsius=OFFSET_CELSIUS):
    """Core voltages at each of offset_celsius from the nominal front-end sweep."""
    sweep = read_sweep(folder, "nominal", corner_celsius)[:, 0, :]
    rows = {celsius: index for index, celsius in enumerate(SWEEP_CELSIUS)}
    return {celsius: {node: float(column(sweep[rows[celsius]], node)) for node in CORE_NODES}
            for celsius in offset_celsius}


def parameters_from_runs(folder, corner_celsius, offset_log, packet_logs, ratio_errors, offset_celsius=OFFSET_CELSIUS):
    """Model parameters from the block runs in folder, and the analog figures to print beside them.

    The packet errors are those of the nominal packet runs in packet_logs, with the sample's own
    capacitor ratio errors added.
    """
    nominal = read_sweep(folder, "nominal", corner_celsius)[:, 0, :]
    celsius = np.array(SWEEP_CELSIUS, dtype=float)
    kelvin = celsius + KELVIN
    vbe = column(nominal, "vbe_hi") - column(nominal, "gnd_bjt")
    dvbe = column(nominal, "vbe_hi") - column(nominal, "vbe_lo")
    params, analog = {}, {}
    fit, residual = fit_vbe(kelvin, vbe)
    params.update(fit)
    analog["vbe_fit_residual_uv"] = residual * 1e6
    fit, residual = fit_dvbe(kelvin, dvbe)
    params.update(fit)
    analog["dvbe_fit_residual_uv"] = residual * 1e6
    analog["vbe_25c_v"] = float(np.interp(25.0, celsius, vbe))
    analog["dvbe_25c_mv"] = 1e3 * float(np.interp(25.0, celsius, dvbe))
    analog["ratio_error"] = params["ratio_error"]

    low = read_sweep(folder, "supply_low", corner_celsius, 2)
    high = read_sweep(folder, "supply_high", corner_celsius, 2)
    if not (np.allclose(low[:, :, 0], [3.3, SUPPLIES[0]]) and np.allclose(high[:, :, 0], [3.3, SUPPLIES[-1]])):
        raise BlockRunError("the supply sweeps are not at 2.97, 3.3 and 3.63 V")
    for name, negative in (("vbe", "gnd_bjt"), ("dvbe", "vbe_lo")):
        at_low = column(low[:, 1], "vbe_hi") - column(low[:, 1], negative)
        at_high = column(high[:, 1], "vbe_hi") - column(high[:, 1], negative)
        params[f"{name}_supply"] = supply_slope(at_low, at_high)
        analog[f"{name}_supply_uv_per_v"] = params[f"{name}_supply"] * 1e6

    for mode in ("fast", "lowpower"):
        for chop in (0, 1):
            tags = [f"offset_{mode}_chop{chop}_t{'m' if point < 0 else 'p'}{abs(point)}" for point in offset_celsius]
            values = figures(offset_log, tags, "offset run log")
            drifts = figures(offset_log, [tag.replace("offset_", "drift_", 1) for tag in tags], "offset run log")
            for name, drift in drifts.items():
                if drift > OFFSET_DRIFT:
                    raise BlockRunError(f"{name} = {drift:g} V: the offset had not settled at {OFFSET_SETTLE}")
            if len(offset_celsius) == 1:
                c0, c1, c2 = values[tags[0]], 0.0, 0.0
            else:
                c0, c1, c2 = fit_offset(offset_celsius, [values[tag] for tag in tags])
            params[f"offset_{mode}_chop{chop}"] = c0
            params[f"offset_{mode}_chop{chop}_t1"] = c1
            params[f"offset_{mode}_chop{chop}_t2"] = c2
            analog[f"offset_{mode}_chop{chop}_25c_mv"] = 1e3 * c0

    gains = figures(offset_log, ["gain_fast", "gain_lowpower"], "offset run log")
    for mode, gain in gains.items():
        if not 100 < gain < 1e7:
            raise BlockRunError(f"{mode} = {gain:g} is no op-amp gain")
    params.update(gains)
    analog["gain_fast_db"] = 20 * math.log10(gains["gain_fast"])
    analog["gain_lowpower_db"] = 20 * math.log10(gains["gain_lowpower"])

    halvings = []
    for state in LEAK_STATES:
        tables = [read_table(Path(folder) / f"leak_{state}_{index}.txt", 1, len(LEAK_CELSIUS)) for index in range(3)]
        # the meter's current flows out of vg, so the current into vg is its negative
        current, slope, halving = fit_leakage(tables[0][:, 0], [-table[:, 1] for table in tables])
        params[f"leak_{state}"] = current
        params[f"leak_{state}_slope"] = slope
        halvings.append(halving)
        analog[f"leak_{state}_slope_fa_per_mv"] = slope * 1e15 * 1e-3
    params["leak_halving_c"] = float(np.mean(halvings))

    for mode, log in packet_logs.items():
        names = [f"{kind}_{index}" for index in range(PACKET_CYCLES) for kind in ("step", "vbe", "dvbe")]
        values = figures(log, names + ["offset_v"], f"{mode} packet run log")
        vbe_error, ptat_error = packet_errors([values[f"step_{index}"] for index in range(PACKET_CYCLES)],
                                              [values[f"vbe_{index}"] for index in range(PACKET_CYCLES)],
                                              [values[f"dvbe_{index}"] for index in range(PACKET_CYCLES)],
                                              values["offset_v"])
        vbe_error = (1 + vbe_error) * (1 + ratio_errors["vbe"]) - 1
        ptat_error = (1 + ptat_error) * (1 + ratio_errors["ptat"]) - 1
        params[f"packet_error_vbe_{mode}"] = vbe_error
        params[f"packet_error_ptat_{mode}"] = ptat_error
        analog[f"packet_error_vbe_{mode}"] = vbe_error
        analog[f"packet_error_ptat_{mode}"] = ptat_error
    analog["capacitor_error_vbe"] = ratio_errors["vbe"]
    analog["capacitor_error_ptat"] = ratio_errors["ptat"]
    return params, analog


def write_parameters(path, params):
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in sorted(params.items())))


def packet_run(folder, header, netlist, mode):
    """The packet run, tried again at a tighter reltol, on a longer ramp and then with trapezoidal
    integration when it stops on a timestep (see PACKET_ATTEMPTS).

    At fast_hot Q2 of the PTAT core stopped one mismatch sample in the 5 us ramp, which ran on a
    7 us ramp, and four more on clock edges under gear on both ramps. Trapezoidal runs of those went
    through, and on a sample that ran both ways the packets agreed within 6 uV of 74 mV.
    """
    for attempt, (ramp, method, reltol) in enumerate(PACKET_ATTEMPTS):
        try:
            return simulate(folder, f"packet_{mode}", packet_deck(header, netlist, mode, ramp, method, reltol))
        except BlockRunError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(PACKET_ATTEMPTS) - 1:
                raise
            Path(folder, f"packet_{mode}.log").rename(Path(folder, f"packet_{mode}_{method}_{ramp}_{reltol}.log"))
    raise BlockRunError(f"no packet run in {mode} mode")


# SHARED PACKET RUNS
# The packet run is the long one of the block runs (150 s fast and about 140 s low-power at
# tt), so each corner runs it once on its nominal netlist, and each mismatch sample adds the error of
# its own capacitor ratios, read from the same circuit as its own packet run would parse (see the
# note on the model). The nominal runs are kept under PACKET_CACHE, in a folder named by the hash of
# everything the deck reads, and a lock lets the samples of a corner, which signoff runs side by
# side, wait for the one that runs it.
PACKET_CACHE = ROOT / "build/packet_runs"
MISMATCH_SUFFIX = "_mismatch"


def nominal_header(text):
    """The sign-off header of a mismatch sample without its mismatch: the kit's sections without
    _mismatch, no seed, and no comment lines, which name the sample."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words and words[0].lower() == ".lib" and words[-1].lower().endswith(MISMATCH_SUFFIX):
            line = line.rstrip()[:-len(MISMATCH_SUFFIX)]
        elif words and words[0].lower() == ".option":
            line = re.sub(r"\bseed\s*=\s*\S+\s*", "", line, flags=re.I)
        lines.append(line)
    nominal = "\n".join(lines) + "\n"
    if re.search(r"mismatch|\bseed\b", nominal, re.I):
        raise BlockRunError("the sign-off header holds mismatch that the nominal header does not remove")
    return nominal


def shared_packet_folder(header, netlist):
    """The cache folder of the nominal packet runs for this header and netlist, with both copied in."""
    header_text = nominal_header(Path(header).read_text())
    # signoff names the bench in a comment at the top of the netlist; model_trim and model_match
    # share the nominal run at tt, so comment lines are left out of the copy and its hash
    netlist_text = "".join(line for line in Path(netlist).read_text().splitlines(keepends=True)
                           if not line.lstrip().startswith("*"))
    digest = hashlib.sha256()
    for part in (header_text, netlist_text, (ROOT / "spice/integrator.spice").read_text(),
                 *(packet_deck("header.spice", "cells.spice", mode, *attempt)
                   for mode in PACKET_TIMING for attempt in PACKET_ATTEMPTS)):
        digest.update(part.encode())
        digest.update(b"\0")
    folder = PACKET_CACHE / digest.hexdigest()[:20]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for name, text in (("header.spice", header_text), ("cells.spice", netlist_text)):
            if not (folder / name).exists() or (folder / name).read_text() != text:
                (folder / name).write_text(text)
        if not (folder / ".spiceinit").exists():
            spiceinit(folder)
    return folder


def shared_packet_run(folder, shared, mode):
    """The nominal packet run of mode in the cache folder shared, run here or by another sample; its
    log is copied into folder."""
    done = shared / f"packet_{mode}.done"
    with open(shared / f"packet_{mode}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            packet_run(shared, shared / "header.spice", shared / "cells.spice", mode)
            done.write_text("")
    log = (shared / f"packet_{mode}.log").read_text()
    (Path(folder) / f"packet_{mode}_nominal.log").write_text(log)
    return log


# CAPACITOR RATIOS OF A SAMPLE
# Drawn groups of sc_network by the nodes of their plates, as in the schematic and the layout
CAPACITOR_GROUPS = {("vbe_bot", "vbe_top"): "vbe", ("ptat_bot", "ptat_top"): "ptat", ("vg", "vint"): "int"}


def capacitor_deck(header, netlist):
    """The fast packet deck's circuit, parsed as the packet run would parse it, so that its capacitors
    carry the same mismatch draws; a 2 ps step from zero sets the devices up without an operating point."""
    deck = packet_deck(header, netlist, "fast")
    circuit = deck[:deck.index("\n.control")]
    return f"{circuit}\n.control\ntran 1p 2p uic\nshow c : capacitance\n.endc\n.end\n"


def capacitor_values(log):
    """Capacitance of each capacitor in the log of 'show c : capacitance', by device name."""
    values, names = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] == ["capacitance"] and names is not None:
            if len(words) - 1 != len(names):
                raise BlockRunError(f"{len(names)} capacitors and {len(words) - 1} values in a line of the capacitor run")
            values.update(zip(names, map(float, words[1:])))
            names = None
    return values


def capacitor_units(netlist):
    """Instance names of the kit capacitors of sc_network in netlist, by group."""
    groups, inside = {group: [] for group in CAPACITOR_GROUPS.values()}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "sc_network"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "cap_cmim" in (word.lower() for word in words):
            group = CAPACITOR_GROUPS.get((words[1], words[2]))
            if group:
                groups[group].append(words[0].lower())
    for group, names in groups.items():
        if len(names) != UNITS[group]:
            raise BlockRunError(f"sc_network holds {len(names)} {group} capacitors, {UNITS[group]:.0f} drawn")
    return groups


def capacitor_ratios(folder, name, header, netlist):
    """C_vbe/C_int and C_ptat/C_int of the circuit that the packet run of header and netlist parses."""
    values = capacitor_values(simulate(folder, name, capacitor_deck(header, netlist)))
    totals = {}
    for group, names in capacitor_units(netlist).items():
        missing = [unit for unit in names if f"c.xint.xcaps.{unit}.c1" not in values]
        if missing:
            raise BlockRunError(f"{name}: no capacitance of {', '.join(missing)}")
        totals[group] = sum(values[f"c.xint.xcaps.{unit}.c1"] for unit in names)
    return {"vbe": totals["vbe"] / totals["int"], "ptat": totals["ptat"] / totals["int"]}


def sample_ratio_errors(folder, shared, header, netlist):
    """This sample's capacitor ratios against the nominal ones of the cache folder shared, as relative errors."""
    with open(shared / "capacitors.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        nominal = capacitor_ratios(shared, "capacitors", shared / "header.spice", shared / "cells.spice")
    sample = capacitor_ratios(folder, "capacitors", header, netlist)
    return {group: sample[group] / nominal[group] - 1 for group in sample}


def run_block_decks(folder, header, netlist, corner_celsius, pool, modes=tuple(PACKET_TIMING),
                    offset_celsius=OFFSET_CELSIUS, own_packets=False):
    """Run the block decks, the shared packet runs on the pool beside the others.

    Returns the offset run's log, the nominal packet runs' logs of modes and this sample's capacitor
    ratio errors. own_packets runs the sample's own packet runs in place of the shared ones, with no
    ratio errors added, as the design run that compares the two does.
    """
    if own_packets:
        jobs = {mode: pool.submit(packet_run, folder, header, netlist, mode) for mode in modes}
        ratio_errors = {"vbe": 0.0, "ptat": 0.0}
    else:
        shared = shared_packet_folder(header, netlist)
        jobs = {mode: pool.submit(shared_packet_run, folder, shared, mode) for mode in modes}
        ratio_errors = sample_ratio_errors(folder, shared, header, netlist)
    simulate(folder, "front_end", front_end_deck(header, netlist, folder, corner_celsius))
    levels = core_levels(folder, corner_celsius, offset_celsius)
    offset_log = simulate(folder, "offset", offset_deck(header, netlist, levels))
    simulate(folder, "leakage", leakage_deck(header, netlist, folder))
    return offset_log, {mode: job.result() for mode, job in jobs.items()}, ratio_errors


# MODEL RUNS
MODEL_SOURCES = ("rtl/conversion_control.sv", "model/gostherm_analog.sv", "model/model_tb.sv")


# The 4096-cycle model as Verilator builds it in make build; it runs a conversion in a tenth of
# the time that Icarus takes and gives the same codes
MODEL_PROGRAM = ROOT / "build/model/model_4096"


def compile_model(folder, short=False):
    output = Path(folder) / ("model_128.vvp" if short else "model_4096.vvp")
    sources = list(MODEL_SOURCES)
    command = ["iverilog", "-g2012", "-o", str(output)]
    if short:
        command.append("-DSHORT_CONVERSION")
        sources.insert(1, "rtl/conversion_control_128.sv")
    result = subprocess.run(command + [str(ROOT / source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockRunError(f"iverilog failed: {result.stderr.strip()}")
    return output


def run_model(program, params_path, celsius, supply, fast):
    """One conversion of the model, compiled by Icarus (a .vvp file) or built by Verilator."""
    command = ["vvp", "-n", str(program)] if Path(program).suffix == ".vvp" else [str(program)]
    result = subprocess.run(command + [f"+model_params={params_path}", f"+temp_c={celsius}", f"+vdda={supply}",
                                       f"+fast={int(fast)}"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise BlockRunError(f"model run at {celsius} C, {supply} V failed: {(result.stdout + result.stderr).strip()[-300:]}")
    values = figures(result.stdout, ["code", "mu", "cycles"], "model output")
    return int(values["code"]), values["mu"]


# TRANSISTOR CONVERSION
# Integration of the second attempt of the transistor conversion
CONVERSION_METHODS = (".option method=gear reltol=3e-4", ".option method=trap reltol=3e-4")


def conversion_deck(header, netlist, method=CONVERSION_METHODS[0]):
    """The conversion_fast deck, with the sign-off header and netlist that a command bench must include itself."""
    lines = (ROOT / "benches/conversion_fast.sp").read_text().splitlines()
    stdcells = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    if CONVERSION_METHODS[0] not in body:
        raise BlockRunError(f"conversion_fast no longer sets '{CONVERSION_METHODS[0]}'")
    body = body.replace(CONVERSION_METHODS[0], method)
    return f"{lines[0]}, for model_match\n.include {header}\n.include {netlist}\n.include {stdcells}\n{body}\n"


def conversion_run(folder, header, netlist):
    """The transistor conversion, run once more with trapezoidal integration when gear stops on a timestep.

    At fast_hot with the die at 25 C every gear run stopped with 'timestep too small' on Q2 of the
    PTAT core (see the note on model_match at fast_hot), and the trapezoidal run did not.
    """
    for attempt, method in enumerate(CONVERSION_METHODS):
        try:
            return simulate(folder, "conversion", conversion_deck(header, netlist, method), False, niceness=0)
        except BlockRunError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(CONVERSION_METHODS) - 1:
                raise
            Path(folder, "conversion.log").rename(Path(folder, "conversion_gear.log"))
    raise BlockRunError("no transistor conversion")


def vbe_model(params, celsius, supply):
    """VBE_hi and dVBE as the model computes them from params, for printing beside the transistors'."""
    kelvin = celsius + KELVIN
    ratio = kelvin / REFERENCE_KELVIN
    vt = BOLTZMANN_OVER_Q * kelvin
    vbe = (params["vbe_gap"] - (params["vbe_gap"] - params["vbe_ref"]) * ratio - params["vbe_eta"] * vt * math.log(ratio)
           + params.get("vbe_square", 0.0) * (ratio - 1) ** 2 + params.get("vbe_leak", 0.0) * float(junction_leakage(kelvin))
           + params["vbe_supply"] * (supply - 3.3))
    dvbe = (vt * (math.log(params["ratio_nominal"] * (1 + params["ratio_error"])) + params["dvbe_slope"] * (ratio - 1)
                  + params.get("dvbe_square", 0.0) * (ratio - 1) ** 2) + params["dvbe_supply"] * (supply - 3.3))
    return vbe, dvbe


# TRIM CONVERSIONS
TRIM_CELSIUS = list(range(-40, 126, 5))
MODES = {"fast": True, "lowpower": False}


def trim_codes(program, params_path, pool, supplies=SUPPLIES):
    """Codes of full conversions in both modes at every 5 C from -40 C to 125 C and at each supply."""
    points = [(mode, supply, celsius) for mode in MODES for supply in supplies for celsius in TRIM_CELSIUS]
    runs = {point: pool.submit(run_model, program, params_path, point[2], point[1], MODES[point[0]])
            for point in points}
    return {point: run.result()[0] for point, run in runs.items()}

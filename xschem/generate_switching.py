#!/usr/bin/env python3
from pathlib import Path

from schematic_writer import Gates, Schematic

FOLDER = Path(__file__).resolve().parent
GENERATOR = "xschem/generate_switching.py"
UNIT_SIDE = 8.1  # um, about 100 fF of cap_cmim
GAP_LENGTH = 390  # um of rppd, with one unit it sets most of the non-overlap gap


# SC NETWORK
def sc_network():
    sch = Schematic("sc_network", GENERATOR)
    for net in ("vss", "vcm", "vbe_hi", "vbe_lo", "gnd_bjt", "vg", "vint"):
        sch.port(net, "inout")
    for net in ("v_top_gnd", "v_top_hi", "v_bot_cm_b", "v_bot_vg_b",
                "p_top_hi", "p_top_lo", "p_bot_cm_b", "p_bot_vg_b", "rst_b"):
        sch.port(net, "in")

    # unit arrays, lower plate (MINUS) on the driven side so its substrate load stays off vg
    for index in range(2):
        sch.mim(f"CV{index}", "vbe_bot", "vbe_top", UNIT_SIDE, note="C_vbe unit, MINUS to the driven side" if index == 0 else "")
    for index in range(14):
        sch.mim(f"CP{index}", "ptat_bot", "ptat_top", UNIT_SIDE,
                note="C_ptat unit, MINUS to the driven side, 14 units for alpha 7 from front_end_curvature" if index == 0 else "")
    for index in range(16):
        sch.mim(f"CI{index}", "vg", "vint", UNIT_SIDE, note="C_int unit, MINUS to vint" if index == 0 else "")

    # top-plate switches
    sch.mos("MVTG", "nmos", "vbe_top", "v_top_gnd", "gnd_bjt", "vss", 1, 0.45,
            note="Ron 2k into 0.2 pF, 0.4 ns")
    sch.mos("MVTH", "nmos", "vbe_top", "v_top_hi", "vbe_hi", "vss", 1, 0.45,
            note="Ron 2k into 0.2 pF, 0.4 ns")
    sch.mos("MPTH", "nmos", "ptat_top", "p_top_hi", "vbe_hi", "vss", 2, 0.45,
            note="Ron 1k, small beside 3.3k of the 8 uA node")
    sch.mos("MPTL", "nmos", "ptat_top", "p_top_lo", "vbe_lo", "vss", 2, 0.45,
            note="Ron 1k in series with 26k of vbe_lo")

    # bottom-plate, virtual-ground and reset switches in the vcm well
    # Each vcm switch matches its vg twin: the charge that the vcm switch leaves on the bottom plate
    # as it opens enters vg, and the charge that the vg switch leaves there as it opens is lost.
    sch.mos("MVBC", "pmos", "vbe_bot", "v_bot_cm_b", "vcm", "vcm", 1, 0.45,
            note="as MVBV, so their charges cancel")
    sch.mos("MVBV", "pmos", "vbe_bot", "v_bot_vg_b", "vg", "vcm", 1, 0.45,
            note="Ron 18k at slow_cold into 0.2 pF, 4 ns; its width leaks into vg")
    sch.mos("MPBC", "pmos", "ptat_bot", "p_bot_cm_b", "vcm", "vcm", 4, 0.45, fingers=2,
            note="as MPBV, so their charges cancel")
    sch.mos("MPBV", "pmos", "ptat_bot", "p_bot_vg_b", "vg", "vcm", 4, 0.45, fingers=2,
            note="Ron 4.6k at slow_cold, in series with 26k of vbe_lo; its width leaks into vg")
    sch.mos("MRST", "pmos", "vint", "rst_b", "vg", "vcm", 1, 0.45,
            note="clears C_int in 30 ns, reset lasts 4 cycles")

    # Drawn in layout/sc_network.tcl, so the wire loads come from extraction.
    sch.write(FOLDER)


# COMPARATOR
def comparator():
    sch = Schematic("comparator", GENERATOR)
    for net, direction in (("vdda", "inout"), ("vddd", "inout"), ("vss", "inout"), ("clk", "in"),
                           ("inp", "in"), ("inn", "in"), ("sel", "out"), ("selb", "out"), ("cmp", "out")):
        sch.port(net, direction)

    # strongarm
    sch.mos("MTAIL", "nmos", "tail", "clk", "vss", "vss", 1, 0.45, note="tail, 1 um keeps the clock load small")
    sch.mos("MINP", "nmos", "drain_p", "inp", "tail", "vss", 2, 0.45, note="input pair, offset is harmless in the loop")
    sch.mos("MINN", "nmos", "drain_n", "inn", "tail", "vss", 2, 0.45, note="input pair")
    sch.mos("MLNP", "nmos", "out_p", "out_n", "drain_p", "vss", 1, 0.45, note="latch")
    sch.mos("MLNN", "nmos", "out_n", "out_p", "drain_n", "vss", 1, 0.45, note="latch")
    sch.mos("MLPP", "pmos", "out_p", "out_n", "vdda", "vdda", 1, 0.45, note="latch")
    sch.mos("MLPN", "pmos", "out_n", "out_p", "vdda", "vdda", 1, 0.45, note="latch")
    for node in ("out_p", "out_n", "drain_p", "drain_n"):
        sch.mos(f"MRS_{node}", "pmos", node, "clk", "vdda", "vdda", 0.6, 0.45, note="precharge")

    # set-reset latch, out_p low sets sel
    # Each output is buffered twice because a latch gate loads it by an amount that depends on the held state.
    latch = Gates(sch, "vdda", "vss")
    latch.inv("buffer_p", "out_p", "decide_p_b", note="same load on either output")
    latch.inv("buffer_n", "out_n", "decide_n_b", note="same load on either output")
    latch.inv("set_drive", "decide_p_b", "set_b")
    latch.inv("reset_drive", "decide_n_b", "reset_b")
    latch.nand2("set", "set_b", "selb", "sel")
    latch.nand2("reset", "reset_b", "sel", "selb")

    # down level shifter, the first stage is hv because its gate sees vdda
    sch.mos("MPDN", "pmos", "sel_low_b", "sel", "vddd", "vddd", 1.5, 0.45,
            note="hv, only 1.08 V of drive at slow_cold")
    sch.mos("MNDN", "nmos", "sel_low_b", "sel", "vss", "vss", 0.6, 0.45, note="hv")
    Gates(sch, "vddd", "vss", kind="lv_", length=0.13, nmos_width=0.3, pmos_width=0.6).inv(
        "cmp", "sel_low_b", "cmp", note="lv output stage")

    # wire loads
    for net, load in (("out_p", 2), ("out_n", 2), ("drain_p", 1), ("drain_n", 1), ("tail", 1),
                      ("decide_p_b", 1), ("decide_n_b", 1), ("set_b", 1), ("reset_b", 1), ("sel", 5), ("selb", 5), ("sel_low_b", 1), ("cmp", 3)):
        sch.wire_load(f"CW_{net}", net, "vss", load)
    sch.write(FOLDER)


# SWITCH DRIVER
def level_shifter(sch, logic, name, low, high, high_b):
    logic.inv(f"{name}_in", low, f"{name}_low_b", note="lv input inverter")
    sch.mos(f"MNU_{name}", "nmos", f"{name}_up_b", low, "vss", "vss", 2, 0.45,
            note="2 um against 0.3 um so that 1.08 V on the gate flips it at slow_cold")
    sch.mos(f"MND_{name}", "nmos", f"{name}_up", f"{name}_low_b", "vss", "vss", 2, 0.45, note="as its twin")
    sch.mos(f"MPU_{name}", "pmos", f"{name}_up_b", f"{name}_up", "vdda", "vdda", 0.3, 0.45, note="weak cross-coupled load")
    sch.mos(f"MPD_{name}", "pmos", f"{name}_up", f"{name}_up_b", "vdda", "vdda", 0.3, 0.45, note="weak cross-coupled load")
    gates = Gates(sch, "vdda", "vss")
    gates.inv(f"{name}_out", f"{name}_up_b", high)
    if high_b:
        gates.inv(f"{name}_out_b", f"{name}_up", high_b)
    for net in (f"{name}_up", f"{name}_up_b"):
        sch.wire_load(f"CW_{net}", net, "vss", 1)


def rc_delay(sch, name, source_b, delayed, length, unit_side):
    """delayed follows the complement of source_b after about 0.7 RC."""
    sch.rppd(f"R_{name}", source_b, f"{name}_r", "vss", 0.5, length,
             note=f"{length} um of rppd, about {round(length * 0.51)} kOhm")
    sch.mim(f"C_{name}", f"{name}_r", "vss", unit_side, note="delay capacitor")
    sch.mos(f"MP_{name}_sense", "pmos", delayed, f"{name}_r", "vdda", "vdda", 0.3, 2, note="long, limits crowbar on the slow ramp")
    sch.mos(f"MN_{name}_sense", "nmos", delayed, f"{name}_r", "vss", "vss", 0.3, 2, note="long, limits crowbar on the slow ramp")


def flip_flop(sch, gates, name, data, clock, clock_b, output):
    """Captures data on the rising edge of clock."""
    gates.transmission(f"{name}_master_in", data, f"{name}_m", on=clock_b, off=clock)
    gates.inv(f"{name}_master", f"{name}_m", f"{name}_mb")
    gates.inv(f"{name}_master_keep", f"{name}_mb", f"{name}_mf")
    gates.transmission(f"{name}_master_hold", f"{name}_mf", f"{name}_m", on=clock, off=clock_b)
    gates.transmission(f"{name}_slave_in", f"{name}_mb", f"{name}_s", on=clock, off=clock_b)
    gates.inv(f"{name}_slave", f"{name}_s", output)
    gates.inv(f"{name}_slave_keep", output, f"{name}_sf")
    gates.transmission(f"{name}_slave_hold", f"{name}_sf", f"{name}_s", on=clock_b, off=clock)


def switch_driver():
    sch = Schematic("switch_driver", GENERATOR)
    for net in ("vdda", "vddd", "vss"):
        sch.port(net, "inout")
    for net in ("clk", "run", "int_rst", "fast", "chop", "sel", "selb"):
        sch.port(net, "in")
    for net in ("fast_hv", "chop_hv", "chop_hv_b", "cmp_clk", "v_top_gnd", "v_top_hi", "v_bot_cm_b", "v_bot_vg_b",
                "p_top_hi", "p_top_lo", "p_bot_cm_b", "p_bot_vg_b", "rst_b"):
        sch.port(net, "out")
    logic = Gates(sch, "vddd", "vss", kind="lv_", length=0.13, nmos_width=0.3, pmos_width=0.6)
    gates = Gates(sch, "vdda", "vss")

    # level shifters
    level_shifter(sch, logic, "clk", "clk", "clk_hv", "clk_hv_b")
    level_shifter(sch, logic, "run", "run", "run_hv_in", None)
    level_shifter(sch, logic, "int_rst", "int_rst", "int_rst_hv_in", None)
    level_shifter(sch, logic, "fast", "fast", "fast_hv", None)
    level_shifter(sch, logic, "chop", "chop", "chop_hv_in", None)

    # non-overlapping phases
    # The early (bottom-plate) phase comes straight from the NOR and the late (top-plate) phase three
    # gates after it, so each clock edge gives two bursts of switching, one at the edge and one after
    # the gap. Each loop takes its feedback from the late phase, so the gap runs from the last
    # phase-1 switch opening to the first phase-2 switch closing.
    gates.nor2("start1", "clk_hv_b", "wait2", "p1e", scale=2)
    gates.inv("early1_a", "p1e", "p1e_b", length=2, note="long, holds the top plates 1 ns behind")
    gates.inv("early1_b", "p1e_b", "p1d", length=2, note="long, holds the top plates 1 ns behind")
    gates.inv("phase1_b", "p1d", "p1b", scale=2)
    gates.inv("phase1", "p1b", "p1", scale=2)
    rc_delay(sch, "gap1", "p1b", "wait1", GAP_LENGTH, UNIT_SIDE)

    gates.nor2("start2", "clk_hv", "wait1", "p2e", scale=2)
    gates.inv("early2_a", "p2e", "p2e_b", length=2, note="long, holds the top plates 1 ns behind")
    gates.inv("early2_b", "p2e_b", "p2d", length=2, note="long, holds the top plates 1 ns behind")
    gates.inv("phase2_b", "p2d", "p2b", scale=2)
    rc_delay(sch, "gap2", "p2b", "wait2", GAP_LENGTH, UNIT_SIDE)

    # comparator clock
    gates.inv("cmp_clk", "p1b", "cmp_clk", scale=2)

    # run, reset and chop retimed on the rising phase 1
    flip_flop(sch, gates, "run_retime", "run_hv_in", "p1", "p1b", "run_hv")
    flip_flop(sch, gates, "reset_retime", "int_rst_hv_in", "p1", "p1b", "int_rst_hv")
    flip_flop(sch, gates, "chop_retime", "chop_hv_in", "p1", "p1b", "chop_q")
    gates.inv("rst_b", "int_rst_hv", "rst_b", scale=2)
    gates.inv("chop_b", "chop_q", "chop_hv_b", scale=2, note="drives the op-amp's chopper gates")
    gates.inv("chop", "chop_hv_b", "chop_hv", scale=2, note="drives the op-amp's chopper gates")

    # branch steering
    gates.nand2("vbe_select", "sel", "run_hv", "vselb")
    gates.inv("vbe_select", "vselb", "vsel")
    gates.nand2("ptat_select", "selb", "run_hv", "pselb")
    gates.inv("ptat_select", "pselb", "psel")

    # switch gates
    gates.nand2("v_top_gnd", "p1b", "vsel", "v_top_gnd", scale=2)
    gates.nand2("p_top_hi", "p1b", "psel", "p_top_hi", scale=2)
    gates.nor2("v_top_hi", "p2b", "vselb", "v_top_hi", scale=2)
    gates.nor2("p_top_lo", "p2b", "pselb", "p_top_lo", scale=2)
    gates.nor2("v_bot_cm_b", "p1e", "vselb", "v_bot_cm_b", scale=2)
    gates.nor2("p_bot_cm_b", "p1e", "pselb", "p_bot_cm_b", scale=2)
    gates.nand2("v_bot_vg_b", "p2e", "vsel", "v_bot_vg_b", scale=2)
    gates.nand2("p_bot_vg_b", "p2e", "psel", "p_bot_vg_b", scale=2)

    # wire loads
    for net, load in (("clk_hv", 2), ("clk_hv_b", 2), ("p1e", 4), ("p1b", 5), ("p1", 4),
                      ("p2e", 4), ("p2b", 4), ("wait1", 1), ("wait2", 1),
                      ("vsel", 3), ("vselb", 3), ("psel", 3), ("pselb", 3), ("run_hv", 2),
                      ("cmp_clk", 5), ("fast_hv", 5), ("rst_b", 5), ("chop_hv", 5), ("chop_hv_b", 5),
                      ("v_top_gnd", 5), ("v_top_hi", 5), ("v_bot_cm_b", 5), ("v_bot_vg_b", 5),
                      ("p_top_hi", 5), ("p_top_lo", 5), ("p_bot_cm_b", 5), ("p_bot_vg_b", 5)):
        sch.wire_load(f"CW_{net}", net, "vss", load)
    sch.write(FOLDER)


if __name__ == "__main__":
    sc_network()
    comparator()
    switch_driver()

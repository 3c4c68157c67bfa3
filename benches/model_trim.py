#!/usr/bin/env python3
"""Error after the host's two-point trim, from the model with parameters of this corner and sample."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import block_runs  # noqa: E402
import trim  # noqa: E402

# Model parameters that a design run may set with --at, over what the block runs give
SETTABLE = ("c_vbe", "c_ptat", "c_int", "gain_fast", "gain_lowpower", "chop_hold_low",
            "offset_fast_chop0", "offset_fast_chop1", "offset_lowpower_chop0", "offset_lowpower_chop1")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    block_runs.spiceinit(folder)
    try:
        if not block_runs.MODEL_PROGRAM.exists():
            raise OSError(f"{block_runs.MODEL_PROGRAM} is missing, run make build")
        # Two workers beside this process, for the corner's two nominal packet runs, which one sample
        # runs while the others wait for it
        with ThreadPoolExecutor(max_workers=2) as pool:
            corner_celsius = round(float(os.environ['SIGNOFF_TEMP']))
            # --at own_packets=1 gives each sample its own packet runs (a design run)
            own_packets = os.environ.get("SIGNOFF_OWN_PACKETS", "0") not in ("0", "")
            offset_log, packet_logs, ratio_errors = block_runs.run_block_decks(folder, header, netlist, corner_celsius,
                                                                               pool, own_packets=own_packets)
            params, analog = block_runs.parameters_from_runs(folder, corner_celsius, offset_log, packet_logs,
                                                             ratio_errors)
            params.update({name: float(os.environ[f"SIGNOFF_{name.upper()}"])
                           for name in SETTABLE if f"SIGNOFF_{name.upper()}" in os.environ})
            params_path = folder / "model_params.txt"
            block_runs.write_parameters(params_path, params)
            codes = block_runs.trim_codes(block_runs.MODEL_PROGRAM, params_path, pool)
        errors = trim.trim_errors(codes)
        worst_point, worst_error = trim.worst(errors)
        supply_move = trim.supply_term(errors)
    except (OSError, block_runs.BlockRunError, trim.TrimError) as error:
        print(f"model_trim: {error}", file=sys.stderr)
        return 1

    print(f"error_c = {abs(worst_error):.4f}")
    print(f"error_signed_c = {worst_error:.4f}")
    print(f"model_trim: worst point {trim.point_name(*worst_point)}", file=sys.stderr)
    print(f"supply_term_c = {supply_move:.4f}")
    for name, value in analog.items():
        print(f"{name} = {value:.6g}")
    for point in codes:
        name = trim.point_name(*point)
        print(f"error_{name}_c = {errors[point]:.4f}")
        print(f"code_{name} = {codes[point]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

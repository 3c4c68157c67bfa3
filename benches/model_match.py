#!/usr/bin/env python3
"""Code of a 128-cycle fast conversion on transistors against the model with this corner's parameters."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import block_runs  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    celsius = round(float(os.environ["SIGNOFF_TEMP"]))
    supply = float(os.environ["SIGNOFF_VDD"])
    block_runs.spiceinit(folder)
    try:
        with ThreadPoolExecutor(max_workers=4) as pool:
            conversion = pool.submit(block_runs.conversion_run, folder, header, netlist)
            vvp = pool.submit(block_runs.compile_model, folder, True)
            # the model runs at the corner's own temperature, so the offset is read there alone
            offset_log, packet_logs, ratio_errors = block_runs.run_block_decks(folder, header, netlist, celsius, pool,
                                                                               ("fast",), (celsius,))
            params, analog = block_runs.parameters_from_runs(folder, celsius, offset_log, packet_logs, ratio_errors,
                                                             (celsius,))
            params_path = folder / "model_params.txt"
            block_runs.write_parameters(params_path, params)
            model_code, mu = block_runs.run_model(vvp.result(), params_path, celsius, supply, True)
            transistor = block_runs.figures(conversion.result(), ["code", "cycles", "vbe_v", "dvbe_v"], "conversion log")
        if transistor["cycles"] != 128:
            raise block_runs.BlockRunError(f"the transistor conversion counted {transistor['cycles']:.0f} cycles")
    except (OSError, block_runs.BlockRunError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    model_vbe = block_runs.vbe_model(params, celsius, supply)
    print(f"code_difference = {abs(model_code - transistor['code']):.0f}")
    print(f"code_transistor = {transistor['code']:.0f}")
    print(f"code_model = {model_code}")
    print(f"ideal_code_model = {128 * mu:.3f}")
    print(f"vbe_transistor_v = {transistor['vbe_v']:.6f}")
    print(f"vbe_model_v = {model_vbe[0]:.6f}")
    print(f"dvbe_transistor_mv = {1e3 * transistor['dvbe_v']:.4f}")
    print(f"dvbe_model_mv = {1e3 * model_vbe[1]:.4f}")
    for name, value in analog.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

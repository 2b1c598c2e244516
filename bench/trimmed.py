import os
import sys
from pathlib import Path

import full_circuit
import trim_search


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # TRIM SEARCH ON THE BLOCKS
    result, reruns = trim_search.find_code(header, netlist, folder)

    # WHOLE CIRCUIT WITH THE CODE LOADED
    figures = full_circuit.convert_loaded(result.code, header, netlist, str(folder), supply)
    if figures["trim_code"] != result.code:
        raise ValueError(f"trim pins read {figures['trim_code']} but {result.code} was loaded")

    print(f"trim_code = {result.code}")
    print(f"time_step_reruns = {reruns}")
    for number in range(1, 5):
        print(f"code_{number} = {figures[f'code_{number}']}")
    print(f"code_error_lsb = {figures['code_error_lsb']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        sys.exit(f"trimmed: {error}")

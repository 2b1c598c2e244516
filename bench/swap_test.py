import os
import sys
from pathlib import Path

import trim_search

# One decision of each search at the mid code, then one ratio slot, with no code ever loaded.
ORDER = [(0, trim_search.BITS - 1), (1, trim_search.BITS - 1)]


def swap_error(held_first, held_second, shared_c1, shared_c2):
    """Error of the swap test's ratio term against V1 - V2, in volts.

    held_first and held_second are hold - dac at the last vote of the first and second search. In the
    first search hold carries the share out of C1 and dac the share out of C2, and the second
    exchanges them, so half their difference is V1 - V2 with the offsets of both inputs cancelled."""
    return (held_first - held_second) / 2 - (shared_c1 - shared_c2)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    def read(bench):
        first, second = bench.decisions
        slot = bench.slots[0]
        bench.run_to(bench.schedule.time - trim_search.PERIOD / 4)
        return bench.session.measure({
            "hold_first": ("xcore.hold", first.votes_at[-1]), "dac_first": ("xcore.dac", first.votes_at[-1]),
            "hold_second": ("xcore.hold", second.votes_at[-1]), "dac_second": ("xcore.dac", second.votes_at[-1]),
            "shared_c1": ("xcore.dac", slot.read_c1), "shared_c2": ("xcore.dac", slot.read_c2)})

    values, reruns = trim_search.with_retry(header, netlist, folder, read, order=ORDER, ratio_slots=1)

    held_first = values["hold_first"] - values["dac_first"]
    held_second = values["hold_second"] - values["dac_second"]
    error = swap_error(held_first, held_second, values["shared_c1"], values["shared_c2"])
    print(f"held_first_uv = {held_first * 1e6:.3f}")
    print(f"held_second_uv = {held_second * 1e6:.3f}")
    print(f"shared_difference_uv = {(values['shared_c1'] - values['shared_c2']) * 1e6:.3f}")
    print(f"swap_error_uv = {error * 1e6:.3f}")
    print(f"swap_error_abs_uv = {abs(error) * 1e6:.3f}")
    print(f"time_step_reruns = {reruns}")


if __name__ == "__main__":
    try:
        main()
    except (trim_search.SearchError, ValueError, KeyError, OSError) as error:
        sys.exit(f"swap_test: {error}")

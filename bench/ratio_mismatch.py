import os
import sys
from pathlib import Path

import trim_search


def main(neighbours):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ratio_mismatch"))

    # SEARCH AND RATIOS IN ONE SESSION
    # The ratios at the codes either side of the found one are gated by no row, so only
    # `make ratio_neighbours` measures them, in two more slots after the same search.
    # Each ratio is kept with its slot, because a neighbour can be the mid code again.
    def search_and_ratios(bench):
        result = bench.search()
        codes = [trim_search.MID_CODE, result.code]
        if neighbours:
            codes += [code for code in (result.code - 1, result.code + 1) if 0 <= code <= trim_search.TOP_CODE]
        return result, list(zip(codes, bench.ratios(codes)))

    slots = 4 if neighbours else 2
    (result, ratios), reruns = trim_search.with_retry(header, netlist, folder, search_and_ratios, ratio_slots=slots)
    (_, untrimmed), (_, trimmed), *either_side = ratios

    with open(folder / "search.txt", "w") as summary:
        summary.write(f"first search {result.first}, second search {result.second}, trim code {result.code}\n")

    # FIGURES
    print(f"ratio_error_untrimmed_pct = {abs(untrimmed):.6g}")
    print(f"ratio_error_trimmed_pct = {abs(trimmed):.6g}")
    print(f"trim_code = {result.code}")
    print(f"time_step_reruns = {reruns}")
    for code, ratio in either_side:
        print(f"ratio_{'below' if code < result.code else 'above'}_pct = {ratio:.6g}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["neighbours"]):
        sys.exit("usage: ratio_mismatch.py [neighbours]")
    try:
        main(neighbours=sys.argv[1:] == ["neighbours"])
    except (trim_search.SearchError, ValueError, KeyError, OSError) as error:
        sys.exit(f"ratio_mismatch: {error}")

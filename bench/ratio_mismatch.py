import os
import sys
from pathlib import Path

import trim_search


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ratio_mismatch"))

    # SEARCH AND RATIOS IN ONE SESSION
    def search_and_ratios(bench):
        result = bench.search()
        codes = [trim_search.MID_CODE, result.code]
        codes += [code for code in (result.code - 1, result.code + 1) if 0 <= code <= trim_search.TOP_CODE]
        return result, dict(zip(codes, bench.ratios(codes)))

    (result, ratios), reruns = trim_search.with_retry(header, netlist, folder, search_and_ratios)

    with open(folder / "search.txt", "w") as summary:
        summary.write(f"first search {result.first}, second search {result.second}, trim code {result.code}\n")

    # FIGURES
    print(f"ratio_error_untrimmed_pct = {abs(ratios[trim_search.MID_CODE]):.6g}")
    print(f"ratio_error_trimmed_pct = {abs(ratios[result.code]):.6g}")
    print(f"trim_code = {result.code}")
    print(f"time_step_reruns = {reruns}")
    if result.code - 1 in ratios:
        print(f"ratio_below_pct = {ratios[result.code - 1]:.6g}")
    if result.code + 1 in ratios:
        print(f"ratio_above_pct = {ratios[result.code + 1]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (trim_search.SearchError, ValueError, KeyError, OSError) as error:
        sys.exit(f"ratio_mismatch: {error}")

import pytest

import ratio_mismatch
import trim_search


class FakeBench:
    """A trim search that ends on a given code, with a made-up ratio for each slot in turn."""

    def __init__(self, code, slot_ratios):
        self.code = code
        self.slot_ratios = slot_ratios
        self.asked = None

    def search(self):
        return trim_search.SearchResult(self.code, self.code, self.code)

    def ratios(self, codes):
        self.asked = list(codes)
        return self.slot_ratios[:len(codes)]


def run(monkeypatch, tmp_path, capsys, bench, neighbours):
    def with_retry(header, netlist, folder, work, **options):
        assert options == {"ratio_slots": 4 if neighbours else 2}
        return work(bench), 0

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim_search, "with_retry", with_retry)
    ratio_mismatch.main(neighbours)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_ci_run_measures_the_mid_and_found_codes_only(monkeypatch, tmp_path, capsys):
    bench = FakeBench(31, [0.110454, -0.0267021, 0.5, 0.6])
    figures = run(monkeypatch, tmp_path, capsys, bench, neighbours=False)
    assert bench.asked == [32, 31]
    assert figures == {"ratio_error_untrimmed_pct": "0.110454", "ratio_error_trimmed_pct": "0.0267021",
                       "trim_code": "31", "time_step_reruns": "0"}


def test_mid_code_as_a_neighbour_keeps_its_own_slot(monkeypatch, tmp_path, capsys):
    bench = FakeBench(31, [0.110454, 0.0267021, -0.0513849, 0.110188])
    figures = run(monkeypatch, tmp_path, capsys, bench, neighbours=True)
    assert bench.asked == [32, 31, 30, 32]
    assert figures["ratio_error_untrimmed_pct"] == "0.110454"
    assert figures["ratio_below_pct"] == "-0.0513849"
    assert figures["ratio_above_pct"] == "0.110188"


def test_found_code_at_the_end_of_the_range(monkeypatch, tmp_path, capsys):
    figures = run(monkeypatch, tmp_path, capsys, FakeBench(63, [2.9, 0.1, 0.05]), neighbours=True)
    assert figures["ratio_below_pct"] == "0.05"
    assert "ratio_above_pct" not in figures


def test_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["ratio_mismatch.py", "all"])
    with pytest.raises(SystemExit):
        exec(compile(open(ratio_mismatch.__file__).read(), ratio_mismatch.__file__, "exec"), {"__name__": "__main__"})

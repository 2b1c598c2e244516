import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import trim_search as ts  # noqa: E402


def run_searches(balance, offset=0.0):
    """Both searches against an ideal comparator; the offset raises hold in both roles."""
    stepper = ts.CodeStepper()
    while stepper.index < ts.DECISIONS:
        if stepper.search == 0:
            high = stepper.code - balance + offset > 0
        else:
            high = balance - stepper.code + offset > 0
        stepper.record([int(high)] * ts.VOTES)
    return stepper.result()


# VOTES
def test_majority_counts_nine_votes():
    assert ts.majority([1] * 9)
    assert ts.majority([1, 1, 1, 1, 1, 0, 0, 0, 0])
    assert not ts.majority([1, 1, 1, 1, 0, 0, 0, 0, 0])
    assert not ts.majority([0] * 9)


@pytest.mark.parametrize("votes", [[1] * 8, [1] * 10, [1, 1, 1, 1, 2, 0, 0, 0, 0], [], None])
def test_majority_rejects_bad_votes(votes):
    with pytest.raises((ValueError, TypeError)):
        ts.majority(votes)


# CODE STEPPING
def test_first_search_clears_bit_when_hold_is_high():
    assert ts.decide(32, 5, True, 0) == 0
    assert ts.decide(32, 5, False, 0) == 32
    assert ts.decide(0b101100, 2, True, 0) == 0b101000


def test_second_search_keeps_bit_when_hold_is_high():
    assert ts.decide(32, 5, True, 1) == 32
    assert ts.decide(32, 5, False, 1) == 0


def test_next_code_sets_the_next_bit():
    assert ts.next_code(0, 5) == 16
    assert ts.next_code(48, 4) == 56
    assert ts.next_code(31, 0) == 31


@pytest.mark.parametrize("call", [lambda: ts.decide(64, 5, True, 0), lambda: ts.decide(32, 6, True, 0),
                                  lambda: ts.decide(32, 5, True, 2), lambda: ts.next_code(-1, 3),
                                  lambda: ts.next_code(12, 6), lambda: ts.decide("32", 5, True, 0)])
def test_stepping_rejects_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_searches_end_on_the_code_below_balance():
    result = run_searches(37.3)
    assert (result.first, result.second, result.code) == (37, 37, 38)


def test_offset_cancels_in_the_mean():
    result = run_searches(37.3, offset=2.0)
    assert (result.first, result.second) == (35, 39)
    assert result.code == 38


def test_stepper_stops_after_twelve_decisions():
    stepper = ts.CodeStepper()
    with pytest.raises(ValueError):
        stepper.result()
    for _ in range(ts.DECISIONS):
        stepper.record([0] * ts.VOTES)
    with pytest.raises(ValueError):
        stepper.record([0] * ts.VOTES)


# FINAL ROUNDING
def test_final_code_adds_half_a_step_and_rounds():
    assert ts.final_code(31, 30) == 31
    assert ts.final_code(30, 30) == 31
    assert ts.final_code(40, 20) == 31
    assert ts.final_code(0, 0) == 1
    assert ts.final_code(63, 62) == 63
    assert ts.final_code(63, 63) == 63


@pytest.mark.parametrize("codes", [(64, 0), (-1, 3), (None, 3), (31.5, 30)])
def test_final_code_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        ts.final_code(*codes)


def test_ratio_sign_and_scale():
    assert ts.ratio_pct(0.2252, 0.2250) == pytest.approx(0.088889, rel=1e-4)
    assert ts.ratio_pct(0.2250, 0.2252) == pytest.approx(-0.088810, rel=1e-4)
    with pytest.raises(ValueError):
        ts.ratio_pct(0.0, 0.225)


# SCHEDULE
def test_calibration_takes_the_sequencer_cycles():
    schedule, decisions, slots = ts.calibration_schedule()
    assert decisions[0].end == pytest.approx((16 + 30) * ts.PERIOD)
    assert decisions[-1].end == pytest.approx(376 * ts.PERIOD)
    assert [(one.search, one.bit) for one in decisions[5:7]] == [(0, 0), (1, 5)]
    assert all(len(one.votes_at) == 9 for one in decisions)
    assert sum(cycle["copy"] for cycle in schedule.cycles) == 5 + 12 * 5
    assert slots[0].start == pytest.approx(decisions[-1].end)


def test_share_and_copy_are_put_out_one_cycle_ahead():
    schedule = ts.Schedule()
    schedule.copy_pass("c1", "c2")
    schedule.latch()
    assert [schedule.outputs(cycle)["share_next"] for cycle in range(4)] == [1, 1, 0, 0]
    assert [schedule.outputs(cycle)["copy_next"] for cycle in range(4)] == [0, 1, 0, 0]
    assert [schedule.outputs(cycle)["c1_ref"] for cycle in range(4)] == [1, 0, 0, 0]
    assert [schedule.outputs(cycle)["latch"] for cycle in range(4)] == [0, 0, 0, 1]


def test_level_changes_must_not_overlap():
    with pytest.raises(ValueError):
        ts.step_pwl([(1e-9, 1), (1e-9 + ts.EDGE / 2, 0)], 1.2)
    with pytest.raises(ValueError):
        ts.step_pwl([(2e-9, 1), (1e-9, 0)], 1.2)


def test_code_pwl_follows_the_bit():
    points = ts.code_pwl([(0.0, 32), (1e-6, 31), (2e-6, 63)], 5, 1.2)
    assert points == [(0.0, 1.2), (1e-6, 1.2), (1e-6 + ts.EDGE, 0.0), (2e-6, 0.0), (2e-6 + ts.EDGE, 1.2)]


# NGSPICE OUTPUT
LOG = """ngspice 21 -> meas tran vote0 find v(out) at=4.598e-06
vote0               =  1.199998e+00
ngspice 22 -> meas tran hold_last find v(hold) at=4.598e-06
hold_last           =  2.251023e-01
"""


def test_parse_values_reads_measures():
    values = ts.parse_values(LOG, ["vote0", "hold_last"])
    assert values == {"vote0": pytest.approx(1.199998), "hold_last": pytest.approx(0.2251023)}


@pytest.mark.parametrize("text", [LOG.replace("hold_last           =  2.251023e-01\n", ""),
                                  LOG.replace("2.251023e-01", "failed"),
                                  LOG.replace("2.251023e-01", "nan"),
                                  LOG + "vote0 = 0.0\n", ""])
def test_parse_values_rejects_missing_or_garbled(text):
    with pytest.raises(ts.SearchError):
        ts.parse_values(text, ["vote0", "hold_last"])


def test_errors_are_found_and_pauses_are_not():
    assert ts.errors("doAnalyses: pause requested\ntran simulation interrupted\n") == []
    assert ts.errors("Error: unknown subckt: x1 a b foo\n")
    assert ts.errors("doAnalyses: Timestep too small; time = 1e-06\n")
    assert ts.STOP_LINE.findall("10: condition met: stop  when time > 2e-05\n 4 : condition met: stop") == ["10", "4"]


def test_corner_parameter():
    header = ".option seed=1\n.param vdd=1.08\n.param vref=0.45\n"
    assert ts.corner_parameter(header, "vdd") == 1.08
    with pytest.raises(ts.SearchError):
        ts.corner_parameter(header, "vss")


# SWAP TEST
def test_swap_error_is_zero_for_a_clean_exchange():
    import swap_test
    # V1 - V2 = 300 uV, offset of 1 mV on both inputs' difference
    assert swap_test.swap_error(1.3e-3, 0.7e-3, 0.2253, 0.2250) == pytest.approx(0.0, abs=1e-12)


def test_swap_error_sign_and_scale():
    import swap_test
    assert swap_test.swap_error(1.3e-3 + 100e-6, 0.7e-3, 0.2253, 0.2250) == pytest.approx(50e-6)
    assert swap_test.swap_error(1.3e-3, 0.7e-3 + 100e-6, 0.2253, 0.2250) == pytest.approx(-50e-6)
    assert swap_test.swap_error(1.3e-3, 0.7e-3, 0.2250, 0.2253) == pytest.approx(600e-6)


def test_swap_schedule_has_one_decision_each_way():
    import swap_test
    _, decisions, slots = ts.calibration_schedule(swap_test.ORDER, ratio_slots=1)
    assert [(one.search, one.bit) for one in decisions] == [(0, 5), (1, 5)]
    assert decisions[-1].end == pytest.approx((16 + 60) * ts.PERIOD)
    assert len(slots) == 1

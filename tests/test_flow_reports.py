import pytest

import flow

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 379.
[INFO DRT-0199]   Number of violations = 82.
[INFO DRT-0199]   Number of violations = 3.
Total wire length = 20365 um.
[INFO DRT-0198] Complete detail routing.
"""

SETUP_REPORT = """\
Startpoint: rst_n (input port clocked by clk)
Endpoint: c1_gnd$_DFF_PN0_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
-------------------------------------------------------------------------------
                                99.9267   data required time
                               -21.7147   data arrival time
-------------------------------------------------------------------------------
                                {first}   slack ({first_verdict})

Startpoint: trim_load (input port clocked by clk)
Endpoint: copy_next (output port clocked by clk)
Path Group: clk
-------------------------------------------------------------------------------
                                48.2375   data required time
                               -22.4668   data arrival time
-------------------------------------------------------------------------------
                                {second}   slack ({second_verdict})
"""

POWER_REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.116718e-05 4.051885e-07 3.600723e-08 4.160838e-05  53.2%
Combinational        2.624213e-06 2.461668e-06 9.052444e-08 5.176405e-06   6.6%
Clock                2.406751e-05 7.407638e-06 2.348893e-08 3.149864e-05  40.2%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                6.785888e-05 1.027450e-05 1.500204e-07 7.828340e-05 100.0%
                            86.7%        13.1%         0.2%
"""


def slack_report(first, second):
    def verdict(value):
        return "VIOLATED" if value.startswith("-") else "MET"
    return SETUP_REPORT.format(first=first, first_verdict=verdict(first),
                               second=second, second_verdict=verdict(second))


# ROUTE VIOLATIONS
def test_route_violations_takes_the_last_count():
    assert flow.route_violations(ROUTE_LOG) == 3


@pytest.mark.parametrize("text", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE_LOG.replace("= 379.", "= many.").replace("= 82.", "= some.").replace("= 3.", "= few."),
])
def test_route_violations_refuses_incomplete_logs(text):
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)


# SLACK
@pytest.mark.parametrize("first, second, worst", [
    ("78.2120", "25.7707", 25.7707),
    ("25.7707", "78.2120", 25.7707),
    ("-0.0312", "0.1001", -0.0312),
    ("0.1001", "-0.0312", -0.0312),
])
def test_worst_slack_over_path_groups(first, second, worst):
    assert flow.worst_slack(slack_report(first, second)) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    slack_report("78.2120", "25.7707").replace("25.7707   slack", "25.77O7   slack"),
    slack_report("78.2120", "25.7707").replace("slack (MET)", "slack (VIOLATED)", 1),
])
def test_worst_slack_refuses_garbled_reports(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text)


# POWER
def test_total_power_known_answer():
    assert flow.total_power_w(POWER_REPORT) == pytest.approx(7.828340e-05)


@pytest.mark.parametrize("text", [
    "",
    POWER_REPORT.replace("7.828340e-05 100.0%", "7.8283x0e-05 100.0%"),
    POWER_REPORT.replace("7.828340e-05 100.0%", "9.828340e-05 100.0%"),
    POWER_REPORT + POWER_REPORT,
])
def test_total_power_refuses_garbled_reports(text):
    with pytest.raises(flow.ReportError):
        flow.total_power_w(text)

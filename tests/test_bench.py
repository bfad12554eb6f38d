"""Figures read by the command benches"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.73e-05   1.55e-06   7.51e-08   3.89e-05  39.4%
Combinational          9.65e-06   1.56e-05   1.30e-07   2.53e-05  25.6%
Clock                  2.53e-05   9.30e-06   5.81e-08   3.46e-05  35.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  7.23e-05   2.64e-05   2.64e-07   9.89e-05 100.0%
                          73.0%      26.7%       0.3%
"""


def test_power_groups_take_the_total_column():
    print("report_power: each group's total, not its internal or switching part")
    groups = bench.report_power_groups(REPORT)
    assert groups["Total"] == pytest.approx(9.89e-05)
    assert groups["Clock"] == pytest.approx(3.46e-05)
    assert groups["Sequential"] == pytest.approx(3.89e-05)
    assert groups["Clock"] < groups["Sequential"]


def test_power_report_without_total_fails():
    print("report_power without its Total row must fail")
    with pytest.raises(bench.BenchError):
        bench.report_power_groups("\n".join(line for line in REPORT.splitlines() if not line.startswith("Total")))
    with pytest.raises(bench.BenchError):
        bench.report_power_groups("")


def test_measures_from_a_log(tmp_path):
    print("ngspice measures by name, in either order, and a missing one fails")
    log = tmp_path / "power.log"
    log.write_text("Note: something\nanalog_mw           =  5.10976e-01\navdd_ua =  4.14129e+02\n"
                   "dvdd_ua = 11.68\n")
    values = bench.measured(log, ("avdd_ua", "analog_mw"))
    assert values == {"avdd_ua": pytest.approx(414.129), "analog_mw": pytest.approx(0.510976)}
    with pytest.raises(bench.BenchError):
        bench.measured(log, ("analog_mw", "vrefp_ua"))

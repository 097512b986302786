# ==============================================================================
# test_controller_flow.py: report parsing of the controller's benches
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_bench("controller_flow")
bench = load_bench("controller_bench")

SLACK = """\
slow   setup 34.7103   weight_a[3] stage_weight[7][19]$_DFFE_PN0P_/D
slow   hold  0.5145    dec_hi odd_bits[1]$_DFFE_PN0P_/D
fast   setup 36.3147   weight_a[3] stage_weight[7][19]$_DFFE_PN0P_/D
fast   hold  -0.1318   rst_n waiting[2]$_DFF_PN1_/D
"""

FINISH = """\
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 34.71

"""

DRC = """\
  violation type: Short
    srcs: net:_0412_ net:_0977_ 
    bbox = ( 101.2, 20.4 ) - ( 101.34, 20.48 ) on Layer met1
  violation type: Metal Spacing
    srcs: net:_0013_ obstruction: 
    bbox = ( 12.5, 8.16 ) - ( 12.6, 8.3 ) on Layer met2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0199]   Number of violations = 2.
"""


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_slack_known_answer():
    slacks = flow.read_corner_slack(SLACK)
    assert slacks[("fast", "setup")] == pytest.approx(36.3147)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(34.7103)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.1318)


def test_corner_paths_keep_each_corners_start_and_end():
    rows = flow.read_corner_paths(SLACK)
    assert rows[("fast", "hold")] == (pytest.approx(-0.1318), "rst_n", "waiting[2]$_DFF_PN1_/D")
    assert rows[("slow", "hold")][1:] == ("dec_hi", "odd_bits[1]$_DFFE_PN0P_/D")


def test_corner_paths_refuse_a_line_without_its_path():
    with pytest.raises(flow.ReportError, match="start end"):
        flow.read_corner_paths(SLACK.replace("   rst_n waiting[2]$_DFF_PN1_/D", ""))


def test_corner_slack_refuses_a_missing_corner():
    text = "\n".join(line for line in SLACK.splitlines() if not line.startswith("fast   hold"))
    with pytest.raises(flow.ReportError, match="fast hold"):
        flow.read_corner_slack(text)


def test_corner_slack_refuses_nan_and_text():
    with pytest.raises(flow.ReportError):
        flow.read_corner_slack(SLACK.replace("0.5145", "nan"))
    with pytest.raises(flow.ReportError):
        flow.read_corner_slack(SLACK.replace("0.5145", "INF"))
    with pytest.raises(flow.ReportError):
        flow.read_corner_slack(SLACK + "typical setup 40.0\n")
    with pytest.raises(flow.ReportError):
        flow.read_corner_slack(SLACK + "slow setup 12.0\n")
    with pytest.raises(flow.ReportError):
        flow.read_corner_slack("")


def test_stock_setup_known_answer_and_missing_line():
    assert flow.read_stock_setup(FINISH) == pytest.approx(34.71)
    with pytest.raises(flow.ReportError):
        flow.read_stock_setup(FINISH.replace("worst slack max", "worst slack"))
    with pytest.raises(flow.ReportError):
        flow.read_stock_setup(FINISH.replace("34.71", "nan"))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_drc_report_counts_violations():
    assert flow.read_drc_report(DRC) == 2
    assert flow.read_drc_report("") == 0


def test_drc_report_refuses_an_unknown_line():
    with pytest.raises(flow.ReportError):
        flow.read_drc_report(DRC + "  total 2\n")


def test_route_log_takes_the_last_count():
    assert flow.read_route_log(ROUTE_LOG) == 2
    with pytest.raises(flow.ReportError):
        flow.read_route_log("[INFO DRT-0198] Complete detail routing.\n")


# ------------------------------------------------------------------------------
# A whole run folder
# ------------------------------------------------------------------------------

def write_run(folder, slack=SLACK, finish=FINISH, drc=DRC, route=ROUTE_LOG):
    reports = folder / "reports" / "sky130hd" / "telcyc_ctrl" / "base"
    logs = folder / "logs" / "sky130hd" / "telcyc_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for path, text in ((reports / "6_corner_slack.rpt", slack), (reports / "6_finish.rpt", finish),
                       (reports / "5_route_drc.rpt", drc), (logs / "5_2_route.log", route)):
        if text is not None:
            path.write_text(text)


def test_read_flow_known_answer(tmp_path):
    write_run(tmp_path)
    setup, hold, violations, _ = flow.read_flow(tmp_path)
    assert setup == pytest.approx(34.7103)
    assert hold == pytest.approx(-0.1318)
    assert violations == 2


def test_read_flow_refuses_a_swapped_sign(tmp_path):
    write_run(tmp_path, slack=SLACK.replace("34.7103", "-34.7103"))
    with pytest.raises(flow.ReportError, match="disagrees"):
        flow.read_flow(tmp_path)


def test_read_flow_refuses_a_missing_report(tmp_path):
    write_run(tmp_path, slack=None)
    with pytest.raises(flow.ReportError, match="wrote no"):
        flow.read_flow(tmp_path)


def test_read_flow_refuses_counts_that_disagree(tmp_path):
    write_run(tmp_path, route=ROUTE_LOG.replace("= 2.", "= 0."))
    with pytest.raises(flow.ReportError, match="route log"):
        flow.read_flow(tmp_path)


# ------------------------------------------------------------------------------
# Controller bench log and record
# ------------------------------------------------------------------------------

LOG = """\
FAIL 1000: raw 000000 words 8000 8000: code 511, expected 512
UNKNOWN 62500: enables 00000 valid 0 raw xxxxxx code 000
UNKNOWN 125000: enables 00000 valid 0 raw xxxxxx code 000
checked 10 codes, 5 against their inputs (largest error 1), 2 marked frames spoiled
failures 1 unknown_outputs 2
DONE
"""


def test_bench_log_known_answer():
    assert bench.read_log(LOG) == (1, 2)


def test_bench_log_refuses_an_unfinished_run():
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.read_log(LOG.replace("DONE\n", ""))


def test_bench_log_refuses_counts_that_disagree():
    with pytest.raises(bench.BenchError, match="failure count"):
        bench.read_log(LOG.replace("failures 1", "failures 0"))
    with pytest.raises(bench.BenchError, match="unknown-output count"):
        bench.read_log(LOG.replace("unknown_outputs 2", "unknown_outputs 4"))


def test_record_known_answer():
    # no decisions give mid-scale; d1 = +1 alone adds 1 - w of path B
    record = "000000 8000 8000 512\n800000 8000 8000 768\n800000 8000 4000 896\n"
    assert bench.check_record(record) == (3, [])


def test_record_catches_a_doubled_and_a_swapped_code():
    checked, mismatches = bench.check_record("800000 8000 8000 1536\n400000 8000 8000 768\n")
    assert checked == 2
    assert len(mismatches) == 2


def test_record_refuses_malformed_lines():
    with pytest.raises(bench.BenchError):
        bench.check_record("")
    with pytest.raises(bench.BenchError):
        bench.check_record("000000 8000 8000\n")
    with pytest.raises(bench.BenchError):
        bench.check_record("000000 0000 8000 512\n")
    with pytest.raises(bench.BenchError):
        bench.check_record("c00000 8000 8000 512\n")

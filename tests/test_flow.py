from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases" / "flow"

LOCK_VCD = """$date today $end
$version Icarus Verilog $end
$timescale
	1ps
$end
$scope module tb $end
$var reg 1 ! clk $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 3 " word [2:0] $end
$var parameter 4 # ADDR $end
$var wire 1 $ slow $end
$upscope $end
$upscope $end
$enddefinitions $end
#1000
$dumpvars
0!
b001 "
b0101 #
x$
$end
#1500
1!
1$
#2000
0!
b100 "
#2500
1!
0$
#3000
0!
b101 "
#5000
$dumpoff
x!
bx "
x$
$end
#9000
1!
"""


@pytest.fixture
def lock_vcd(tmp_path):
    """A known dump, typed here and written for each test: no waveform is committed."""
    path = tmp_path / "lock.vcd"
    path.write_text(LOCK_VCD)
    return path


def test_corner_slacks_both_signs_both_corners():
    slacks = flow.corner_slacks(CASES / "corners.rpt")
    assert slacks == {("setup", "slow"): -1801.4, ("hold", "slow"): 12.3,
                      ("setup", "fast"): 40.5, ("hold", "fast"): -3.2}


@pytest.mark.parametrize("name", ["corners_missing.rpt", "corners_garbled.rpt", "absent.rpt"])
def test_corner_slacks_fail(name):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(CASES / name)


def test_corner_slacks_untimed(tmp_path):
    text = (CASES / "corners.rpt").read_text().replace("hold slack fast -3.2", "hold slack fast 1e30")
    (tmp_path / "c.rpt").write_text(text.replace("1e30", "1000000000000000019884624838656.0"))
    with pytest.raises(flow.ReportError, match="no hold path"):
        flow.corner_slacks(tmp_path / "c.rpt")


def test_finish_worst():
    assert flow.finish_worst(CASES / "finish.rpt") == -1801.4


@pytest.mark.parametrize("name", ["finish_missing.rpt", "finish_garbled.rpt", "absent.rpt"])
def test_finish_worst_fails(name):
    with pytest.raises(flow.ReportError):
        flow.finish_worst(CASES / name)


def test_route_violations_last_iteration():
    assert flow.route_violations(CASES / "route.log", CASES / "route_drc.rpt") == 2


@pytest.mark.parametrize("log, drc", [
    ("route_missing.log", "route_drc.rpt"), ("route_garbled.log", "route_drc.rpt"),
    ("absent.log", "route_drc.rpt"), ("route.log", "absent.rpt")])
def test_route_violations_fail(log, drc):
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / log, CASES / drc)


def test_route_violations_disagree(tmp_path):
    # one violation listed against two counted
    text = (CASES / "route_drc.rpt").read_text().split("violation type: Metal Spacing")[0]
    (tmp_path / "drc.rpt").write_text(text)
    with pytest.raises(flow.ReportError, match="1 violations listed"):
        flow.route_violations(CASES / "route.log", tmp_path / "drc.rpt")


def test_finish_metrics():
    metrics = flow.finish_metrics(CASES / "report.json")
    assert metrics["cells"] == 6210
    assert metrics["hold_ws"] == -3.2
    assert metrics["utilisation"] == pytest.approx(0.452)


@pytest.mark.parametrize("name", ["report_missing.json", "finish.rpt", "absent.json"])
def test_finish_metrics_fail(name):
    with pytest.raises(flow.ReportError):
        flow.finish_metrics(CASES / name)


def test_vcd_activity_known(lock_vcd):
    activity, span = flow.vcd_activity(lock_vcd, "tb.dut")
    assert span == 4000
    assert flow.timescale_s(lock_vcd) == 1e-12
    assert activity["clk"] == (4, 0.25)
    assert activity["word[0]"] == (2, 0.75)
    assert activity["word[1]"] == (0, 0.0)
    assert activity["word[2]"] == (1, 0.75)
    # x to 1 is no transition
    assert activity["slow"] == (1, 0.25)
    assert "ADDR" not in activity
    assert set(activity) == {"clk", "word[0]", "word[1]", "word[2]", "slow"}


def test_vcd_activity_fails(tmp_path, lock_vcd):
    with pytest.raises(flow.ReportError):
        flow.vcd_activity(lock_vcd, "tb.other")
    text = (lock_vcd).read_text().replace("b100 \"", "q100 \"")
    (tmp_path / "bad.vcd").write_text(text)
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.vcd_activity(tmp_path / "bad.vcd", "tb.dut")
    with pytest.raises(flow.ReportError):
        flow.vcd_activity(tmp_path / "absent.vcd", "tb.dut")


def test_activity_tcl(tmp_path):
    flow.activity_tcl({"a[1]": (8, 0.5)}, 4e-9, tmp_path / "a.tcl")
    # 8 transitions in 4000 ps
    assert "{a[1]} 2.000000e-03 0.500000" in (tmp_path / "a.tcl").read_text()


def test_power_report():
    power_mw, note = flow.power_report(CASES / "power.log")
    assert power_mw == pytest.approx(0.450)
    assert note[1] == "678" and note[2] == "678"


# a partial annotation (the flow's own partial log: 286 of 678), more annotated than there are,
# and none at all
@pytest.mark.parametrize("name", ["power_garbled.log", "power_unfinished.log", "absent.log",
                                  "power_partial.log", "power_over.log",
                                  "power_no_registers.log"])
def test_power_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.power_report(CASES / name)


def test_bench_prints_no_figure_without_reports(tmp_path, monkeypatch, capsys):
    # a flow that wrote nothing: the bench stops at the first report, before any figure
    monkeypatch.setattr(flow, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr("sys.argv", ["flow.py", str(tmp_path)])
    with pytest.raises(flow.ReportError):
        flow.main()
    assert " = " not in capsys.readouterr().out

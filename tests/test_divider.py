from pathlib import Path

import pytest

import divider

CASES = Path(__file__).parent / "cases" / "divider"
# the logs there are of three runs
PLAN = ((0, 3, 0), (3, 3, 95), (6, 2, 190))


def logs():
    return [(CASES / f"part{k}.log").read_text() for k in range(3)]


def parts(texts=None):
    return [divider.read_figures(text, f"part{k}") for k, text in enumerate(texts or logs())]


def test_schedule_of_the_runs():
    assert [divider.part_params(*p) for p in divider.PARTS] == [
        {"segment0": "0", "segments": "3", "from": "0", "stop": "99"},
        {"segment0": "3", "segments": "5", "from": "95", "stop": "163"}]
    assert [divider.part_params(*p) for p in PLAN][1:] == [
        {"segment0": "3", "segments": "3", "from": "95", "stop": "102"},
        {"segment0": "6", "segments": "2", "from": "190", "stop": "68"}]
    with pytest.raises(ValueError, match="after its restart"):
        divider.part_params(3, 3, 96)


def test_runs_join():
    result = divider.join(parts(), PLAN)
    assert result["clk_to_out_ps"] == pytest.approx((407.8 + 408.0 + 272.0) / 16, abs=1e-9)
    assert result["clk_to_out_max_ps"] == 68.3
    assert result["clk_to_out_min_ps"] == 67.5
    assert result["retime_delay_ps"] == 57.1
    assert result["retime_setup_ps"] == 113.5
    assert result["retime_hold_ps"] == 92.8
    assert result["replica_error_ps"] == 0.41
    assert result["divider_power_uw"] == 38.107
    assert (result["count_errors"], result["clk_sd_errors"], result["retime_errors"]) == (0, 0, 0)


def test_worst_in_either_order():
    forward, backward = parts(), parts()
    backward[1]["retime_setup_ps"], backward[2]["retime_setup_ps"] = 115.2, 113.5
    backward[1]["replica_error_ps"], backward[2]["replica_error_ps"] = 0.30, 0.41
    assert divider.join(forward, PLAN)["retime_setup_ps"] == divider.join(backward, PLAN)["retime_setup_ps"] == 113.5
    assert divider.join(forward, PLAN)["replica_error_ps"] == divider.join(backward, PLAN)["replica_error_ps"] == 0.41


def test_errors_add_and_drop_the_margins():
    texts = logs()
    texts[2] = texts[2].replace("retime_errors = 0", "retime_errors = 2")
    texts[1] = texts[1].replace("count_errors = 0", "count_errors = 1")
    result = divider.join(parts(texts), PLAN)
    assert (result["count_errors"], result["retime_errors"]) == (1, 2)
    assert "retime_setup_ps" not in result and "retime_delay_ps" not in result


def test_missing_run_or_figure_fails():
    with pytest.raises(ValueError, match="runs read"):
        divider.join(parts()[:2], PLAN)
    with pytest.raises(ValueError, match="runs read"):
        divider.join(parts())
    texts = logs()
    texts[1] = texts[1].replace("delay_sum_ps", "delay_total")
    with pytest.raises(ValueError, match="part 1: no delay_sum_ps"):
        divider.join(parts(texts), PLAN)
    texts = logs()
    texts[2] = texts[2].replace("retime_hold_ps = 92.8\n", "")
    with pytest.raises(ValueError, match="part 2: no retime_hold_ps"):
        divider.join(parts(texts), PLAN)


def test_garbled_run_fails():
    texts = logs()
    texts[0] += "count_errors = 0\n"
    with pytest.raises(ValueError, match="twice"):
        parts(texts)
    texts = logs()
    texts[1] = texts[1].replace("count_errors = 0", "count_errors = -1")
    with pytest.raises(ValueError, match="not counts"):
        divider.join(parts(texts), PLAN)
    texts = logs()
    texts[2] = texts[2].replace("delay_count = 4.000000000e+00", "delay_count = 3.000000000e+00")
    with pytest.raises(ValueError, match="edges timed"):
        divider.join(parts(texts), PLAN)


def test_power_from_the_first_run_alone():
    texts = logs()
    texts[1] += "divider_power_uw = 38.1\nretime_power_uw = 4.5\n"
    with pytest.raises(ValueError, match="power"):
        divider.join(parts(texts), PLAN)
    texts = logs()
    texts[0] = texts[0].replace("divider_power_uw = 38.107\n", "")
    with pytest.raises(ValueError, match="power"):
        divider.join(parts(texts), PLAN)


def test_plan_with_a_gap_fails():
    with pytest.raises(ValueError, match="cover"):
        divider.join(parts(), ((0, 3, 0), (4, 2, 95), (6, 2, 190)))

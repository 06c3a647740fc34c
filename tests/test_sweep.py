import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import plots  # noqa: E402
import sweep  # noqa: E402


@pytest.mark.parametrize("f3db, verdict", [
    (1.000, "inside"),
    (0.97, "inside"),
    (1.03, "inside"),
    (0.9603, "1.0 % below"),
    (1.0403, "1.0 % above"),
    (0.485, "50.0 % below"),
])
def test_window_verdict(f3db, verdict):
    assert sweep.window_verdict(f3db) == verdict


def test_figures_read_from_a_command_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model bench\nf3db_mhz = 0.95823\ntransistor_f3db_mhz = 0.96022\nim3_dbc = -80.48\nnot = a number\n")
    assert sweep.figures(log) == {"f3db_mhz": 0.95823, "transistor_f3db_mhz": 0.96022, "im3_dbc": -80.48}


def test_missing_log_gives_no_figures(tmp_path):
    assert sweep.figures(tmp_path / "missing.log") == {}


def test_header_values_take_the_last_definition(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param vdd=1.62\n.temp -40\n")
    assert sweep.header_value(header, r"^\.param vdd=([-\d.eE+]+)") == 1.62
    assert sweep.header_value(header, r"^\.temp ([-\d.eE+]+)") == -40


@pytest.mark.parametrize("text", ["* no corner here\n", ".param vdd=\n"])
def test_header_without_the_value_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(sweep.SweepError, match="no match"):
        sweep.header_value(header, r"^\.param vdd=([-\d.eE+]+)")


def test_failed_box_run_is_recorded(tmp_path):
    run = tmp_path / "spec" / "model" / "fast_temp_-40.0_vdd_1.98"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(".temp -40\n.param vdd=1.98\n")
    (run / "command.log").write_text("model: open-loop fit of the ota misses a point by 12.0 %\n")
    (point,) = sweep.box_points(tmp_path)
    assert point["model"] is None
    assert "misses a point" in point["failure"]
    assert (point["corner"], point["vdd"], point["temp"]) == ("fast", 1.98, -40)


def test_swing_model_grows_12_db_a_doubling(tmp_path):
    for scale, value in ((1, -75.0), (2, -47.1)):
        run = tmp_path / "spec" / "im3" / f"slow_tone_scale_{scale}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f".temp -40\n.param tone_scale=1\n.param tone_scale={scale}\n")
        (run / "post.log").write_text(f"im3_dbc = {value}\nim3_2m_dbc = {value - 1}\n")
    low, high = sweep.swing_points(tmp_path, {-40: -79.7})
    assert (low["vppd"], high["vppd"]) == (0.5, 1.0)
    assert (low["transistors"], high["transistors"]) == (-75.0, -47.1)
    assert (low["transistors_2m"], high["transistors_2m"]) == (-76.0, -48.1)
    assert high["model"] - low["model"] == pytest.approx(12.04, abs=0.01)


def test_swing_points_sort_by_temperature_then_level(tmp_path):
    for name, temp, scale in (("a", 85, 1), ("b", -40, 2), ("c", -40, 1)):
        run = tmp_path / "spec" / "im3" / name
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f".temp {temp}\n.param tone_scale={scale}\n")
        (run / "post.log").write_text("im3_dbc = -70\n")
    points = sweep.swing_points(tmp_path, {-40: -79.7})
    assert [(p["temp"], p["vppd"]) for p in points] == [(-40, 0.5), (-40, 1.0), (85, 0.5)]
    assert points[2]["model"] is None


def test_swing_run_without_its_temperature_fails(tmp_path):
    run = tmp_path / "spec" / "im3" / "slow"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(".param tone_scale=1\n")
    (run / "post.log").write_text("im3_dbc = -70\n")
    with pytest.raises(sweep.SweepError, match="no match"):
        sweep.swing_points(tmp_path, {})


def test_plot_columns_refuse_garbled_records(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(20), np.arange(20) * 2.0]))
    frequency, value = plots.columns(good)
    assert value[3] == 6.0
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.columns(bad)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(plots.PlotError, match="too few rows"):
        plots.columns(short)


@pytest.mark.parametrize("f3db, verdict", [
    (2.000, "inside"),
    (1.94, "inside"),
    (1.9012, "2.0 % below"),
    (2.1218, "3.0 % above"),
])
def test_window_verdict_of_the_2mhz_range(f3db, verdict):
    assert sweep.window_verdict(f3db, sweep.WINDOW_2M_MHZ) == verdict


def test_range_points_are_keyed_by_corner_supply_and_temperature(tmp_path):
    for name, vdd, temp, f3db in (("slow_temp_85.0_vdd_1.62", 1.62, 85, 1.9871), ("slow_temp_-40.0_vdd_1.98", 1.98, -40, 2.0123)):
        run = tmp_path / "spec" / "ac" / name
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f".temp {temp}\n.param vdd={vdd}\n")
        (run / "command.log").write_text(f"code = 7\nf3db_2m_mhz = {f3db}\n")
    points = sweep.range_points(tmp_path)
    assert points[("slow", 1.62, 85)]["f3db_2m"] == 1.9871
    assert points[("slow", 1.98, -40)]["f3db_2m"] == 2.0123
    assert points[("slow", 1.98, -40)]["code_2m"] == 7


def test_range_point_without_its_header_fails(tmp_path):
    run = tmp_path / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("f3db_2m_mhz = 2.0\n")
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.range_points(tmp_path)

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import command_bench as command  # noqa: E402
from command_bench import BenchError  # noqa: E402

# a stand-in for ngspice that answers each deck by its name, as FAKE_<DECK> says
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
deck = sys.argv[-1].removesuffix(".sp")
text = open(sys.argv[-1]).read()
if deck != "tuner":
    assert "set code = " + os.environ.get("FAKE_CODE", "") in text, "no code in the channel deck"
    lost = os.environ.get("FAKE_LOST", "")
    if lost == "both" or lost == "source" and "set homotopy = ( 1 0 1 0 1u 0 )" in text:
        print("Warning: source stepping failed")
        print("Error: The operating point could not be simulated successfully.")
        sys.exit(int(os.environ.get("FAKE_LOST_EXIT", "0")))
sys.stdout.write(os.environ.get("FAKE_" + deck.upper(), "").replace("|", "\\n"))
sys.exit(int(os.environ.get("FAKE_EXIT_" + deck.upper(), "0")))
"""

AC_FIGURES = ["f3db_mhz", "gain_dc_db", "attenuation_2mhz_db", "attenuation_3mhz_db", "attenuation_4mhz_db",
              "zin_100khz_kohm", "zin_1mhz_kohm", "f3db_2m_mhz", "gain_dc_2m_db", "attenuation_2m_4mhz_db",
              "attenuation_2m_6mhz_db", "attenuation_2m_8mhz_db", "f3db_cold_mhz", "f3db_hot_mhz", "f3db_2m_cold_mhz",
              "f3db_2m_hot_mhz", "f3db_drift_min_mhz", "f3db_drift_max_mhz", "f3db_2m_drift_min_mhz",
              "f3db_2m_drift_max_mhz"]


# figures

def test_figures_are_read_by_name():
    text = "noise\nswitch_ohm = 34.26\nstage1.xr1a = 2.95E+03\nota_ugf_hz = 5.55066E+07\n"
    figures = command.read_figures(text, "deck")
    assert figures == {"switch_ohm": 34.26, "stage1.xr1a": 2950.0, "ota_ugf_hz": 5.55066e7}
    assert command.require(figures, ["ota_ugf_hz", "switch_ohm"], "deck") == [5.55066e7, 34.26]


def test_missing_figure_fails():
    figures = command.read_figures("switch_ohm = 34\n", "mux.sp")
    with pytest.raises(BenchError, match="mux.sp: no value for ota_ugf_hz"):
        command.require(figures, ["switch_ohm", "ota_ugf_hz"], "mux.sp")


def test_garbled_value_is_not_read():
    assert command.read_figures("switch_ohm = 3x4\nf3db_mhz = \n", "deck") == {}


def test_infinite_value_fails():
    with pytest.raises(BenchError, match="ota_gain_db is not finite"):
        command.read_figures("ota_gain_db = 1e999\n", "deck")


def test_echoed_figures_of_the_ac_deck():
    assert command.echoed_figures(command.deck_lines(ROOT / "bench" / "ac.sp")) == AC_FIGURES


def test_echoed_figures_of_the_noise_deck():
    names = command.echoed_figures(command.deck_lines(ROOT / "bench" / "noise.sp"))
    assert names == ["vn_in_uv", "vn_out_uv", "vn_in_2m_uv", "vn_out_2m_uv"]


def test_echo_that_is_no_figure_is_not_listed():
    lines = ['echo "error: calibration not done"', 'echo "code = $code"', '  echo "f3db_mhz = $&f3db_mhz"',
             'echo "attenuation_{$frequency}mhz_db = $&attenuation"']
    assert command.echoed_figures(lines) == ["code", "f3db_mhz"]


# decks

def test_project_includes_are_read_in_with_the_root():
    lines = list(command.expanded(["title", ".include bench/calibration.spice", "r1 a 0 1k"]))
    assert lines[0] == "title" and lines[-1] == "r1 a 0 1k"
    assert any(f'simulation="{ROOT}/build/cosim/kasbb_cosim.so"' in line for line in lines)
    assert not any("$ROOT" in line or ".include bench/" in line for line in lines)


def test_missing_include_fails():
    with pytest.raises(BenchError, match="cannot read .*nothing_here.spice"):
        list(command.expanded([".include bench/nothing_here.spice"]))


def test_code_goes_to_the_head_of_the_control_section(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    target = command.write_deck(source, tmp_path / "out.sp", "/run/header.spice", "/run/cells.spice",
                                control=["set code = 23"])
    assert target.read_text().splitlines() == ["title", ".include /run/header.spice", ".include /run/cells.spice",
                                               "r1 a 0 1k", ".control", "set code = 23", "op", ".endc", ".end"]


@pytest.mark.parametrize("body", ["r1 a 0 1k\n.end\n", ".control\nop\n.endc\n.control\nop\n.endc\n"])
def test_deck_without_exactly_one_control_section_fails(tmp_path, body):
    source = tmp_path / "deck.sp"
    source.write_text("title\n" + body)
    with pytest.raises(BenchError, match="expected one .control line"):
        command.write_deck(source, tmp_path / "out.sp", "h", "n", control=["set code = 1"])


def test_missing_or_empty_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        command.write_deck(tmp_path / "none.sp", tmp_path / "out.sp", "h", "n")
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(BenchError, match="is empty"):
        command.write_deck(tmp_path / "empty.sp", tmp_path / "out.sp", "h", "n")


def first_instance(path):
    depth = 0
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        depth += (word == ".subckt") - (word == ".ends")
        if depth == 0 and word.startswith("x"):
            return line


@pytest.mark.parametrize("deck", ["bench/ac.sp", "bench/noise.sp", "model/decks/channel.sp"])
def test_channel_deck_places_the_tuner_first_as_the_tuner_deck_does(tmp_path, deck):
    tuner = command.write_deck(command.TUNER_DECK, tmp_path / "tuner.sp", "h", "n")
    channel = command.write_deck(ROOT / deck, tmp_path / "channel.sp", "h", "n", control=["set code = 5"])
    assert first_instance(channel) == first_instance(tuner)
    assert first_instance(tuner).split()[-1] == "kasbb_tune"
    text = channel.read_text()
    assert text.index("\nxtune ") < text.index("\nxdut ")
    assert "d_cosim" not in text


# logs and codes

@pytest.mark.parametrize("line", [
    "Error: no such vector gain",
    " meas ac f3db when drop=-3.000000e+00 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "error: calibration not done at the end of the transient",
    "Warning: singular matrix:  check node xdut.s1p",
])
def test_fatal_log_lines_are_found(line):
    assert command.log_faults(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n") == [line.strip()]


def test_clean_log_has_no_fault():
    text = "Note: Starting source stepping\nWarning: Dynamic gmin stepping failed\nf3db = 1.0e+06\n"
    assert command.log_faults(text) == []


@pytest.mark.parametrize("value, code", [(23.0, 23), (0.0, 0), (63.0, 63)])
def test_tuned_code_is_read(value, code):
    assert command.tuned_code({"code": value}, "tuner.sp") == code


@pytest.mark.parametrize("figures, message", [
    ({}, "not calibrated"),
    ({"code": 64.0}, "not an integer from 0 to 63"),
    ({"code": -1.0}, "not an integer from 0 to 63"),
    ({"code": 23.5}, "not an integer from 0 to 63"),
])
def test_bad_tuned_code_fails(figures, message):
    with pytest.raises(BenchError, match=message):
        command.tuned_code(figures, "tuner.sp")


# runs through a stand-in for ngspice

@pytest.fixture
def fake(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    base = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF", "FAKE"))}
    return dict(base, PATH=f"{folder}:{os.environ['PATH']}", SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))


def run_tuned(environment, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "tuned.py"), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


NOISE_OUT = "vn_in_uv = 30.25|vn_out_uv = 114.5|vn_in_2m_uv = 42.28|vn_out_2m_uv = 162.9|"


def test_tuned_prints_the_code_and_every_figure(fake):
    fake |= {"FAKE_TUNER": "code = 41|code_margin_lsb = 22|", "FAKE_CODE": "41",
             "FAKE_NOISE": "vn_in_uv          =  3.0e+01|" + NOISE_OUT}
    result = run_tuned(fake, "noise")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["code = 41", "vn_in_uv = 30.25", "vn_out_uv = 114.5",
                                          "vn_in_2m_uv = 42.28", "vn_out_2m_uv = 162.9"]
    run = Path(fake["SIGNOFF_DIR"])
    assert (run / "tuner.log").is_file() and (run / "noise.log").is_file()


@pytest.mark.parametrize("changes, message", [
    ({"FAKE_TUNER": "error: calibration not done at the end of the transient|"}, "tuner.sp: error: calibration"),
    ({"FAKE_TUNER": "code_margin_lsb = 22|"}, "no value for code"),
    ({"FAKE_TUNER": "code = 70|"}, "not an integer from 0 to 63"),
    ({"FAKE_EXIT_TUNER": "1"}, "ngspice exited with 1"),
    ({"FAKE_NOISE": NOISE_OUT.replace("vn_in_2m_uv = 42.28|", "")}, "no value for vn_in_2m_uv"),
    ({"FAKE_NOISE": NOISE_OUT + " meas noise x when y=1 fall=1 failed!|"}, "failed!"),
    ({"FAKE_NOISE": NOISE_OUT + "Error: no such vector inoise_total|"}, "no such vector"),
    ({"FAKE_EXIT_NOISE": "2"}, "ngspice exited with 2"),
])
def test_tuned_fails_on_a_bad_run(fake, changes, message):
    fake |= {"FAKE_TUNER": "code = 41|", "FAKE_CODE": "41", "FAKE_NOISE": NOISE_OUT} | changes
    result = run_tuned(fake, "noise")
    assert result.returncode != 0
    assert message in result.stderr
    assert "vn_in_uv" not in result.stdout


@pytest.mark.parametrize("arguments, message", [
    ((), "usage"),
    (("ac", "noise"), "usage"),
    (("../ac",), "usage"),
    (("nothing_here",), "no channel deck"),
])
def test_tuned_refuses_a_bad_deck_name(fake, arguments, message):
    result = run_tuned(fake, *arguments)
    assert result.returncode != 0
    assert message in result.stderr


def test_tuned_without_signoff_environment_fails(fake):
    environment = {key: value for key, value in fake.items() if not key.startswith("SIGNOFF")}
    result = run_tuned(environment, "ac")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_tuned_with_empty_netlist_fails(fake):
    Path(fake["SIGNOFF_NETLIST"]).write_text("")
    result = run_tuned(fake, "ac")
    assert result.returncode != 0
    assert "missing or empty" in result.stderr


@pytest.mark.parametrize("exit_code", ["0", "1"])
def test_deck_that_loses_an_operating_point_runs_again_with_gmin_stepping(fake, exit_code):
    fake |= {"FAKE_TUNER": "code = 41|", "FAKE_CODE": "41", "FAKE_NOISE": NOISE_OUT, "FAKE_LOST": "source",
             "FAKE_LOST_EXIT": exit_code}
    result = run_tuned(fake, "noise")
    assert result.returncode == 0, result.stderr
    assert f"runs again with optran {command.GMIN_STEPPING}" in result.stderr
    assert result.stdout.splitlines()[1:] == ["vn_in_uv = 30.25", "vn_out_uv = 114.5", "vn_in_2m_uv = 42.28",
                                              "vn_out_2m_uv = 162.9"]
    run = Path(fake["SIGNOFF_DIR"])
    assert "could not be simulated" in (run / "noise.lost1.log").read_text()
    assert f"set homotopy = ( {command.GMIN_STEPPING} )" in (run / "noise.sp").read_text()


def test_deck_that_loses_it_both_ways_fails(fake):
    fake |= {"FAKE_TUNER": "code = 41|", "FAKE_CODE": "41", "FAKE_NOISE": NOISE_OUT, "FAKE_LOST": "both"}
    result = run_tuned(fake, "noise")
    assert result.returncode != 0
    assert "an operating point was lost" in result.stderr
    assert "vn_in_uv" not in result.stdout


def test_other_faults_get_no_second_run(fake):
    fake |= {"FAKE_TUNER": "code = 41|", "FAKE_CODE": "41", "FAKE_NOISE": NOISE_OUT + "Error: no such vector x|"}
    result = run_tuned(fake, "noise")
    assert result.returncode != 0
    assert "runs again" not in result.stderr
    assert not (Path(fake["SIGNOFF_DIR"]) / "noise.lost1.log").exists()

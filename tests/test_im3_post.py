import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "im3_post.py"

spec = importlib.util.spec_from_file_location("im3_post", SCRIPT)
im3_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(im3_post)

STEP = 100e-9
SETTLING = 10e-6
STOP_2M = SETTLING + 50e-6


def two_tone(components, offset=0.0, start=0.0, step=STEP, stop=SETTLING + 100e-6):
    time = start + step * np.arange(int(round((stop - start) / step)) + 1)
    value = np.full_like(time, offset)
    for index, (frequency, amplitude) in enumerate(components):
        value += amplitude * np.sin(2 * np.pi * frequency * time + 0.7 * index)
    return time, value


def standard(tone_100=0.25, tone_110=0.25, product_90=2.5e-3, product_120=0.25e-3):
    return [(100e3, tone_100), (110e3, tone_110), (90e3, product_90), (120e3, product_120)]


def standard_2m(tone_200=0.25, tone_220=0.25, product_180=2.5e-3, product_240=0.25e-3):
    return [(200e3, tone_200), (220e3, tone_220), (180e3, product_180), (240e3, product_240)]


def write_record(path, time, value):
    # same layout as ngspice wrdata
    with open(path, "w") as handle:
        for point in zip(time, value):
            handle.write(" % e % e \n" % point)
    return path


def expected_dbc(product, tone):
    return 20 * math.log10(product / tone)


# known answers

def test_known_products(tmp_path):
    path = write_record(tmp_path / "im3.txt", *two_tone(standard()))
    tones, products, result = im3_post.measure(path)
    assert tones == pytest.approx([0.25, 0.25], rel=1e-4)
    assert products == pytest.approx([2.5e-3, 0.25e-3], rel=1e-3)
    assert result == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("product_90, product_120", [(2.5e-3, 0.25e-3), (0.25e-3, 2.5e-3)])
def test_worst_product_either_side(tmp_path, product_90, product_120):
    record = two_tone(standard(product_90=product_90, product_120=product_120))
    path = write_record(tmp_path / "im3.txt", *record)
    assert im3_post.measure(path)[2] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("tone_100, tone_110", [(0.25, 0.2), (0.2, 0.25)])
def test_weaker_tone_is_reference(tmp_path, tone_100, tone_110):
    record = two_tone(standard(tone_100=tone_100, tone_110=tone_110, product_90=0.25e-3, product_120=0.1e-3))
    path = write_record(tmp_path / "im3.txt", *record)
    assert im3_post.measure(path)[2] == pytest.approx(expected_dbc(0.25e-3, 0.2), abs=0.1)


def test_settling_and_offset_ignored(tmp_path):
    clean = im3_post.measure(write_record(tmp_path / "clean.txt", *two_tone(standard())))[2]

    time, value = two_tone(standard(), offset=0.05)
    settling = time < SETTLING
    value[settling] += 0.4 * np.sin(2 * np.pi * 37e3 * time[settling]) + 0.3 * np.exp(-time[settling] / 1e-6)
    result = im3_post.measure(write_record(tmp_path / "settling.txt", time, value))[2]
    assert result == pytest.approx(clean, abs=0.01)


def test_direct_dft_agrees(tmp_path):
    time, value = two_tone(standard())
    samples = im3_post.last_period(time, value)
    window = time[-len(samples):]
    direct = [2 * abs(np.sum(samples * np.exp(-2j * np.pi * frequency * window))) / len(samples)
              for frequency in (90e3, 120e3)]
    assert im3_post.amplitudes(samples, (90e3, 120e3)) == pytest.approx(direct, rel=1e-9)


# wrong stimulus

@pytest.mark.parametrize("level", [0.125, 0.4])
def test_wrong_tone_level(tmp_path, level):
    path = write_record(tmp_path / "im3.txt", *two_tone(standard(tone_110=level)))
    with pytest.raises(im3_post.RecordError, match="drive level"):
        im3_post.measure(path)


def test_swapped_frequencies(tmp_path):
    components = [(90e3, 0.25), (120e3, 0.25), (100e3, 2.5e-3), (110e3, 0.25e-3)]
    path = write_record(tmp_path / "im3.txt", *two_tone(components))
    with pytest.raises(im3_post.RecordError, match="drive level"):
        im3_post.measure(path)


# broken records

def break_missing(path, lines):
    pass


def break_empty(path, lines):
    path.write_text("")


def break_short(path, lines):
    path.write_text("".join(lines[:600]))


def break_cut_line(path, lines):
    path.write_text("".join(lines[:-1]) + lines[-1][:8])


def break_garbled(path, lines):
    lines[500] = " 5.000000e-05 abc \n"
    path.write_text("".join(lines))


def break_single_column(path, lines):
    path.write_text("".join(line.split()[0] + "\n" for line in lines))


def break_nonuniform(path, lines):
    time, value = two_tone(standard())
    time = time + 0.3 * STEP * np.sin(np.arange(len(time)))
    write_record(path, time, value)


def break_nan(path, lines):
    lines[700] = " 7.000000e-05 nan \n"
    path.write_text("".join(lines))


def break_repeated_time(path, lines):
    lines[300] = lines[299]
    path.write_text("".join(lines))


def break_coarse_step(path, lines):
    write_record(path, *two_tone(standard(), step=1e-6))


def break_odd_step(path, lines):
    write_record(path, *two_tone(standard(), step=0.3e-6 / 1.001))


@pytest.mark.parametrize("damage, message", [
    (break_missing, "cannot read"),
    (break_empty, "too few"),
    (break_short, "last 100 us"),
    (break_cut_line, "column"),
    (break_garbled, "not a number"),
    (break_single_column, "column"),
    (break_nonuniform, "linearize"),
    (break_nan, "non-finite"),
    (break_repeated_time, "does not increase"),
    (break_coarse_step, "samples per period"),
    (break_odd_step, "does not divide"),
])
def test_broken_record(tmp_path, damage, message):
    good = write_record(tmp_path / "good.txt", *two_tone(standard()))
    path = tmp_path / "im3.txt"
    damage(path, good.read_text().splitlines(keepends=True))
    with pytest.raises(im3_post.RecordError, match=message):
        im3_post.measure(path)


# command line

def run_script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figure_lines(stdout, name="im3_dbc"):
    return [line for line in stdout.splitlines() if line.split("=")[0].strip() == name]


def figure(stdout, name):
    lines = figure_lines(stdout, name)
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def write_both(folder, one_mhz=None, two_mhz=None):
    write_record(folder / "im3.txt", *two_tone(one_mhz or standard()))
    write_record(folder / "im3_2m.txt", *two_tone(two_mhz or standard_2m(), stop=STOP_2M))


def test_script_prints_figure(tmp_path):
    write_both(tmp_path, two_mhz=standard_2m(product_180=5e-3, product_240=0.5e-3))
    completed = run_script(tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert figure(completed.stdout, "im3_dbc") == pytest.approx(-40.0, abs=0.1)
    assert figure(completed.stdout, "im3_2m_dbc") == pytest.approx(expected_dbc(5e-3, 0.25), abs=0.1)
    assert "mV" in completed.stdout and "(120 kHz)" in completed.stdout and "(240 kHz)" in completed.stdout


def test_script_fails_on_garbled_record(tmp_path):
    write_both(tmp_path)
    lines = write_record(tmp_path / "good.txt", *two_tone(standard())).read_text().splitlines(keepends=True)
    break_garbled(tmp_path / "im3.txt", lines)
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    assert not figure_lines(completed.stdout)
    assert "not a number" in completed.stderr


def test_script_without_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert not figure_lines(completed.stdout)
    assert "SIGNOFF_DIR" in completed.stderr


def test_scaled_tones_are_expected_at_the_scaled_level(tmp_path):
    path = write_record(tmp_path / "double.txt", *two_tone(standard(tone_100=0.5, tone_110=0.5)))
    assert im3_post.measure(path, tone_peak=0.5)[2] == pytest.approx(20 * math.log10(2.5e-3 / 0.5), abs=0.1)
    with pytest.raises(im3_post.RecordError, match="drive level"):
        im3_post.measure(path)


@pytest.mark.parametrize("text, scale", [(None, 1.0), ("2", 2.0), ("1.5", 1.5)])
def test_tone_scale_from_the_environment(text, scale):
    environment = {} if text is None else {"SIGNOFF_TONE_SCALE": text}
    assert im3_post.tone_scale(environment) == scale


@pytest.mark.parametrize("text", ["two", "", "-1", "0"])
def test_garbled_tone_scale_fails(text):
    with pytest.raises(im3_post.RecordError, match="SIGNOFF_TONE_SCALE"):
        im3_post.tone_scale({"SIGNOFF_TONE_SCALE": text})


# 2 mhz range, 200 and 220 khz over a 50 us period

def measure_2m(path, **keywords):
    return im3_post.measure(path, tone_set=im3_post.TWO_MHZ, **keywords)


def test_2m_known_products(tmp_path):
    path = write_record(tmp_path / "im3_2m.txt", *two_tone(standard_2m(), stop=STOP_2M))
    tones, products, result = measure_2m(path)
    assert tones == pytest.approx([0.25, 0.25], rel=1e-4)
    assert products == pytest.approx([2.5e-3, 0.25e-3], rel=1e-3)
    assert result == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("product_180, product_240, worst", [
    (5e-3, 0.1e-3, 5e-3), (0.1e-3, 5e-3, 5e-3), (1.25e-3, 0.4e-3, 1.25e-3), (0.4e-3, 1.25e-3, 1.25e-3)])
def test_2m_worst_product_either_side(tmp_path, product_180, product_240, worst):
    record = two_tone(standard_2m(product_180=product_180, product_240=product_240), stop=STOP_2M)
    path = write_record(tmp_path / "im3_2m.txt", *record)
    assert measure_2m(path)[2] == pytest.approx(expected_dbc(worst, 0.25), abs=0.05)


@pytest.mark.parametrize("tone_200, tone_220", [(0.25, 0.22), (0.22, 0.25)])
def test_2m_weaker_tone_is_reference(tmp_path, tone_200, tone_220):
    components = standard_2m(tone_200=tone_200, tone_220=tone_220, product_180=0.5e-3, product_240=0.2e-3)
    path = write_record(tmp_path / "im3_2m.txt", *two_tone(components, stop=STOP_2M))
    assert measure_2m(path)[2] == pytest.approx(expected_dbc(0.5e-3, 0.22), abs=0.05)


def test_2m_other_products_ignored(tmp_path):
    # fifth-order products and bins of the 1 mhz tone set lie beside the 2 mhz products
    components = standard_2m() + [(160e3, 20e-3), (260e3, 20e-3), (100e3, 20e-3), (120e3, 20e-3)]
    path = write_record(tmp_path / "im3_2m.txt", *two_tone(components, stop=STOP_2M))
    assert measure_2m(path)[2] == pytest.approx(-40.0, abs=0.1)


def test_2m_settling_ignored(tmp_path):
    time, value = two_tone(standard_2m(), offset=-0.03, stop=STOP_2M)
    settling = time < SETTLING
    value[settling] += 0.5 * np.exp(-time[settling] / 2e-6)
    path = write_record(tmp_path / "im3_2m.txt", time, value)
    assert measure_2m(path)[2] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("level", [0.125, 0.5])
def test_2m_wrong_tone_level(tmp_path, level):
    path = write_record(tmp_path / "im3_2m.txt", *two_tone(standard_2m(tone_200=level), stop=STOP_2M))
    with pytest.raises(im3_post.RecordError, match="200 kHz.*drive level"):
        measure_2m(path)


def test_1m_record_read_as_2m_fails(tmp_path):
    path = write_record(tmp_path / "im3.txt", *two_tone(standard()))
    with pytest.raises(im3_post.RecordError, match="drive level"):
        measure_2m(path)


def test_2m_record_read_as_1m_fails(tmp_path):
    path = write_record(tmp_path / "im3_2m.txt", *two_tone(standard_2m(), stop=SETTLING + 100e-6))
    with pytest.raises(im3_post.RecordError, match="drive level"):
        im3_post.measure(path)


@pytest.mark.parametrize("stop, step, message", [
    (45e-6, STEP, "last 50 us"),
    (STOP_2M, 0.13e-6, "does not divide"),
    (STOP_2M, 250e-9, "samples per period"),
])
def test_2m_unusable_record(tmp_path, stop, step, message):
    path = write_record(tmp_path / "im3_2m.txt", *two_tone(standard_2m(), step=step, stop=stop))
    with pytest.raises(im3_post.RecordError, match=message):
        measure_2m(path)


def break_nan_2m(path, lines):
    lines[400] = " 4.000000e-05 nan \n"
    path.write_text("".join(lines))


@pytest.mark.parametrize("damage, message", [
    (break_missing, "cannot read"),
    (break_empty, "too few"),
    (break_cut_line, "column"),
    (break_garbled, "not a number"),
    (break_nan_2m, "non-finite"),
    (break_repeated_time, "does not increase"),
])
def test_2m_broken_record(tmp_path, damage, message):
    good = write_record(tmp_path / "good.txt", *two_tone(standard_2m(), stop=STOP_2M))
    path = tmp_path / "im3_2m.txt"
    damage(path, good.read_text().splitlines(keepends=True))
    with pytest.raises(im3_post.RecordError, match=message):
        measure_2m(path)


def test_script_fails_without_2m_record(tmp_path):
    write_record(tmp_path / "im3.txt", *two_tone(standard()))
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    assert not figure_lines(completed.stdout, "im3_2m_dbc")
    assert "im3_2m.txt" in completed.stderr and "cannot read" in completed.stderr


def test_script_fails_on_garbled_2m_record(tmp_path):
    write_both(tmp_path)
    lines = (tmp_path / "im3_2m.txt").read_text().splitlines(keepends=True)
    break_garbled(tmp_path / "im3_2m.txt", lines)
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    assert not figure_lines(completed.stdout, "im3_2m_dbc")
    assert "not a number" in completed.stderr


def test_script_fails_on_2m_tone_level(tmp_path):
    write_both(tmp_path, two_mhz=standard_2m(tone_220=0.125))
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    assert not figure_lines(completed.stdout, "im3_2m_dbc")
    assert "220 kHz" in completed.stderr


def test_script_fails_without_1m_record(tmp_path):
    write_record(tmp_path / "im3_2m.txt", *two_tone(standard_2m(), stop=STOP_2M))
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    assert not figure_lines(completed.stdout, "im3_dbc")
    assert "im3.txt" in completed.stderr

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import kasbb_model as model  # noqa: E402
from kasbb_model import Channel, ModelError, Ota, Stage  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def ideal_stage(f0, q, gain):
    r1, r2, r3, c1, c2 = model.butterworth_stage(f0, q, gain)
    return Stage(r1=r1, r2=r2, r3=r3, c1=c1, c2=c2, c_inner=0.0, ota=model.ideal_ota())


def single_pole_ota(gain_dc, pole1_hz=1e15):
    return Ota(gain_dc=gain_dc, pole1_hz=pole1_hz, pole2_hz=1e16, zero_hz=1e16, noise_white=0.0,
               noise_corner_hz=0.0)


# response

def test_plan_table_gives_butterworth_corner():
    channel = Channel(ideal_stage(1e6, 0.5412, 4), ideal_stage(1e6, 1.3066, 1))
    assert channel.f3db() == pytest.approx(1e6, rel=1e-3)


def test_plan_table_values_give_their_own_corner():
    # the plan's table, stage 1 then stage 2, at 0.960 mhz
    stage1 = Stage(r1=3.0e3, r2=12e3, r3=2.4e3, c1=74.8e-12, c2=12.8e-12, c_inner=0.0, ota=model.ideal_ota())
    stage2 = Stage(r1=12e3, r2=12e3, r3=6.0e3, c1=72.2e-12, c2=5.29e-12, c_inner=0.0, ota=model.ideal_ota())
    assert Channel(stage1, stage2).f3db() == pytest.approx(0.960e6, rel=5e-3)


def test_mismatched_q_moves_the_corner():
    flat = Channel(ideal_stage(1e6, 0.5412, 4), ideal_stage(1e6, 1.3066, 1)).f3db()
    swapped = Channel(ideal_stage(1e6, 1.3066, 4), ideal_stage(1e6, 0.5412, 1)).f3db()
    assert flat == pytest.approx(swapped, rel=1e-6)
    low_q = Channel(ideal_stage(1e6, 0.5412, 4), ideal_stage(1e6, 0.5412, 1)).f3db()
    assert low_q < 0.8e6


def test_ideal_stage_dc_gain_and_sign():
    stage = ideal_stage(1e6, 0.5412, 4)
    assert model.evaluate(stage.response(), np.array([2j * math.pi * 10.0]))[0].real == pytest.approx(-4, rel=1e-6)


@pytest.mark.parametrize("gain_dc", [20.0, 100.0, 1000.0])
def test_finite_gain_dc_against_closed_form(gain_dc):
    stage = Stage(r1=3e3, r2=12e3, r3=2.4e3, c1=75e-12, c2=12.8e-12, c_inner=0.0, ota=single_pole_ota(gain_dc))
    closed = -(12e3 / 3e3) / (1 + (1 + 12e3 / 3e3) / gain_dc)
    value = model.evaluate(stage.response(), np.array([2j * math.pi * 1.0]))[0]
    assert value.real == pytest.approx(closed, rel=1e-6)


def nodal_solution(stage, frequency, gain):
    # x, n and the output from the node equations, input at 1 V
    w = 2j * math.pi * frequency
    g1, g2, g3 = 1 / stage.r1, 1 / stage.r2, 1 / stage.r3
    matrix = np.array([
        [g1 + g2 + g3 + w * stage.c1, -g3, -g2],
        [-g3, g3 + w * stage.c2 + w * stage.c_inner, -w * stage.c2],
        [0, gain, 1],
    ])
    return np.linalg.solve(matrix, np.array([g1, 0, 0]))[2]


@pytest.mark.parametrize("frequency", [1e3, 3e5, 1e6, 3e6])
def test_finite_gain_biquad_against_node_equations(frequency):
    ota = Ota(gain_dc=3000.0, pole1_hz=15e3, pole2_hz=80e6, zero_hz=60e6, noise_white=0.0, noise_corner_hz=0.0)
    stage = Stage(r1=12e3, r2=12e3, r3=6e3, c1=70e-12, c2=5e-12, c_inner=0.3e-12, ota=ota)
    gain = model.evaluate(ota.open_loop(), np.array([2j * math.pi * frequency]))[0]
    expected = nodal_solution(stage, frequency, gain)
    value = model.evaluate(stage.response(), np.array([2j * math.pi * frequency]))[0]
    assert value == pytest.approx(expected, rel=1e-6)


def test_finite_bandwidth_lowers_the_corner_by_about_1_8_f0_over_gbw():
    ota = single_pole_ota(1e5, pole1_hz=400.0)
    ideal = Channel(ideal_stage(1e6, 0.5412, 4), ideal_stage(1e6, 1.3066, 1)).f3db()
    stage1, stage2 = ideal_stage(1e6, 0.5412, 4), ideal_stage(1e6, 1.3066, 1)
    stage1.ota = stage2.ota = ota
    shift = 1 - Channel(stage1, stage2).f3db() / ideal
    assert 0.02 < shift < 0.06


def test_loop_gain_of_a_unity_stage():
    # at low frequency the feedback from the output to n is r1/(r1 + r2) through r3
    stage = Stage(r1=12e3, r2=12e3, r3=6e3, c1=70e-12, c2=5e-12, c_inner=0.0, ota=single_pole_ota(1000.0))
    value = model.evaluate(stage.loop_gain(), np.array([2j * math.pi * 1.0]))[0]
    assert value.real == pytest.approx(500.0, rel=1e-4)


def test_input_offset_of_both_otas():
    # 1 mv at stage 1 counts (1 + 4)/4, at stage 2 (1 + 1)/4
    stage1, stage2 = ideal_stage(1e6, 0.5412, 4), ideal_stage(1e6, 1.3066, 1)
    stage1.ota = Ota(gain_dc=1e12, pole1_hz=1e15, pole2_hz=1e16, zero_hz=1e16, noise_white=0.0,
                     noise_corner_hz=0.0, offset=1e-3)
    assert abs(Channel(stage1, stage2).input_offset()) == pytest.approx(1.25e-3, rel=1e-4)
    stage1.ota, stage2.ota = stage2.ota, stage1.ota
    assert abs(Channel(stage1, stage2).input_offset()) == pytest.approx(0.5e-3, rel=1e-4)


# noise

def test_thermal_current_of_one_resistor():
    four_kt_r = 4 * 1.380649e-23 * 300.15 * 1e3
    assert model.thermal_current(1e3, 27.0) * 1e3**2 == pytest.approx(four_kt_r, rel=1e-9)
    assert math.sqrt(four_kt_r) == pytest.approx(4.07e-9, rel=2e-3)


def test_one_resistor_noise_at_the_output():
    # only r2 noisy: the ota holds n, so its 4kT/R2 current all flows through r2, 4kT R2 at the output
    stage = Stage(r1=1e15, r2=10e3, r3=1e-3, c1=0.0, c2=1e-18, c_inner=0.0, ota=model.ideal_ota())
    density = stage.output_noise(np.array([10.0]), 27.0)[0]
    assert density == pytest.approx(2 * 4 * 1.380649e-23 * 300.15 * 10e3, rel=1e-3)


def test_stage_noise_at_low_frequency_against_hand_sum():
    stage = Stage(r1=3e3, r2=12e3, r3=2.4e3, c1=75e-12, c2=12.8e-12, c_inner=0.0, ota=model.ideal_ota())
    four_kt = 4 * 1.380649e-23 * 300.15
    hand = four_kt * (12e3**2 / 3e3 + 12e3 + 2.4e3 * (1 + 12e3 / 3e3) ** 2)
    assert stage.output_noise(np.array([1.0]), 27.0)[0] == pytest.approx(2 * hand, rel=1e-3)


def test_ota_noise_reaches_the_output_with_the_noise_gain():
    ota = Ota(gain_dc=1e12, pole1_hz=1e15, pole2_hz=1e16, zero_hz=1e16, noise_white=10e-9, noise_corner_hz=0.0)
    stage = Stage(r1=3e3, r2=12e3, r3=2.4e3, c1=75e-12, c2=12.8e-12, c_inner=0.0, ota=ota)
    _, _, ota_input = stage.noise_gains(np.array([1.0]))
    assert abs(ota_input[0]) == pytest.approx(1 + 12e3 / 3e3, rel=1e-6)


def test_input_noise_of_a_known_white_source():
    # with noiseless resistors the input noise of a unity stage pair is the ota's own, times its noise gain
    ota = Ota(gain_dc=1e12, pole1_hz=1e15, pole2_hz=1e16, zero_hz=1e16, noise_white=10e-9, noise_corner_hz=0.0)
    stage1 = ideal_stage(1e6, 0.5412, 4)
    stage2 = ideal_stage(1e6, 1.3066, 1)
    stage1.ota = ota
    absolute_zero = -model.KELVIN
    value = Channel(stage1, stage2).input_noise(absolute_zero, band=(10.0, 100.0), points=50)
    # noise gain 1 + r2/r1 = 5 over the stage gain 4, white over 90 hz
    assert value == pytest.approx(10e-9 * 5 / 4 * math.sqrt(90), rel=1e-3)


def test_noise_fit_recovers_white_and_corner():
    white, corner = 5e-9, 100e3
    points = [(f, white * math.sqrt(1 + corner / f)) for f in (1e4, 1e5, 1e6)]
    fitted_white, fitted_corner = model.noise_fit(points)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=1e-6)


# linearity

@pytest.mark.parametrize("cubic", [-2.0e9, 4.0e9])
def test_cubic_fit_and_im3_of_a_known_cubic(cubic):
    linear = 7000.0
    outputs = np.linspace(-0.6, 0.6, 13)
    inputs = np.array([np.roots([cubic, 0, linear, -y]) for y in outputs])
    inputs = np.array([root[np.argmin(abs(root.imag) + abs(root.real - y / linear))].real
                       for root, y in zip(inputs, outputs)])
    offset, fitted_linear, fitted_cubic = model.cubic_fit(inputs, outputs, 0.5)
    assert offset == pytest.approx(0.0, abs=1e-12)
    assert fitted_linear == pytest.approx(linear, rel=1e-4)
    assert fitted_cubic == pytest.approx(cubic, rel=2e-2)

    tone = 0.25 / linear
    expected = 20 * math.log10(3 * abs(cubic) * tone**2 / (4 * linear))
    assert model.im3_dbc(tone, fitted_linear, fitted_cubic) == pytest.approx(expected, abs=0.2)


def test_im3_closed_form_against_a_two_tone_spectrum():
    linear, cubic, tone = 2.0, 0.3, 0.2
    time = np.arange(1000) / 1000 * 1e-4
    x = tone * (np.sin(2 * math.pi * 100e3 * time) + np.sin(2 * math.pi * 110e3 * time))
    spectrum = np.abs(np.fft.rfft(linear * x + cubic * x**3)) / 500
    # the product at 120 khz against the linear part of the tone
    measured = 20 * math.log10(spectrum[12] / (linear * tone))
    assert model.im3_dbc(tone, linear, cubic) == pytest.approx(measured, abs=0.01)
    assert model.im3_dbc(2 * tone, linear, cubic) == pytest.approx(measured + 20 * math.log10(4), abs=0.01)
    assert model.im3_dbc(tone, linear, 2 * cubic) == pytest.approx(measured + 20 * math.log10(2), abs=0.01)


def test_worst_product_in_both_orders():
    assert model.worst_dbc([1e-4, 1e-3]) == pytest.approx(-60.0)
    assert model.worst_dbc([1e-3, 1e-4]) == pytest.approx(-60.0)
    with pytest.raises(ModelError, match="zero"):
        model.worst_dbc([0.0, 0.0])


def test_cubic_fit_refuses_a_short_sweep():
    outputs = np.linspace(-0.2, 0.2, 13)
    with pytest.raises(ModelError, match="does not reach"):
        model.cubic_fit(outputs / 7000, outputs, 0.5)


def test_open_loop_fit_recovers_poles_and_zero():
    truth = Ota(gain_dc=18000.0, pole1_hz=2500.0, pole2_hz=55e6, zero_hz=40e6, noise_white=0.0,
                noise_corner_hz=0.0)
    frequencies = [1e5, 1e6, 1e7, 4.6e7]
    points = [(f, model.evaluate(truth.open_loop(), np.array([2j * math.pi * f]))[0]) for f in frequencies]
    pole1, pole2, zero = model.open_loop_fit(truth.gain_dc, points)
    assert pole1 == pytest.approx(2500.0, rel=1e-3)
    assert pole2 == pytest.approx(55e6, rel=2e-2)
    assert zero == pytest.approx(40e6, rel=2e-2)


# reading the block runs

def test_stage_network_is_read_by_instance_name():
    elements = bench.subcircuit_elements(ROOT / "spice" / "kasbb_stage2.spice", "kasbb_stage2_rc")
    assert elements["xr1a"] == ("resistor", "sky130_fd_pr__res_high_po", "w=1.41 l=50.9")
    assert elements["xr3b"] == ("resistor", "sky130_fd_pr__res_high_po", "w=1.41 l=24.85")
    assert elements["xc2a"][0] == "bank"
    assert elements["cwsa"][0] == "wire"


def test_bank_is_read_with_its_parameters():
    elements = bench.subcircuit_elements(ROOT / "spice" / "kasbb_stage1.spice", "kasbb_stage1_rc")
    kind, model, parameters = elements["xc1b"]
    assert (kind, model) == ("bank", "kasbb_bank")
    assert [word.split("=")[0] for word in parameters.split()] == ["a_w", "a_l", "b_w", "b_l", "switch_a", "switch_b"]


def test_continuation_lines_join_the_line_they_continue():
    lines = ["* bank", "xc1a xa xb", "+ a0 a1", "", "* gates", "+ bfixed vss kasbb_bank a_w=1", "cwxa xa vss 210f"]
    assert bench.logical_lines(lines) == [[1, "* bank"], [2, "xc1a xa xb  a0 a1  bfixed vss kasbb_bank a_w=1"],
                                          [4, ""], [5, "* gates"], [7, "cwxa xa vss 210f"]]


@pytest.mark.parametrize("case, line", [("bank_garbled.spice", 11), ("bank_swapped.spice", 17)])
def test_bank_with_a_missing_or_misplaced_gate_fails(case, line):
    with pytest.raises(ModelError, match=f"line {line}: unexpected element xc1a"):
        bench.subcircuit_elements(CASES / case, "kasbb_stage1_rc")


def levels(code):
    return dict(zip(bench.BANK_GATES, bench.gate_levels(code)))


def test_bank_has_26_gates_in_port_order():
    assert len(bench.BANK_GATES) == 26
    assert bench.BANK_GATES[:2] == ["a0", "a1"] and bench.BANK_GATES[6] == "a0_off"
    assert bench.BANK_GATES[12] == "b0" and bench.BANK_GATES[18] == "b0_off"
    assert bench.BANK_GATES[-2:] == ["bfixed", "bfixed_off"]


@pytest.mark.parametrize("code, on", [(37, {0, 2, 5}), (26, {1, 3, 4}), (0, set()), (63, {0, 1, 2, 3, 4, 5})])
def test_bank_gates_follow_the_code_in_the_1mhz_range(code, on):
    gates = levels(code)
    for bit in range(6):
        level = int(bit in on)
        assert (gates[f"a{bit}"], gates[f"b{bit}"]) == (level, level), bit
        assert (gates[f"a{bit}_off"], gates[f"b{bit}_off"]) == (1 - level, 1 - level), bit
    assert (gates["bfixed"], gates["bfixed_off"]) == (1, 0)


def test_gate_sources_carry_the_levels():
    sources = bench.gate_sources(37)
    assert len(sources) == 26
    assert sources[0] == "vgate_a0 gate_a0 0 {1*vdd}"
    assert sources[7] == "vgate_a1_off gate_a1_off 0 {1*vdd}"
    assert sources[17] == "vgate_b5 gate_b5 0 {1*vdd}"
    assert sources[19] == "vgate_b1_off gate_b1_off 0 {1*vdd}"
    assert sources[24:] == ["vgate_bfixed gate_bfixed 0 {1*vdd}", "vgate_bfixed_off gate_bfixed_off 0 {0*vdd}"]


@pytest.mark.parametrize("code", [-1, 64, 26.5])
def test_bank_code_out_of_range_fails(code):
    with pytest.raises(ModelError, match="not an integer from 0 to 63"):
        bench.gate_sources(code)


def test_bank_is_measured_between_its_terminals():
    elements = {"xc2a": ("bank", "kasbb_bank", "a_w=5.59 a_l=5.59")}
    lines, dc_measures, ac_measures = bench.rc_elements("stage1", elements)
    gates = " ".join(f"gate_{gate}" for gate in bench.BANK_GATES)
    assert lines[1] == f"xc2a_stage1 stage1_xc2a_a stage1_xc2a_b {gates} 0 kasbb_bank a_w=5.59 a_l=5.59"
    assert len(lines[1].split()) == 1 + 2 + 26 + 1 + 1 + 2
    assert dc_measures == []
    assert "imag(i(vreturn_stage1_xc2a))" in ac_measures[0]


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "cannot read"),
    ("truncated.spice", "not found or not closed"),
    ("garbled.spice", "cannot read element"),
    ("unknown_device.spice", "unexpected element"),
])
def test_bad_stage_network_fails(case, message):
    with pytest.raises(ModelError, match=message):
        bench.subcircuit_elements(CASES / case, "kasbb_stage1_rc")


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"),
    ("transfer_garbled.txt", "cannot read"),
    ("transfer_short.txt", "three columns and at least 9 rows"),
])
def test_bad_transfer_fails(case, message):
    with pytest.raises(ModelError, match=message):
        bench.read_transfer(CASES / case)


def run_bench(environment):
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def signoff_environment(tmp_path, header, netlist, temperature="27"):
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_TEMP=temperature)


def test_bench_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = run_bench(environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "f3db_error_pct" not in result.stdout


def test_bench_with_empty_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    result = run_bench(signoff_environment(tmp_path, header, netlist))
    assert result.returncode != 0
    assert "missing or empty" in result.stderr


def test_bench_with_garbled_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_bench(signoff_environment(tmp_path, header, header, temperature="warm"))
    assert result.returncode != 0
    assert "SIGNOFF_TEMP is 'warm'" in result.stderr

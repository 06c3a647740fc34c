#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from command_bench import (GMIN_STEPPING, SOURCE_STEPPING, BenchError, calibrate, environment,  # noqa: E402
                           require, run, run_at_code, run_deck, signoff_files)
from kasbb_model import Channel, ModelError, Ota, Stage, cubic_fit, ideal_ota, noise_fit, open_loop_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
STAGES = {"stage1": ROOT / "spice" / "kasbb_stage1.spice", "stage2": ROOT / "spice" / "kasbb_stage2.spice"}
SWING_SPAN = 0.5
RC_TEST_VOLTS = 0.05
RC_TEST_HZ = 1e6
BANK_MODEL = "kasbb_bank"
BITS = 6
# the bank's gate lines in port order, as kasbb_range drives them
BANK_GATES = ([f"a{bit}" for bit in range(BITS)] + [f"a{bit}_off" for bit in range(BITS)]
              + [f"b{bit}" for bit in range(BITS)] + [f"b{bit}_off" for bit in range(BITS)] + ["bfixed", "bfixed_off"])

# each stage's half circuit, by the instance names of both halves
ROLES = {
    "r1": ("xr1a", "xr1b"),
    "r2": ("xr2a", "xr2b"),
    "r3": ("xr3a", "xr3b"),
    "c1_floating": ("xc1a", "xc1b"),
    "c1_wire": ("cwxa", "cwxb"),
    "c2": ("xc2a", "xc2b"),
    "c_inner": ("cwsa", "cwsb"),
}


def logical_lines(lines):
    # continuation lines joined to the line that they continue, numbered by its first line
    joined, last = [], None
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if stripped.startswith("+") and last is not None:
            last[1] += " " + stripped[1:]
            continue
        joined.append([number, line])
        if stripped and not stripped.startswith("*"):
            last = joined[-1]
    return joined


def subcircuit_elements(path, name):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    elements = {}
    inside = False
    for number, line in logical_lines(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            return elements
        if not inside:
            continue
        kind = fields[0][0].lower()
        if kind == "x" and len(fields) >= 4:
            parameters = " ".join(field for field in fields if "=" in field)
            plain = [field for field in fields if "=" not in field]
            model = plain[-1]
            if "res_high_po" in model and len(plain) == 5:
                elements[fields[0]] = ("resistor", model, parameters)
            elif "cap_mim" in model and len(plain) == 4:
                elements[fields[0]] = ("capacitor", model, parameters)
            elif model == BANK_MODEL and plain[3:-2] == BANK_GATES:
                elements[fields[0]] = ("bank", model, parameters)
            else:
                raise ModelError(f"{path} line {number}: unexpected element {fields[0]} ({model})")
        elif kind == "c" and len(fields) == 4:
            elements[fields[0]] = ("wire", None, fields[3])
        else:
            raise ModelError(f"{path} line {number}: cannot read element {fields[0]!r}")
    raise ModelError(f"{path}: subcircuit {name} not found or not closed by .ends")


def gate_levels(code):
    # bank gates in the 1 mhz range at the tuned code, as kasbb_range sets them with wide low:
    # a and b bits follow the code, c0 the least significant bit, and b's fixed part is on
    if not 0 <= code < 2 ** BITS or code != int(code):
        raise ModelError(f"bank code {code} is not an integer from 0 to {2 ** BITS - 1}")
    levels = {"bfixed": 1, "bfixed_off": 0}
    for bit in range(BITS):
        level = (int(code) >> bit) & 1
        for half in "ab":
            levels[f"{half}{bit}"] = level
            levels[f"{half}{bit}_off"] = 1 - level
    return [levels[gate] for gate in BANK_GATES]


def gate_sources(code):
    return [f"vgate_{gate} gate_{gate} 0 {{{level}*vdd}}" for gate, level in zip(BANK_GATES, gate_levels(code))]


def rc_elements(stage, elements):
    # every element alone between sources: a resistor from its dc current, a capacitor or a
    # bank from its admittance, the bank with its gates at the tuned code
    lines, dc_measures, ac_measures = [], [], []
    gates = " ".join(f"gate_{gate}" for gate in BANK_GATES)
    for name, (kind, model, parameters) in elements.items():
        node = f"{stage}_{name}"
        if kind == "resistor":
            lines += [f"v{node} {node}_a bias dc {RC_TEST_VOLTS}",
                      f"{name}_{stage} {node}_a {node}_b 0 {model} {parameters}",
                      f"vreturn_{node} {node}_b bias dc 0"]
            dc_measures += [f"let r_{node} = {RC_TEST_VOLTS}/i(vreturn_{node})",
                            f'echo "{stage}.{name} = $&r_{node}"']
        else:
            if kind == "bank":
                value = f"{gates} 0 {model} {parameters}"
            elif kind == "capacitor":
                value = f"{model} {parameters}"
            else:
                value = parameters
            lines += [f"v{node} {node}_a bias dc 0 ac 1",
                      f"{name}_{stage} {node}_a {node}_b {value}",
                      f"vreturn_{node} {node}_b bias dc 0"]
            ac_measures += [f"let c_{node} = imag(i(vreturn_{node}))/(2*pi*{RC_TEST_HZ:g})",
                            f'echo "{stage}.{name} = $&c_{node}"']
    return lines, dc_measures, ac_measures


def write_rc_deck(directory, header, netlist, code):
    deck = ["kasbb model: stage network elements", f".include {header}", f".include {netlist}"]
    deck += [f".include {path}" for path in STAGES.values()]
    deck += ["vbias bias 0 {0.3*vdd}"] + gate_sources(code)
    dc_measures, ac_measures = [], []
    for stage, path in STAGES.items():
        elements = subcircuit_elements(path, f"kasbb_{stage}_rc")
        for role, names in ROLES.items():
            for name in names:
                if name not in elements:
                    raise ModelError(f"{path}: kasbb_{stage}_rc has no element {name} ({role})")
        lines, dc_lines, ac_lines = rc_elements(stage, elements)
        deck += lines
        dc_measures += dc_lines
        ac_measures += ac_lines
    deck += [".control", f"optran {SOURCE_STEPPING}", "op"] + dc_measures
    deck += [f"ac lin 1 {RC_TEST_HZ:g} {RC_TEST_HZ:g}"] + ac_measures
    deck += [".endc", ".end"]
    path = directory / "rc.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def read_transfer(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the dc transfer {path}: {error}")
    if rows.shape[1] != 3 or rows.shape[0] < 9:
        raise ModelError(f"{path}: expected three columns and at least 9 rows, found {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: non-finite values")
    return rows[:, 1], rows[:, 2]


def ota_from(figures, transfer):
    names = ["ota_gain_db", "ota_ugf_hz", "ota_phase_ugf_deg", "ota_gain_100k_db", "ota_phase_100k_deg",
             "ota_gain_1meg_db", "ota_phase_1meg_deg", "ota_gain_10meg_db", "ota_phase_10meg_deg",
             "ota_vn_10k", "ota_vn_100k", "ota_vn_1meg"]
    values = dict(zip(names, require(figures, names, "ota.sp")))
    gain_dc = 10 ** (values["ota_gain_db"] / 20)
    points = []
    for frequency, key in ((1e5, "100k"), (1e6, "1meg"), (1e7, "10meg")):
        magnitude = 10 ** (values[f"ota_gain_{key}_db"] / 20)
        points.append((frequency, magnitude * np.exp(1j * math.radians(values[f"ota_phase_{key}_deg"]))))
    points.append((values["ota_ugf_hz"], np.exp(1j * math.radians(values["ota_phase_ugf_deg"]))))
    pole1, pole2, zero = open_loop_fit(gain_dc, points)
    white, corner = noise_fit([(1e4, values["ota_vn_10k"]), (1e5, values["ota_vn_100k"]),
                               (1e6, values["ota_vn_1meg"])])
    offset, linear, cubic = cubic_fit(*transfer, SWING_SPAN)
    return Ota(gain_dc=gain_dc, pole1_hz=pole1, pole2_hz=pole2, zero_hz=zero, noise_white=white, noise_corner_hz=corner,
               offset=offset, linear=linear, cubic=cubic)


def half(values, stage, role):
    first, second = ROLES[role]
    return (values[f"{stage}.{first}"] + values[f"{stage}.{second}"]) / 2


def stage_from(values, stage, ota, series=0.0):
    # the floating c1 halves add, and the half circuit sees twice that to ground
    floating = values[f"{stage}.xc1a"] + values[f"{stage}.xc1b"]
    return Stage(r1=half(values, stage, "r1") + series, r2=half(values, stage, "r2"), r3=half(values, stage, "r3"),
                 c1=2 * floating + half(values, stage, "c1_wire"), c2=half(values, stage, "c2"),
                 c_inner=half(values, stage, "c_inner"), ota=ota)


def block_deck(directory, name, header, netlist, homotopies=(SOURCE_STEPPING, GMIN_STEPPING)):
    return run_deck(DECKS / f"{name}.sp", directory / f"{name}.sp", header, netlist, homotopies=homotopies)


def main():
    header, netlist, directory = signoff_files()
    try:
        temperature = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a number")
    transfer_file = directory / "dc_transfer.txt"
    transfer_file.unlink(missing_ok=True)

    # the tuner alone, then the transistors of the channel at its code in the 1 mhz range
    code = calibrate(directory, header, netlist)
    (transistor_f3db,) = run_at_code(DECKS / "channel.sp", directory, header, netlist, code).values()

    # block runs at this corner, the banks at the same code
    # source stepping alone loses the open-loop ota in most mismatch samples
    ota_figures = block_deck(directory, "ota", header, netlist, homotopies=(GMIN_STEPPING,))
    block_deck(directory, "ota_transfer", header, netlist)
    ota = ota_from(ota_figures, read_transfer(transfer_file))
    mux_figures = block_deck(directory, "mux", header, netlist)
    (switch,) = require(mux_figures, ["switch_ohm"], "mux.sp")
    rc_figures = run(write_rc_deck(directory, header, netlist, code))
    for stage in STAGES:
        for names in ROLES.values():
            require(rc_figures, [f"{stage}.{name}" for name in names], "rc.sp")

    # the bench's 50 ohm source and the series switch join stage 1's r1
    source = 50.0
    channel = Channel(stage_from(rc_figures, "stage1", ota, series=source + switch),
                      stage_from(rc_figures, "stage2", ota))
    model_f3db = channel.f3db()
    ideal = Channel(stage_from(rc_figures, "stage1", ideal_ota(), series=source + switch),
                    stage_from(rc_figures, "stage2", ideal_ota()))

    error = 100 * (model_f3db - transistor_f3db) / transistor_f3db
    print(f"ota_gain_db = {20 * math.log10(ota.gain_dc):.2f}")
    print(f"ota_pole1_hz = {ota.pole1_hz:.4g}")
    print(f"ota_pole2_mhz = {ota.pole2_hz / 1e6:.4g}")
    print(f"ota_zero_mhz = {ota.zero_hz / 1e6:.4g}")
    print(f"ota_gbw_mhz = {ota.gain_dc * ota.pole1_hz / 1e6:.4g}")
    print(f"ota_noise_white_nv = {ota.noise_white * 1e9:.3f}")
    print(f"ota_noise_corner_khz = {ota.noise_corner_hz / 1e3:.3f}")
    print(f"ota_offset_uv = {ota.offset * 1e6:.3g}")
    print(f"switch_ohm = {switch:.2f}")
    print(f"code = {int(code)}")
    for stage in STAGES:
        for name in ("xc1a", "xc2a"):
            print(f"{stage}_{name}_pf = {rc_figures[f'{stage}.{name}'] * 1e12:.4f}")
    print(f"transistor_f3db_mhz = {transistor_f3db / 1e6:.5f}")
    print(f"f3db_mhz = {model_f3db / 1e6:.5f}")
    print(f"f3db_ideal_ota_mhz = {ideal.f3db() / 1e6:.5f}")
    print(f"ota_share_pct = {100 * (1 - transistor_f3db / ideal.f3db()):.3f}")
    print(f"f3db_error_pct = {abs(error):.3f}")
    print(f"vn_in_uv = {channel.input_noise(temperature) * 1e6:.3f}")
    print(f"im3_dbc = {channel.im3():.2f}")
    print(f"vos_in_uv = {channel.input_offset() * 1e6:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kasbb_model import Channel, Stage, butterworth_stage, ideal_ota  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kasbb.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
COMMANDS = (
    ["ac", "im3", "--corner", "tt,slow,fast", "--samples", "0"],
    ["noise", "--corner", "tt", "--at", "temp=27,85"],
)


class PlotError(Exception):
    pass


def columns(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path}: too few rows or non-finite values")
    return rows[:, 0], rows[:, 1]


def ideal_response(frequency, f0=1.000e6):
    channel = Channel(Stage(*butterworth_stage(f0, 0.5412, 4), c_inner=0.0, ota=ideal_ota()),
                      Stage(*butterworth_stage(f0, 1.3066, 1), c_inner=0.0, ota=ideal_ota()))
    return 20 * np.log10(np.abs(channel.gain(frequency)))


def save(pyplot, figure, target):
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)


def response_plot(pyplot, target, out, record="response.txt", corner_hz=1.000e6):
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, gain = columns(out / "spec" / "ac" / corner / record)
        axis.semilogx(frequency, gain, label=f"{corner}, tuned, extracted OTA")
    axis.semilogx(frequency, ideal_response(frequency, corner_hz), color="black", linestyle="--",
                  label=f"ideal Butterworth, {corner_hz / 1e6:.3f} MHz")
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-80, 20)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(pyplot, figure, target)


def noise_plot(pyplot, target, out):
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    runs = sorted((out / "spec" / "noise").glob("tt_temp*"))
    if not runs:
        raise PlotError(f"no noise runs in {out}")
    for run in runs:
        label = run.name.replace("tt_temp_", "") + " C"
        for record, name in (("noise_density.txt", "1 MHz range"), ("noise_density_2m.txt", "2 MHz range")):
            frequency, density = columns(run / record)
            axis.loglog(frequency, density * 1e9, label=f"tt, {label}, {name}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(pyplot, figure, target)


def spectrum_plot(pyplot, target, out):
    time, value = columns(out / "spec" / "im3" / "slow" / "im3.txt")
    step = (time[-1] - time[0]) / (len(time) - 1)
    count = int(round(100e-6 / step))
    samples = value[-count:] - np.mean(value[-count:])
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / count
    frequency = np.fft.rfftfreq(count, step)
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / np.max(spectrum))
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axis.stem(frequency / 1e3, level, bottom=-160, markerfmt=" ", basefmt=" ")
    axis.set_xlim(0, 400)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title("0.5 Vppd a tone at 100 and 110 kHz, slow corner, extracted OTA")
    axis.grid(True, alpha=0.3)
    save(pyplot, figure, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the benches")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--plot-only", action="store_true", help="read the runs already in build/plots")
    parser.add_argument("--from", dest="source", help="read the records of a finished signoff run folder instead")
    arguments = parser.parse_args(argv)
    out = Path(arguments.source).resolve() if arguments.source else OUT
    if not arguments.plot_only and not arguments.source:
        for index, command in enumerate(COMMANDS):
            out = OUT if index == 0 else OUT / "noise_run"
            full = ["signoff", "sim", CONFIG] + command + ["--out", str(out), "-j", str(arguments.jobs)]
            print("$ " + " ".join(full), flush=True)
            subprocess.run(full, cwd=ROOT, check=False)
        noise_from = OUT / "noise_run" / "spec" / "noise"
        noise_to = OUT / "spec" / "noise"
        if noise_to.exists():
            subprocess.run(["rm", "-rf", str(noise_to)], check=True)
        noise_from.rename(noise_to)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    response_plot(pyplot, DOC / "response.png", out)
    response_plot(pyplot, DOC / "response_2m.png", out, "response_2m.txt", 2.000e6)
    noise_plot(pyplot, DOC / "noise_density.png", out)
    spectrum_plot(pyplot, DOC / "im3_spectrum.png", out)
    print(f"plots from {out}: doc/response.png, doc/response_2m.png, doc/noise_density.png, doc/im3_spectrum.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

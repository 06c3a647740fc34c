#!/usr/bin/env python3
import argparse
import os
import sys
from typing import NamedTuple

import numpy as np

TONE_PEAK = 0.25
TONE_TOLERANCE = 0.25
MIN_SAMPLES_PER_PERIOD = 20
STEP_TOLERANCE = 0.01


class RecordError(Exception):
    pass


class ToneSet(NamedTuple):
    record: str
    figure: str
    period: float
    tones: tuple
    products: tuple


ONE_MHZ = ToneSet("im3.txt", "im3_dbc", 100e-6, (100e3, 110e3), (90e3, 120e3))
TWO_MHZ = ToneSet("im3_2m.txt", "im3_2m_dbc", 50e-6, (200e3, 220e3), (180e3, 240e3))
TONE_SETS = (ONE_MHZ, TWO_MHZ)


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")

    time = []
    value = []
    numbers = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise RecordError(f"{path} line {number}: expected time and value columns, found {len(fields)} column")
        try:
            point = (float(fields[0]), float(fields[1]))
        except ValueError:
            raise RecordError(f"{path} line {number}: not a number in {line.strip()!r}")
        if not all(np.isfinite(point)):
            raise RecordError(f"{path} line {number}: non-finite value in {line.strip()!r}")
        time.append(point[0])
        value.append(point[1])
        numbers.append(number)

    if len(time) < 2:
        raise RecordError(f"{path}: record holds {len(time)} points, too few to measure")
    time = np.array(time)
    value = np.array(value)

    steps = np.diff(time)
    if np.any(steps <= 0):
        line = numbers[int(np.argmax(steps <= 0)) + 1]
        raise RecordError(f"{path} line {line}: time does not increase")

    # wrdata prints seven significant digits, so each time difference carries
    # rounding of about 1e-6 of the time itself on top of the step tolerance
    step = (time[-1] - time[0]) / (len(time) - 1)
    allowed = STEP_TOLERANCE * step + 1e-6 * np.max(np.abs(time))
    worst = int(np.argmax(np.abs(steps - step)))
    if abs(steps[worst] - step) > allowed:
        raise RecordError(
            f"{path} line {numbers[worst + 1]}: time step {steps[worst]:.4g} s differs from the mean "
            f"{step:.4g} s; the deck must linearize before wrdata"
        )
    return time, value


def last_period(time, value, tone_set=ONE_MHZ):
    step = (time[-1] - time[0]) / (len(time) - 1)
    period = tone_set.period

    highest = max(tone_set.tones + tone_set.products)
    if step * highest * MIN_SAMPLES_PER_PERIOD > 1:
        raise RecordError(
            f"time step {step:.4g} s gives {1 / (step * highest):.1f} samples per period at "
            f"{highest / 1e3:g} kHz, at least {MIN_SAMPLES_PER_PERIOD} are needed"
        )

    count = int(round(period / step))
    if abs(count * step - period) > STEP_TOLERANCE * step:
        raise RecordError(f"time step {step:.4g} s does not divide the {period * 1e6:g} us period")

    if len(time) < count + 1:
        raise RecordError(
            f"record spans {(time[-1] - time[0]) * 1e6:.2f} us, the last {period * 1e6:g} us are needed"
        )

    samples = value[-count:]
    return samples - np.mean(samples)


def amplitudes(samples, frequencies, period=ONE_MHZ.period):
    count = len(samples)
    spectrum = np.fft.rfft(samples)
    result = []
    for frequency in frequencies:
        index = int(round(frequency * period))
        if abs(frequency * period - index) > 1e-9 or index >= count // 2:
            raise RecordError(f"{frequency / 1e3:g} kHz is not a bin of a {count}-point {period * 1e6:g} us record")
        result.append(2 * abs(spectrum[index]) / count)
    return np.array(result)


def check_tones(tone_amplitudes, tone_peak=TONE_PEAK, tones=ONE_MHZ.tones):
    for frequency, amplitude in zip(tones, tone_amplitudes):
        if abs(amplitude - tone_peak) > TONE_TOLERANCE * tone_peak:
            raise RecordError(
                f"tone at {frequency / 1e3:g} kHz is {amplitude * 1e3:.1f} mV peak at the output, expected "
                f"{tone_peak * 1e3:g} mV within {TONE_TOLERANCE * 100:g} %; the bench drive level is wrong"
            )


def tone_scale(environment):
    # the deck's tone_scale parameter, set only by the swing sweep
    text = environment.get("SIGNOFF_TONE_SCALE", "1")
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"SIGNOFF_TONE_SCALE is {text!r}, not a number")
    if not 0 < value <= 10:
        raise RecordError(f"SIGNOFF_TONE_SCALE is {value:g}, outside 0 to 10")
    return value


def im3_dbc(tone_amplitudes, product_amplitudes):
    # worst product over weaker tone, the pessimistic pairing
    return 20 * np.log10(np.max(product_amplitudes) / np.min(tone_amplitudes))


def measure(path, tone_peak=TONE_PEAK, tone_set=ONE_MHZ):
    time, value = read_record(path)
    samples = last_period(time, value, tone_set)
    tone_amplitudes = amplitudes(samples, tone_set.tones, tone_set.period)
    product_amplitudes = amplitudes(samples, tone_set.products, tone_set.period)
    check_tones(tone_amplitudes, tone_peak, tone_set.tones)
    if np.min(product_amplitudes) <= 0:
        raise RecordError("a product bin is exactly zero, the record cannot come from a simulation")
    return tone_amplitudes, product_amplitudes, im3_dbc(tone_amplitudes, product_amplitudes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-tone IM3 of both records of the im3 bench")
    parser.add_argument("folder", nargs="?", help="folder of the records (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("im3_post: error: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 1

    try:
        tone_peak = TONE_PEAK * tone_scale(os.environ)
    except RecordError as error:
        print(f"im3_post: error: {error}", file=sys.stderr)
        return 1

    # a bad record fails the run, and the other record is still measured and printed
    status = 0
    for tone_set in TONE_SETS:
        path = os.path.join(folder, tone_set.record)
        try:
            tone_amplitudes, product_amplitudes, result = measure(path, tone_peak, tone_set)
        except RecordError as error:
            print(f"im3_post: error: {error}", file=sys.stderr)
            status = 1
            continue

        weaker = np.min(tone_amplitudes)
        levels = 20 * np.log10(product_amplitudes / weaker)
        low, high = tone_set.products
        print(
            f"tones {tone_amplitudes[0] * 1e3:.1f} mV and {tone_amplitudes[1] * 1e3:.1f} mV peak, "
            f"products {levels[0]:.1f} dBc ({low / 1e3:g} kHz) and {levels[1]:.1f} dBc ({high / 1e3:g} kHz)"
        )
        print(f"{tone_set.figure} = {result:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

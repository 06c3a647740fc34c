import math
from dataclasses import dataclass

import control
import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

NOISE_BAND = (10e3, 1e6)
IM3_TONES = (100e3, 110e3)
IM3_PRODUCTS = (90e3, 120e3)
IM3_TONE_PEAK = 0.25

s = control.tf("s")


class ModelError(Exception):
    pass


@dataclass
class Ota:
    gain_dc: float
    pole1_hz: float
    pole2_hz: float
    zero_hz: float
    noise_white: float
    noise_corner_hz: float
    offset: float = 0.0
    linear: float = 1.0
    cubic: float = 0.0

    def open_loop(self):
        zero = 1 + s / (2 * math.pi * self.zero_hz)
        return self.gain_dc * zero / ((1 + s / (2 * math.pi * self.pole1_hz)) * (1 + s / (2 * math.pi * self.pole2_hz)))

    def noise_density(self, frequency):
        return self.noise_white**2 * (1 + self.noise_corner_hz / np.asarray(frequency))


@dataclass
class Stage:
    r1: float
    r2: float
    r3: float
    c1: float
    c2: float
    c_inner: float
    ota: Ota

    # half circuit: r1 from the input to x, r2 from x to the output, r3 from x to the ota input n,
    # c1 from x to ground, c2 from n to the output, c_inner from n to ground
    def nodes(self):
        g1, g2, g3 = 1 / self.r1, 1 / self.r2, 1 / self.r3
        node_x = g1 + g2 + g3 + s * self.c1
        node_n = g3 + s * self.c2 + s * self.c_inner
        return g1, g2, g3, node_x, node_n

    def denominator(self):
        # output = -(current into x + r3 node_x current into n) / denominator, with n = -output/a
        _, g2, g3, node_x, node_n = self.nodes()
        amplifier = self.ota.open_loop()
        return self.r3 * node_x * (node_n / amplifier + s * self.c2) + g2 - g3 / amplifier

    def response(self):
        g1 = 1 / self.r1
        return control.minreal(-g1 / self.denominator(), verbose=False)

    def loop_gain(self):
        # ota gain times the network's feedback from the output to n, input grounded
        _, g2, g3, node_x, node_n = self.nodes()
        feedback = (g2 * g3 / node_x + s * self.c2) / (node_n - g3 * g3 / node_x)
        return control.minreal(self.ota.open_loop() * feedback, verbose=False)

    def noise_gains(self, frequency):
        # output per current into x, per current into n, and per volt at the ota input
        _, _, g3, node_x, node_n = self.nodes()
        jw = 2j * math.pi * np.asarray(frequency)
        d = evaluate(self.denominator(), jw)
        x = evaluate(node_x, jw)
        n = evaluate(node_n, jw)
        return -1 / d, -self.r3 * x / d, -(self.r3 * x * n - g3) / d

    def output_noise(self, frequency, temperature):
        # both half circuits' resistors reach the differential output, the ota's noise is differential already
        into_x, into_n, ota_input = self.noise_gains(frequency)
        resistors = (
            abs(into_x) ** 2 * thermal_current(self.r1, temperature)
            + abs(into_x) ** 2 * thermal_current(self.r2, temperature)
            + abs(into_n - into_x) ** 2 * thermal_current(self.r3, temperature)
        )
        return 2 * resistors + abs(ota_input) ** 2 * self.ota.noise_density(frequency)


def thermal_current(resistance, temperature):
    return 4 * BOLTZMANN * (temperature + KELVIN) / resistance


def ideal_ota():
    return Ota(gain_dc=1e12, pole1_hz=1e15, pole2_hz=1e16, zero_hz=1e16, noise_white=0.0, noise_corner_hz=0.0)


def evaluate(system, jw):
    if isinstance(system, control.TransferFunction):
        return np.asarray(system(jw))
    return np.full(np.shape(jw), complex(system))


@dataclass
class Channel:
    stage1: Stage
    stage2: Stage

    def response(self):
        return control.minreal(self.stage1.response() * self.stage2.response(), verbose=False)

    def gain(self, frequency):
        jw = 2j * math.pi * np.asarray(frequency)
        return evaluate(self.stage1.response(), jw) * evaluate(self.stage2.response(), jw)

    def f3db(self):
        return corner_frequency(self.response())

    def input_noise(self, temperature, band=NOISE_BAND, points=2000):
        frequency = np.geomspace(band[0], band[1], points)
        jw = 2j * math.pi * frequency
        second = evaluate(self.stage2.response(), jw)
        output = self.stage1.output_noise(frequency, temperature) * abs(second) ** 2
        output = output + self.stage2.output_noise(frequency, temperature)
        density = output / abs(self.gain(frequency)) ** 2
        return math.sqrt(integrate.trapezoid(density, frequency))

    def input_offset(self):
        # each ota's offset through its noise gain, with its sign, referred to the input
        dc = np.array([2j * math.pi * 1.0])
        first = self.stage1.noise_gains(dc)[2][0].real * self.stage1.ota.offset
        second = self.stage2.noise_gains(dc)[2][0].real * self.stage2.ota.offset
        gain1 = evaluate(self.stage1.response(), dc)[0].real
        gain2 = evaluate(self.stage2.response(), dc)[0].real
        return (first * gain2 + second) / (gain1 * gain2)

    def im3(self, tone_peak=IM3_TONE_PEAK):
        # each ota's open-loop product at its own output swing, held down by the loop gain at the product
        jw_tone = 2j * math.pi * IM3_TONES[0]
        stage1_peak = tone_peak / abs(evaluate(self.stage2.response(), jw_tone))
        products = []
        for product in IM3_PRODUCTS:
            jw = 2j * math.pi * product
            first = stage1_peak * open_loop_im3(self.stage1.ota, stage1_peak)
            first *= abs(evaluate(self.stage2.response(), jw)) / abs(1 + evaluate(self.stage1.loop_gain(), jw))
            second = tone_peak * open_loop_im3(self.stage2.ota, tone_peak)
            second /= abs(1 + evaluate(self.stage2.loop_gain(), jw))
            products.append((first + second) / tone_peak)
        return worst_dbc(products)


def worst_dbc(ratios):
    worst = max(ratios)
    if worst <= 0:
        raise ModelError("im3: both cubic coefficients are zero, no distortion to predict")
    return 20 * math.log10(worst)


def open_loop_im3(ota, output_peak):
    # the dc transfer's own cubic, at the input that gives output_peak a tone
    return im3_ratio(output_peak / ota.linear, ota.linear, ota.cubic)


def im3_ratio(tone_peak, linear, cubic):
    # y = a1 x + a3 x^3 with two input tones of tone_peak each
    return abs(3 * cubic * tone_peak**2 / (4 * linear))


def im3_dbc(tone_peak, linear, cubic):
    return worst_dbc([im3_ratio(tone_peak, linear, cubic)])


def corner_frequency(system, low=1e3, high=1e8):
    dc = abs(evaluate(system, np.array([2j * math.pi * low]))[0])

    def drop(log_frequency):
        magnitude = abs(evaluate(system, np.array([2j * math.pi * 10**log_frequency]))[0])
        return 20 * math.log10(magnitude / dc) + 3.0103

    grid = np.linspace(math.log10(low), math.log10(high), 400)
    values = np.array([drop(point) for point in grid])
    below = np.nonzero(values < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the response never falls 3 dB below its low-frequency gain")
    first = below[0]
    return 10 ** optimize.brentq(drop, grid[first - 1], grid[first], xtol=1e-9)


def butterworth_stage(f0, q, gain, r2=12e3):
    # ideal mfb values for r3 = r2/(1 + gain), the plan's choice
    r1 = r2 / gain
    r3 = r2 / (1 + gain)
    w0 = 2 * math.pi * f0
    c2 = 1 / (w0 * q * (r2 + r3 + r2 * r3 / r1))
    c1 = 1 / (w0**2 * c2 * r2 * r3)
    return r1, r2, r3, c1, c2


def open_loop_fit(gain_dc, points):
    # points up to the unity-gain frequency: (frequency, complex gain); two poles and a left-half-plane zero
    frequency = np.array([point[0] for point in points])
    measured = np.array([point[1] for point in points])

    def shape(log_values):
        pole1, pole2, zero = 10**log_values
        return gain_dc * (1 + 1j * frequency / zero) / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    def residual(log_values):
        error = np.log(shape(log_values) / measured)
        return np.concatenate([error.real, error.imag])

    pole1 = frequency[0] * abs(measured[0]) / gain_dc
    fit = optimize.least_squares(residual, np.log10([pole1, 10 * frequency[-1], 10 * frequency[-1]]),
                                 bounds=(np.log10([1e-3, 1e3, 1e3]), np.log10([1e9, 1e13, 1e13])))
    if not fit.success:
        raise ModelError(f"open-loop fit of the ota failed: {fit.message}")
    # the zero and second pole only shape the gain near the unity-gain frequency, so 10 % is enough there
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.1:
        raise ModelError(f"open-loop fit of the ota misses a point by {100 * worst:.1f} % in gain or phase")
    pole1, pole2, zero = 10**fit.x
    if pole1 > pole2:
        pole1, pole2 = pole2, pole1
    return pole1, pole2, zero


def noise_fit(points):
    # points: (frequency, input noise density in V/sqrt(Hz)); density^2 = white^2 (1 + corner/f)
    frequency = np.array([point[0] for point in points])
    power = np.array([point[1] for point in points]) ** 2
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white_power <= 0 or flicker < 0:
        raise ModelError(f"ota noise does not fit white plus flicker: {points}")
    return math.sqrt(white_power), flicker / white_power


def cubic_fit(inputs, outputs, span):
    # fit the input as a polynomial of the output, which is well scaled, then invert the series
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) == 0:
        raise ModelError("dc transfer: input and output columns differ in length or are empty")
    inside = np.abs(outputs) <= span
    if inside.sum() < 9:
        raise ModelError(f"dc transfer has {inside.sum()} points within {span} V of output, at least 9 are needed")
    if outputs[inside].min() > -0.8 * span or outputs[inside].max() < 0.8 * span:
        raise ModelError(f"dc transfer does not reach +-{span} V of output")
    scale = span
    b = np.polynomial.polynomial.polyfit(outputs[inside] / scale, inputs[inside], 5)
    offset = b[0]
    b1 = b[1] / scale
    b3 = b[3] / scale**3
    if b1 == 0:
        raise ModelError("dc transfer has no slope")
    linear = 1 / b1
    cubic = -b3 * linear**4
    return offset, linear, cubic

"""Conversion equations of the hybrid incremental-cyclic ADC.

The stage follows the first-order incremental conversion with double
integration and the RSD cyclic conversion of Rossi, Tanner and Farine,
"Performance Analysis of a Hybrid Incremental and Cyclic A/D Conversion
Principle", Sections II and III. States are in units of Vrc = g Vref.
"""

from dataclasses import dataclass, field
import math
import random

import numpy

BITS = 12
INTEGRATIONS = 32
DOUBLINGS = 5
FULL_CODE = 2 ** BITS
# Bits that the cyclic part resolves (n of Table I): the over-range cycle and five doublings
CYCLIC_BITS = DOUBLINGS + 1
VREF = 0.5
RATE = 62.5e3


@dataclass
class Stage:
    """Parameters of the shared stage, ideal by default.

    alpha, beta: relative errors of the input and reference gains (incremental mode).
    gamma: relative error of the doubling ratio (1 + Cx/Cf = 2 (1 + gamma)).
    delta: relative error of the reference gain in the cyclic mode.
    leak: integrator leakage a step from finite OTA gain (state kept is 1 - leak).
    offset: OTA offset at the output, in Vrc.
    comparator_offset: zero-threshold error of the comparators, in Vrc.
    threshold_high, threshold_low: RSD thresholds, in Vrc.
    feedforward: gain of the input feed-forward to the zero-threshold comparator.
    """

    alpha: float = 0.0
    beta: float = 0.0
    gamma: float = 0.0
    delta: float = 0.0
    leak: float = 0.0
    offset: float = 0.0
    comparator_offset: float = 0.0
    threshold_high: float = 0.25
    threshold_low: float = -0.25
    feedforward: float = 1.0


@dataclass
class Conversion:
    """One conversion: the count N, the RSD digits d0..d5, the final sign and the code.

    decisions holds the zero comparator's 64 incremental decisions (+1 or -1) in clock order,
    as the comparator gives them, before the second half's sign is applied to the count."""

    count: int
    digits: list = field(default_factory=list)
    final: int = 0
    residue: float = 0.0
    code: int = 0
    decisions: list = field(default_factory=list)


def combine(count, digits, final):
    """DOUT = clamp(2048 + 32 N - 32 d0 - 16 d1 - 8 d2 - 4 d3 - 2 d4 - d5 - [r6 > 0])."""
    cyclic = sum(digit << (DOUBLINGS - index) for index, digit in enumerate(digits))
    code = FULL_CODE // 2 + 32 * count - cyclic - final
    return min(max(code, 0), FULL_CODE - 1)


def ideal_code(x):
    """floor(2048 + 2048 x), clamped to the code range; x = Vin / Vref."""
    return min(max(math.floor(FULL_CODE / 2 * (1 + x)), 0), FULL_CODE - 1)


def convert(x, stage=None, noise=None, transfers=None):
    """Convert x = Vin / Vref. noise, if given, is a function of no arguments
    that returns one input-referred noise sample in units of Vref. transfers, if given,
    is a list that receives the charge step of each incremental clock, in Vrc."""
    stage = stage or Stage()
    sample = noise or (lambda: 0.0)
    keep = 1.0 - stage.leak
    state, count, decisions = 0.0, 0, []

    # Incremental conversion, the residue inverted halfway
    for half, sign in ((0, 1.0), (1, -1.0)):
        if half:
            state = -state
        for _ in range(INTEGRATIONS):
            x_now = sign * (x + sample())
            decision = 1 if state + stage.feedforward * x_now > stage.comparator_offset else -1
            step = (1 + stage.alpha) * x_now - (1 + stage.beta) * decision
            if transfers is not None:
                transfers.append(step)
            state = keep * state + step + stage.offset
            count += int(sign) * decision
            decisions.append(decision)
    residue = state

    # Over-range cycle, then RSD doublings
    digits = []
    for cycle in range(DOUBLINGS + 1):
        digit = 1 if state > stage.threshold_high else (-1 if state < stage.threshold_low else 0)
        gain = 1.0 if cycle == 0 else 2.0 * (1 + stage.gamma)
        state = keep * gain * state - (1 + stage.delta) * digit + stage.offset
        digits.append(digit)
    final = 1 if state > stage.comparator_offset else 0
    return Conversion(count, digits, final, residue, combine(count, digits, final), decisions)


def first_stage_transitions(low=-0.98, high=0.98, step=1.0 / 8192, stage=None):
    """Inputs where the count N of the stage (ideal unless given) steps, found by a sweep of x."""
    found, x = [], low
    last = convert(x, stage).count
    while x < high:
        x += step
        count = convert(x, stage).count
        if count != last:
            found.append(x)
            last = count
    return found


def over_range_step(stage):
    """Code step in LSB where the over-range digit changes by one, first order in gamma.

    The over-range cycle comes before the first doubling (j = 1 of Rossi, Tanner and Farine,
    Section III-B), so these are the cyclic conversion's major transitions, [0, 1, 0, ...] against
    [-1, -1, 0, ...] after d0, and Table I gives gamma 3 2^(n-2). The code falls by that much as
    x rises through the transition when gamma is positive. The first-stage residue transitions
    carry no gamma here, because the over-range cycle does not double."""
    return -stage.gamma * 3 * 2 ** (CYCLIC_BITS - 2)


def sine_inputs(count=4096, cycles=67, amplitude_dbfs=-0.5, phase=0.1):
    """A coherent sine, cycles periods over count conversions, as x = Vin / Vref."""
    amplitude = 10 ** (amplitude_dbfs / 20)
    return [amplitude * math.sin(2 * math.pi * cycles * k / count + phase) for k in range(count)]


def gaussian(sigma_x, seed):
    """A noise source for convert(): one sample of sigma_x rms (units of Vref) a call, from a fixed seed."""
    generator = random.Random(seed)
    return lambda: generator.gauss(0.0, sigma_x)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    spectrum = numpy.abs(numpy.fft.rfft(numpy.asarray(codes, dtype=float) - numpy.mean(codes))) ** 2
    if len(codes) < 16 or not 0 < cycles < len(spectrum) - 1:
        raise ValueError(f"{len(codes)} codes hold no bin {cycles}")
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no signal or no error")
    return 10 * math.log10(signal / rest)


def sine_sndr(stage=None, sigma_x=0.0, seed=1, count=4096, cycles=67, amplitude_dbfs=-0.5):
    """SNDR of the model converting a coherent sine with input-referred noise sigma_x a sample."""
    noise = gaussian(sigma_x, seed) if sigma_x else None
    codes = [convert(x, stage, noise).code for x in sine_inputs(count, cycles, amplitude_dbfs)]
    return sndr_db(codes, cycles), codes

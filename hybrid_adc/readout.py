"""Reading codes, times and currents from ngspice's printed values."""

import math
import re

BITS = 12
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReadError(Exception):
    pass


def values(text):
    """{name: [values]} of the lines 'name = number' that ngspice printed, in order."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", text):
        found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def one(found, name):
    """The single finite value printed under name."""
    numbers = found.get(name.lower())
    if not numbers:
        raise ReadError(f"no value '{name}' was printed")
    if len(set(numbers)) > 1:
        raise ReadError(f"'{name}' was printed {len(numbers)} times with different values")
    if not math.isfinite(numbers[0]):
        raise ReadError(f"'{name}' is not finite")
    return numbers[0]


def code(found, prefix, high, bits=BITS):
    """The code whose bit k was printed as PREFIXk (volts), read against a supply of high volts.

    A bit within 20% of mid-supply is neither 0 nor 1, and fails."""
    result = 0
    for bit in range(bits):
        volts = one(found, f"{prefix}{bit}")
        if abs(volts - high / 2) < 0.3 * high:
            raise ReadError(f"{prefix}{bit} is {volts:.3g} V, neither 0 nor 1")
        result |= (volts > high / 2) << bit
    return result


def average_current_ua(found, name):
    """A supply's average current in uA, from its source's branch current (negative when it delivers)."""
    return -one(found, name) * 1e6


def measure_lines(reads, high, delay="50n"):
    """.control lines that print the DOUT bits at each DRDY, as code<read>_<bit>."""
    lines = []
    for read in range(1, reads + 1):
        lines += [
            f"meas tran t_drdy{read} when v(drdy)={high / 2:g} rise={read}",
            f"let t_read{read} = t_drdy{read} + {delay}",
            f"foreach bit {' '.join(map(str, range(BITS)))}",
            f"  meas tran code{read}_$bit find v(dout$bit) at=$&t_read{read}",
            "end",
        ]
    return lines


def decision_lines(first_edge, clocks, period, early=5e-9):
    """.control lines that print both comparator outputs shortly before each of clocks rising CLK edges,
    as dh<k> and dl<k>, k counting from 1 at first_edge."""
    return [
        f"let t_edge = {first_edge - early:g}",
        f"foreach k {' '.join(map(str, range(1, clocks + 1)))}",
        "  meas tran dh$k find v(cmph) at=$&t_edge",
        "  meas tran dl$k find v(cmpl) at=$&t_edge",
        f"  let t_edge = t_edge + {period:g}",
        "end",
    ]


def decisions(found, clocks, high):
    """The comparator decisions as one character a clock: '+' above both thresholds, '-' below both,
    '0' between them. CMPH high with CMPL low, or a level near mid-supply, fails."""
    pattern = []
    for k in range(1, clocks + 1):
        levels = []
        for name in (f"dh{k}", f"dl{k}"):
            volts = one(found, name)
            if abs(volts - high / 2) < 0.3 * high:
                raise ReadError(f"{name} is {volts:.3g} V, neither 0 nor 1")
            levels.append(volts > high / 2)
        above_high, above_low = levels
        if above_high and not above_low:
            raise ReadError(f"clock {k}: CMPH is high while CMPL is low")
        pattern.append("+" if above_high else "0" if above_low else "-")
    return "".join(pattern)

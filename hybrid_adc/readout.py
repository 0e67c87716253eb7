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

"""Block runs that give the model its parameters."""

import math
import re
from pathlib import Path

from . import model, readout, stage, transient

BOLTZMANN = 1.380649e-23
VRC = stage.VRC
# Ideal feed-forward gain g = Cin / Cf at the comparator input
FEEDFORWARD = 0.5
NOISE_START, NOISE_STOP = 1e3, 10e9
CAPACITOR = re.compile(r"(?im)^\s*(x\w+)\s+\S+\s+\S+\s+cap_cmim\s+w\s*=\s*([\d.]+)u\s+l\s*=\s*([\d.]+)u\s*$")
# One unit each of Cin and Cr, as capnet draws them
SAMPLING = ("xcinp", "xcrp")


class BlockError(readout.ReadError):
    pass


def capacitor_sizes(netlist_text, names=SAMPLING):
    """{instance: (w_um, l_um)} of the named cap_cmim instances of the cell netlist."""
    found = {}
    for match in CAPACITOR.finditer(netlist_text):
        found.setdefault(match[1].lower(), (float(match[2]), float(match[3])))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the netlist holds no cap_cmim instance {', '.join(missing)}")
    return {name: found[name] for name in names}


def ota_deck(run, sizes, bench=transient.ROOT / "benches/ota_ac.sp"):
    """The OTA with its feedback network in the incremental transfer state, as the ota_ac bench
    loads it but with Cx off the summing nodes, for its DC gain, offset and noise, and the
    sampling capacitors alone for their values."""
    text = Path(bench).read_text()
    body = text.split("\n.control", 1)
    if len(body) != 2:
        raise BlockError(f"{bench} has no .control block")
    circuit = body[0].split("\n", 1)[1]

    # take Cx off the summing nodes
    circuit, count = re.subn(r"(?m)^rxtop high xtop 1k$", "rxtop low xtop 1k", circuit)
    if count != 1:
        raise BlockError(f"{bench} does not hold the Cx top switch line high once")

    capacitors = []
    for index, (name, (width, length)) in enumerate(sizes.items()):
        capacitors += [f"vcap{index} cap{index} 0 dc 0.6 ac 0",
                       f"x{name}_alone cap{index} 0 cap_cmim w={width:g}u l={length:g}u"]
    measures = []
    for index, name in enumerate(sizes):
        measures += [f"alter @vcap{index}[acmag] = 1",
                     "ac lin 1 1meg 1meg",
                     f"let c_{name} = abs(i(vcap{index})) / (2 * pi * 1e6)",
                     f"print c_{name}",
                     f"alter @vcap{index}[acmag] = 0"]
    return "\n".join([
        "* OTA in the incremental transfer state, gain, offset and noise",
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        circuit.rstrip(),
        "",
        "* sampling capacitors on their own",
        *capacitors,
        "",
        ".control",
        "set num_threads=1",
        "op",
        "",
        "* read the gain and offset about the output's centre",
        "dc vtarget -0.3 0.3 0.005",
        "let outd = v(outp) - v(outn)",
        "let ind = v(gp) - v(gn)",
        "let gain = deriv(outd) / deriv(ind)",
        "meas dc gain_centre find gain when outd = 0",
        "meas dc offset_v find ind when outd = 0",
        "let in03 = abs(outd) le 0.3",
        "let gain_lowest = vecmin(gain * in03 + 1e9 * (1 - in03))",
        "print gain_lowest",
        "",
        "* noise at the summing nodes, each device's share summed over the band",
        "op",
        "alter @vinpsrc[acmag] = 1",
        f"noise v(sp, sn) vinpsrc dec 20 {NOISE_START:g} {NOISE_STOP:g} 1",
        "print all",
        "alter @vinpsrc[acmag] = 0",
        "",
        *measures,
        ".endc",
        ".end",
        "",
    ])


NOISE_LINE = re.compile(rf"(?m)^onoise_total_(\S+)\s*=\s*({readout.NUMBER})\s*$")


def device_noise(text, part=".xota.", left_out=("flicker", "1overf")):
    """Summed rms thermal noise of the devices whose name holds part, from ngspice's totals.

    ngspice prints onoise_total_<device>_<source> for each noise source of a device, and a device
    total that reads far too high for the kit's compiled MOS models, so only the sources are summed,
    flicker noise left out. A source is a name whose last _word, taken off, leaves a printed device."""
    printed = {}
    for match in NOISE_LINE.finditer(text):
        printed.setdefault(match[1].lower(), float(match[2]))
    names = set(printed)
    total, sources = 0.0, 0
    for name in names:
        device, _, source = name.rpartition("_")
        if part not in name or device not in names or source in left_out:
            continue
        value = printed[name]
        if not math.isfinite(value) or value < 0:
            raise BlockError(f"the noise of {name} reads {value}")
        total += value ** 2
        sources += 1
    if not sources:
        raise BlockError(f"no noise source under '{part}' was printed")
    return math.sqrt(total), sources


def ota_figures(found, text):
    """Gain, offset, capacitor values and noise of the OTA run, from its values and its log."""
    gain = readout.one(found, "gain_centre")
    if gain <= 0:
        raise BlockError(f"the OTA's gain at the output's centre is {gain:.4g}")
    ota_noise, devices = device_noise(text)
    return {
        "ota_gain_db": 20 * math.log10(gain),
        "ota_gain_lowest_db": 20 * math.log10(readout.one(found, "gain_lowest")),
        "ota_offset_mv": readout.one(found, "offset_v") * 1e3,
        "summing_noise_uv": readout.one(found, "onoise_total") * 1e6,
        "ota_noise_uv": ota_noise * 1e6,
        "ota_noise_sources": devices,
        "cin_ff": readout.one(found, "c_xcinp") * 1e15,
        "cr_ff": readout.one(found, "c_xcrp") * 1e15,
    }


def comparator_deck(run, bench=transient.ROOT / "benches/comparator_dc.sp"):
    """The comparator threshold bench on the row's header."""
    text = Path(bench).read_text()
    title, circuit = text.split("\n", 1)
    return "\n".join([title, f'.include "{run["header"]}"', f'.include "{run["netlist"]}"', circuit])


def comparator_figures(found):
    """Thresholds at the OTA output in mV and the feed-forward gain of the comparator run."""
    return {
        "threshold_zero_mv": readout.one(found, "thr_zero_mv"),
        "threshold_ref_mv": readout.one(found, "thr_ref_mv"),
        "feedforward_gain": readout.one(found, "ff_gain"),
    }


def model_stage(transfers, comparator):
    """model.Stage from the stage bench's transfer parameters and the comparator's thresholds.

    Both comparators are the same circuit with the references swapped, so the low threshold lies
    as far below the zero-mode threshold as the high one lies above it."""
    zero = comparator["threshold_zero_mv"] * 1e-3 / VRC
    high = comparator["threshold_ref_mv"] * 1e-3 / VRC
    return model.Stage(
        alpha=transfers["alpha"], beta=transfers["beta"], gamma=transfers["gamma"], delta=transfers["delta"],
        leak=transfers["leak"], offset=transfers["offset"], comparator_offset=zero,
        threshold_high=high, threshold_low=2 * zero - high,
        feedforward=comparator["feedforward_gain"] / FEEDFORWARD)


def print_stage(stage):
    """Print every parameter of a model.Stage, one a line."""
    for name in ("alpha", "beta", "gamma", "delta", "leak", "offset", "comparator_offset",
                 "threshold_high", "threshold_low", "feedforward"):
        print(f"  {name} = {getattr(stage, name):.6g}")


def sample_noise_v(temp_c, cin, cr, summing_v):
    """Input-referred rms noise of one incremental sample, in V.

    kT/C of Cin and Cr on both sides in both phases, Cr's charge referred to the input through
    Cin; the OTA's noise at the summing nodes leaves (Cin + Cr) v on Cf when the transfer ends."""
    kt = BOLTZMANN * (temp_c + 273.15)
    sampled = 2 * 2 * kt * (1 / cin + cr / cin ** 2)
    ota = ((cin + cr) / cin * summing_v) ** 2
    return math.sqrt(sampled), math.sqrt(ota)


def conversion_noise_v(sample_v, samples=2 * model.INTEGRATIONS):
    """rms noise of a conversion, in V: the double integration weighs each sample by 1 / 64."""
    return sample_v / math.sqrt(samples)

"""Cyclic doubling-ratio bench."""

import fcntl
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import model, readout, trim
from .transient import ERRORS, SimulationError

BITS = 5
TARGET = 2.0
VIN = 0.2
CLOCK = 200e-9
EDGE = 1e-9
VCM = 0.6
TYPICAL_VDD = 1.2
SETTLE_CLOCKS = 15
BLOCK_CLOCKS = 6
# The ratio at mid-code and with each trim bit flipped gives the ratio of every word. The
# session has room for one more word, the one that the procedure picks.
BASE_WORD = trim.MID_CODE
MODEL_WORDS = (BASE_WORD, *(BASE_WORD ^ (1 << bit) for bit in range(BITS)))
WORDS = len(MODEL_WORDS) + 1
STEP = 5e-9
RELTOL = 1e-4
COMMON_LIMIT = 0.1
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}
LIB_LINE = re.compile(r"(?im)^(\s*\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_([a-z]+)(_mismatch|_stat)?(\s*)$")
DONE = "cyclic_ratio_done"

# Phase edges within a clock: P1 3 to 94 ns, P1E 3 to 92 ns, P2 100 to 196 ns
P1_RISE, P1_FALL, P1E_FALL = 3e-9, 94e-9, 92e-9
P2_RISE, P2_FALL = 100e-9, 196e-9
READ = 90e-9
RESET = 97e-9
PAUSE = 150e-9
PD_RELEASE = 150e-9
PHASES = ("p1", "p1b", "p1e", "p2", "p2b")


def typical_header(text):
    """The header of the same sample at typical: typical model sections, 27 C, 1.2 V, same seed."""
    header, count = LIB_LINE.subn(lambda match: f"{match[1]}{match[2]}_{TYPICAL[match[2].lower()]}{match[4] or ''}{match[5]}", text)
    if not count:
        raise readout.ReadError("the header holds no model section to move to typical")
    header, temps = re.subn(r"(?im)^(\s*\.temp\s+)\S+", r"\g<1>27", header)
    if temps != 1:
        raise readout.ReadError(f"the header sets the temperature {temps} times, not once")
    header, supplies = re.subn(r"(?im)^(\s*\.param\b.*?\bvdd\s*=\s*)[^\s]+", rf"\g<1>{TYPICAL_VDD:g}", header)
    if supplies != 1:
        raise readout.ReadError(f"the header sets vdd {supplies} times, not once")
    return header


def ratio_model(ratios, base=BASE_WORD):
    """Ratio of any word from the measured ratios at base and with each bit of base flipped.

    The trim capacitors add to Cx, so each bit adds its own step to the ratio."""
    missing = [word for word in (base, *(base ^ (1 << bit) for bit in range(BITS))) if word not in ratios]
    if missing:
        raise readout.ReadError(f"no ratio was measured at word {', '.join(map(str, missing))}")
    weights = []
    for bit in range(BITS):
        flipped = base ^ (1 << bit)
        weight = (ratios[flipped] - ratios[base]) * (1 if flipped > base else -1)
        if weight <= 0:
            raise readout.ReadError(f"trim bit {bit} lowers the ratio by {-weight:.6f} instead of raising it")
        weights.append(weight)

    def ratio_of(word):
        if not 0 <= word < 1 << BITS:
            raise readout.ReadError(f"word {word} is not a {BITS}-bit trim word")
        return ratios[base] + sum(((word >> bit & 1) - (base >> bit & 1)) * weight for bit, weight in enumerate(weights))
    return ratio_of


def pick_word(ratios, report=print):
    """The word that the production procedure picks on the model with these ratios.

    The model's leakage is zero, so gamma carries the whole doubling error."""
    ratio_of = ratio_model(ratios)
    part = trim.ModelPart(lambda word: ratio_of(word) / TARGET - 1)
    return trim.pick_word(part, report=report).word


def typical_pick(ratio_at, report=print):
    """Ratios at the model's words, the word picked on the model, and the ratio at that word."""
    ratios = {}
    for word in MODEL_WORDS:
        ratios[word] = ratio_at(word)
        report(f"typical: word {word:2d}, ratio {ratios[word]:.6f}")
    word = pick_word(ratios, report)
    if word not in ratios:
        expected = ratio_model(ratios)(word)
        ratios[word] = ratio_at(word)
        report(f"typical: word {word:2d}, ratio {ratios[word]:.6f}, the model's {expected:.6f}")
    return word, ratios


def ratio(found):
    """Doubling ratio from the outputs read before and after one doubling, for both input signs."""
    before = readout.one(found, "out_before_pos") - readout.one(found, "out_before_neg")
    after = readout.one(found, "out_after_pos") - readout.one(found, "out_after_neg")
    if abs(before) < VIN / 4:
        raise readout.ReadError(f"the integrated step is {before * 1e3:.1f} mV, so the input never reached Cf")
    value = after / before
    if not 1.8 < value < 2.2:
        raise readout.ReadError(f"the doubling ratio {value:.5g} is far outside the trim range")
    return value


def pwl(name, node, initial, steps, complement=False):
    """A source that starts at initial and follows (time, level) steps with 1 ns edges, through 1 kohm."""
    text = []
    for inverse in (False, True) if complement else (False,):
        level = 1 - initial if inverse else initial
        points = [f"0 {{{level}*vdd}}"]
        for time, value in steps:
            value = 1 - value if inverse else value
            if value != level:
                points += [f"{time:.6g} {{{level}*vdd}}", f"{time + EDGE:.6g} {{{value}*vdd}}"]
                level = value
        suffix = "b" if inverse else ""
        text.append(f"v{name}{suffix} {node}{suffix}_source 0 pwl({' '.join(points)})")
        text.append(f"r{name}{suffix} {node}{suffix}_source {node}{suffix} 1k")
    return text


def block(index, settle=SETTLE_CLOCKS):
    """Clocks of one word's measurement: integrate, double and read, for each input sign."""
    base = settle + BLOCK_CLOCKS * index
    return {"pos": (base, base + 1, base + 2), "neg": (base + 3, base + 4, base + 5)}


def pause_time(index, settle=SETTLE_CLOCKS):
    """Where the run stops before word index: inside the reset half of the clock before its block."""
    return (settle + BLOCK_CLOCKS * index - 1) * CLOCK + PAUSE


def deck(header, netlist, blocks, settle=SETTLE_CLOCKS):
    """The integrator alone (ota, bias, capnet), with its switch lines driven from the bench."""
    reset, sample, cx_sample, cx_top, inputs = [], [], [], [], []
    for index in range(blocks):
        clocks = block(index, settle)
        for sign, polarity in (("pos", 1), ("neg", -1)):
            integrate, double, read = (clock * CLOCK for clock in clocks[sign])
            reset += [(integrate + EDGE, 0), (read + RESET, 1)]
            sample += [(integrate + P1_RISE, 1), (integrate + P1_FALL, 0)]
            cx_sample += [(double + P1_RISE, 1), (double + P1_FALL, 0)]
            cx_top += [(double + P2_RISE, 1), (double + P2_FALL, 0)]
            inputs.append((integrate + EDGE, double + EDGE, polarity))

    def input_source(node, polarity):
        points = ["0 0.6"]
        for on, off, sign in inputs:
            level = 0.6 + polarity * sign * VIN / 2
            points += [f"{on:.6g} 0.6", f"{on + EDGE:.6g} {level:g}", f"{off:.6g} {level:g}", f"{off + EDGE:.6g} 0.6"]
        return [f"v{node} {node}_source 0 pwl({' '.join(points)})", f"r{node} {node}_source {node} 500"]

    def phase(name, high, rise, fall):
        low = f"{{vdd}} 0" if high else f"0 {{vdd}}"
        return f"v{name} {name}_source 0 pulse({low} {rise:g} 1n 1n {fall - rise - EDGE:g} {CLOCK:g})"

    lines = [
        "* cyclic doubling ratio of the integrator",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "* The ratio moved by 1.4e-5 between reltol 1e-3 and 1e-4, so the tighter one is set here.",
        f".option reltol={RELTOL:g}",
        "",
        "* supplies and references",
        "vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 1",
        "vrefp vrefp_source 0 0.85",
        "vrefn vrefn_source 0 0.35",
        "vcm vcm_source 0 0.6",
        "rrefp vrefp_source vrefp 20",
        "rrefn vrefn_source vrefn 20",
        "rcm vcm_source vcm 20",
        "vpd pd_source 0 0",
        "rpd pd_source pd 1k",
        "",
        "* amplifier power-down for the first clock",
        "* The operating point leaves the CMFB node wherever leakage puts it. The OTA's power-down",
        "* clamps hold it and both outputs at VCM instead, so the CMFB capacitors start near their",
        "* working charge while the bias runs.",
        *pwl("pdamp", "pd_amp", 1, [(PD_RELEASE, 0)]),
        "",
        "* phases, with the gaps of clkgen",
        phase("p1", False, P1_RISE, P1_FALL),
        phase("p1b", True, P1_RISE, P1_FALL),
        phase("p1e", False, P1_RISE, P1E_FALL),
        phase("p2", False, P2_RISE, P2_FALL),
        phase("p2b", True, P2_RISE, P2_FALL),
        *(f"r{name} {name}_source {name} 200" for name in PHASES),
        *(f"xwire{name} {name} 0 cparasitic c=30f" for name in PHASES),
        "",
        "* switch lines",
        *pwl("rst", "cfrst", 1, reset, complement=True),
        *pwl("smp", "smp", 0, sample, complement=True),
        *pwl("xsmp", "xsmp", 0, cx_sample, complement=True),
        *pwl("xtop", "xtop", 0, cx_top),
        "",
        "* static lines: Cf straight, input straight, d = 0",
        *(f"v{line} {line} 0 {{vdd}}" for line in ("cfas", "cfbs", "cfbxb", "inxb", "dzero", "dposb", "dnegb")),
        *(f"v{line} {line} 0 0" for line in ("cfax", "cfbsb", "cfbx", "inx", "dzerob", "dpos", "dneg")),
        "",
        "* trim word, set by alter while the run is paused",
        *(f"vt{bit} t{bit}_source 0 dc 0" for bit in range(BITS)),
        *(f"rt{bit} t{bit}_source t{bit} 1k" for bit in range(BITS)),
        "",
        "* input",
        *input_source("vinp", 1),
        *input_source("vinn", -1),
        "",
        "* integrator",
        "xbias pd vbp vbpc vbn vbnc vcmi vdd 0 bias",
        "xamp sn sp outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b pd_amp 0 vdd 0 ota",
        "xnet vinp vinn vrefp vrefn vcm vcmi sp sn outp outn vsp vsn t0 t1 t2 t3 t4 p1e p2",
        "+ inx inxb smp smpb dpos dposb dneg dnegb dzero dzerob xsmp xsmpb xtop cfas cfax cfbs cfbsb",
        "+ cfbx cfbxb cfrst cfrstb vdd 0 capnet",
        "",
        "* comparator stand-ins",
        "* Two comparators load each output and each input line with about 100 fF.",
        "xloadp outp 0 cap_cmim w=8u l=8u",
        "xloadn outn 0 cap_cmim w=8u l=8u",
        "xloadsp vsp vcm cap_cmim w=8u l=8u",
        "xloadsn vsn vcm cap_cmim w=8u l=8u",
        "xwirep outp 0 cparasitic c=15f",
        "xwiren outn 0 cparasitic c=15f",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_lines(index, settle=SETTLE_CLOCKS):
    """Commands that print the outputs before and after the doublings of word index, and their common mode."""
    clocks = block(index, settle)
    lines = ["let out = v(outp) - v(outn)", "let common = (v(outp) + v(outn)) / 2"]
    for sign in ("pos", "neg"):
        _, double, read = clocks[sign]
        lines += [
            f"meas tran out_before_{sign} find out at={double * CLOCK + READ:.6g}",
            f"meas tran out_after_{sign} find out at={read * CLOCK + READ:.6g}",
        ]
    lines.append(f"meas tran out_common find common at={clocks['neg'][2] * CLOCK + READ:.6g}")
    return lines


class Session:
    """One ngspice process on one header, paused between words, so every word sees the same die."""

    def __init__(self, header, netlist, folder, name, vdd, words):
        self.folder = Path(folder)
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck(header, netlist, words))
        self.log = open(self.folder / f"{name}.log", "w")
        self.vdd = vdd
        self.words = words
        self.index = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.path.name], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(kill=error is not None)

    def command(self, lines):
        self.process.stdin.write("\n".join([*lines, f"echo {DONE}", ""]))
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == DONE:
                break
            output.append(line)
        else:
            raise SimulationError(f"ngspice stopped during {self.path.name}; see {self.log.name}")
        text = "".join(output)
        found = ERRORS.search(text)
        if found:
            raise SimulationError(f"ngspice failed on {self.path.name}: {found[0].strip()}; see {self.log.name}")
        return text

    def ratio(self, word):
        """Doubling ratio with the trim word set during the reset before the next block."""
        if self.index >= self.words:
            raise SimulationError(f"{self.path.name} has room for {self.words} words only")

        # settle the common mode in reset, then pause before the first block
        if self.index == 0:
            stop = pause_time(self.words) + CLOCK
            text = self.command([
                "save outp outn", f"stop when time = {pause_time(0):.6g}", f"tran 1n {stop:.6g} 0 {STEP:g}",
                "let common = (v(outp) + v(outn)) / 2",
                f"meas tran settled_common find common at={(SETTLE_CLOCKS - 1) * CLOCK + READ:.6g}"])
            self.check_common(readout.one(readout.values(text), "settled_common"), f"after {SETTLE_CLOCKS} reset clocks")

        settings = [f"alter vt{bit} dc = {self.vdd * ((word >> bit) & 1):g}" for bit in range(BITS)]
        text = self.command(["delete all", *settings, f"stop when time = {pause_time(self.index + 1):.6g}", "resume",
                             *measure_lines(self.index)])
        found = readout.values(text)
        self.index += 1
        self.check_common(readout.one(found, "out_common"), f"at word {word}")
        return ratio(found)

    def check_common(self, common, when):
        if abs(common - VCM) > COMMON_LIMIT:
            raise readout.ReadError(f"the output common mode is {common:.3f} V {when} in {self.path.name}, "
                                    f"more than {COMMON_LIMIT * 1e3:.0f} mV from VCM, so the OTA has not settled")

    def close(self, kill=False):
        if self.process.poll() is None:
            if kill:
                self.process.kill()
            else:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            self.process.wait()
        self.log.close()


def shared_search(typical, netlist, folder, search):
    """The word pick of this sample at typical, run once for every corner of a sign-off run.

    A sample's typical header is the same at every corner but for its title, so the first run of
    the sample picks, under a lock, and the runs at the other corners read its result from
    beside their run folders. Runs whose header, cells, bench or procedure differ never share a pick.
    Returns the word, the ratios measured, and whether they were read."""
    text = typical.read_text()
    body = text.split("\n", 1)[1] if text.startswith("*") else text
    sources = [Path(path).read_text() for path in (__file__, trim.__file__, model.__file__)]
    key = hashlib.sha256("\0".join([body, Path(netlist).read_text(), *sources]).encode()).hexdigest()[:20]
    store = Path(folder).parent / "typical_searches"
    store.mkdir(exist_ok=True)
    result = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            return (*read_search(result), True)
        word, ratios = search()
        partial = result.with_suffix(".part")
        partial.write_text(json.dumps({"word": word, "ratios": {str(k): v for k, v in ratios.items()}}))
        partial.replace(result)
        return word, ratios, False


def read_search(path):
    """Word and ratios of a stored search, refusing anything that is not one."""
    try:
        data = json.loads(Path(path).read_text())
        word = data["word"]
        ratios = {int(k): float(v) for k, v in data["ratios"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise readout.ReadError(f"{path} is not a stored search: {error}") from None
    if not isinstance(word, int) or word not in ratios or not all(1.8 < v < 2.2 for v in ratios.values()):
        raise readout.ReadError(f"{path} holds no valid word and ratios")
    return word, ratios


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
        seed = os.environ.get("SIGNOFF_SEED", "none")
    except KeyError as missing:
        print(f"cyclic_ratio: {missing} is not set: run this bench through signoff", file=sys.stderr)
        return 1

    try:
        # build the typical header of this sample
        corner_text = header.read_text()
        typical = folder / "typical_header.spice"
        typical.write_text(typical_header(corner_text))

        # pick the word at typical, once a sample
        print(f"picking the trim word at typical for seed {seed}", flush=True)

        def search():
            with Session(typical, netlist, folder, "typical", TYPICAL_VDD, WORDS) as session:
                return typical_pick(session.ratio, report=lambda line: print(line, flush=True))
        before = resource.getrusage(resource.RUSAGE_SELF).ru_utime
        word, ratios, shared = shared_search(typical, netlist, folder, search)
        if shared:
            for tried, value in sorted(ratios.items()):
                print(f"typical: word {tried:2d}, ratio {value:.6f}, read from this sample's run at another corner", flush=True)
        else:
            spent = resource.getrusage(resource.RUSAGE_SELF).ru_utime - before
            print(f"typical: the pick on the model took {spent:.1f} CPU seconds", flush=True)
        ratio_typical = ratios[word]
        print(f"typical: word {word} held, ratio {ratio_typical:.6f}", flush=True)

        # measure the held word at the corner
        if typical.read_text() == corner_text:
            print(f"{corner} is typical, so the ratio is taken from the typical runs", flush=True)
            ratio_corner = ratio_typical
        else:
            print(f"measuring word {word} at {corner}", flush=True)
            with Session(header, netlist, folder, "corner", vdd, 1) as session:
                ratio_corner = session.ratio(word)
            print(f"{corner}: word {word:2d}, ratio {ratio_corner:.6f}", flush=True)
    except (SimulationError, readout.ReadError, trim.TrimError, OSError, ValueError) as error:
        print(f"cyclic_ratio: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"word = {word}")
    print(f"ratio_typical = {ratio_typical:.7f}")
    print(f"ratio = {ratio_corner:.7f}")
    print(f"error_pct = {abs(ratio_corner / TARGET - 1) * 100:.5f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

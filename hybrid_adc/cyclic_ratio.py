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

from . import model, readout, stage, transient, trim
from .transient import ERRORS, SimulationError

BITS = 5
TARGET = 2.0
CLOCK = 200e-9
CLOCK_EDGE = 0.5e-9
VCM = 0.6
TYPICAL_VDD = 1.2
# +/-40 mV on each input, 80 mV differential: a state of 0.16 Vrc (40 mV at the output), which
# the doubling takes to 0.32 Vrc with both comparators deciding 0 at +/-Vrc/4
VIN = 0.08
# The steps of both signs must lie at least half of their ideal 80 mV apart
VA_MIN = 0.04
# Room for the words that the trim procedure visits at typical; it usually needs two or three
WORDS = 6
# Reltol 3e-4 read the ratio within 0.003 % of 1e-4 and 1e-3 read it 0.018 % high at ss_cold
RELTOL = 3e-4
# VCMI climbs for microseconds after the start, at ss_cold by about 50 mV, and there the ratio of
# the first block reads 0.06 % below its settled value. A run without mismatch counts once a
# corner the blocks after which the ratio holds within SETTLED_PCT, and every session of that
# corner repeats its first word for that many blocks. The corner's other runs go on with their
# blocks while the count is made.
SETTLED_PCT = 0.003
SETTLE_BLOCKS = 6
COMMON_LIMIT = 0.05
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}
LIB_LINE = re.compile(r"(?im)^(\s*\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_([a-z]+)(_mismatch|_stat)?(\s*)$")
DONE = "cyclic_ratio_done"

# Enables of each clock, as the controller steps them
# After a clock of TIE, each word's block resets Cf, samples the input with Cf crossed,
# as the second integration does, and doubles once, for each input sign. The comparators sample
# the outputs as in a conversion, and the residue stays inside +/-Vrc/4, so both decide 0 and
# no reference charge enters the doubling. The ratio is (Vb+ - Vb-) / (Va+ - Va-), read 1 ns
# before the edges that end the sampling and the doubling clocks, so offsets cancel between
# the signs.
START = (("tie", "rstf rf tie"),)
BLOCK = (("reset", "rstf rf"), ("sample", "integ xcf"), ("double", "xcf dbl ref tern rf"))
SIGNS = (("pos", 1), ("neg", -1))
BLOCK_CLOCKS = len(BLOCK) * len(SIGNS)
# Reads 1 ns before a clock's last edge; the comparator outputs 5 ns before it
READ_BEFORE = 1e-9
DECISION_BEFORE = 5e-9
# The trim word changes 40 ns into a block's first clock, inside P1, where P1E holds the Cx
# top plates and the trim capacitors on VCMI and Cf is in reset
PAUSE = 40e-9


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


def typical_pick(ratio_at, report=print):
    """The word that the production procedure picks at typical, and the ratios of the words that it visited.

    The procedure reads its code steps from the conversion equations, whose doubling error at each
    word it visits is the ratio measured at that word on this sample. The model's leakage is zero,
    so gamma carries the whole doubling error."""
    ratios = {}

    def gamma(word):
        if word not in ratios:
            ratios[word] = ratio_at(word)
            report(f"typical: word {word:2d}, ratio {ratios[word]:.6f}")
        return ratios[word] / TARGET - 1
    word = trim.pick_word(trim.ModelPart(gamma), report=report).word
    return word, ratios


def schedule(blocks):
    """(clock name, enables, input sign) of every clock of a run of this many blocks."""
    clocks = [(name, frozenset(enables.split()), 0) for name, enables in START]
    for index in range(blocks):
        for sign_name, sign in SIGNS:
            clocks += [(f"{name}_{sign_name}{index}", frozenset(enables.split()), sign) for name, enables in BLOCK]
    return clocks


def block_start(index):
    """Time of the CLK edge that begins block index."""
    return (len(START) + BLOCK_CLOCKS * index) * CLOCK


def clock_end(index, sign_name, name):
    """Time of the CLK edge that ends the named clock of block index."""
    offset = [f"{clock}_{sign}" for sign, _ in SIGNS for clock, _ in BLOCK].index(f"{name}_{sign_name}")
    return block_start(index) + (offset + 1) * CLOCK


def pause_time(index):
    """Where the run stops before block index; pause_time(blocks) ends a run of that many blocks."""
    return block_start(index) + PAUSE


def deck(header, netlist, core, vdd, blocks):
    """The analog core with CLK, the enables and the input from bench sources, the trim word set by alter."""
    clocks = schedule(blocks)
    times = [number * CLOCK for number in range(len(clocks))]
    nodes = stage.core_nodes(stage.core_ports(Path(core).read_text()))

    # enables from the controller's side, each through a gate's output resistance
    enable_lines = []
    for name in stage.ENABLES:
        levels = [vdd if name in enables else 0.0 for _, enables, _ in clocks]
        enable_lines += [
            f"ven{name} {name}_source 0 pwl({stage.steps_pwl(levels, times, stage.ENABLE_DELAY, levels[0])})",
            f"ren{name} {name}_source {name} {stage.ENABLE_SOURCE}",
            f"xwen{name} {name} 0 cparasitic c=5f"]

    # input of each block's sign from the start of its reset clock
    inputs = [VCM + sign * VIN / 2 for _, _, sign in clocks]
    stop = pause_time(blocks)
    lines = [
        f"* cyclic doubling ratio of the stage as the macro builds it, {blocks} blocks",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{core}"',
        *transient.SOLVER,
        "* The ratio moved by 1.4e-5 between reltol 1e-3 and 1e-4, so the tighter one is set here.",
        f".option reltol={RELTOL:g}",
        "",
        "* supplies, and the references through 10 ohm",
        f"vdda vdda 0 {vdd:g}",
        f"vddd vddd 0 {vdd:g}",
        "vrefp refp_source 0 0.85",
        "vrefn refn_source 0 0.35",
        "vcm cm_source 0 0.6",
        "rrefp refp_source vrefp 10",
        "rrefn refn_source vrefn 10",
        "rcm cm_source vcm 10",
        "",
        "* input through 100 ohm a side",
        f"vinp inp_source 0 pwl({stage.steps_pwl(inputs, times, 0.0, inputs[0])})",
        f"vinn inn_source 0 pwl({stage.steps_pwl([2 * VCM - level for level in inputs], times, 0.0, 2 * VCM - inputs[0])})",
        "rinp inp_source vinp 100",
        "rinn inn_source vinn 100",
        "",
        "* 5 MHz clock with 0.5 ns edges through 50 ohm, and the power-down pin low",
        f"vclk clk_source 0 pulse(0 {vdd:g} 0 {CLOCK_EDGE:g} {CLOCK_EDGE:g} {CLOCK / 2 - CLOCK_EDGE:g} {CLOCK:g})",
        "rclk clk_source clk 50",
        "vpd pd_source 0 0",
        "rpd pd_source pd 50",
        "",
        "* trim word, set by alter while the run is paused",
        *(f"vt{bit} t{bit}_source 0 dc 0" for bit in range(BITS)),
        *(f"rt{bit} t{bit}_source t{bit} 1k" for bit in range(BITS)),
        *(f"xwt{bit} t{bit} 0 cparasitic c=5f" for bit in range(BITS)),
        "",
        "* enables from the controller's side, each through a gate's output resistance",
        *enable_lines,
        "",
        "* analog core",
        f"xcore {' '.join(nodes)} adc_core",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def measure_lines(index):
    """Commands that print Va and Vb of both signs of block index, their common modes and the doubling's decisions."""
    lines = ["let out = v(xcore.outp) - v(xcore.outn)", "let common = (v(xcore.outp) + v(xcore.outn)) / 2"]
    for sign_name, _ in SIGNS:
        sample = clock_end(index, sign_name, "sample") - READ_BEFORE
        double = clock_end(index, sign_name, "double")
        lines += [
            f"meas tran va_{sign_name} find out at={sample:.6g}",
            f"meas tran vb_{sign_name} find out at={double - READ_BEFORE:.6g}",
            f"meas tran common_a_{sign_name} find common at={sample:.6g}",
            f"meas tran common_b_{sign_name} find common at={double - READ_BEFORE:.6g}",
            f"meas tran dh_{sign_name} find v(cmph) at={double - DECISION_BEFORE:.6g}",
            f"meas tran dl_{sign_name} find v(cmpl) at={double - DECISION_BEFORE:.6g}",
        ]
    return lines


def ratio(found, high):
    """Doubling ratio of one block from the outputs of both signs, checked for digit 0 and a settled common mode."""
    for sign_name, _ in SIGNS:
        # digit 0 is CMPH low and CMPL high
        for name, wanted in ((f"dh_{sign_name}", False), (f"dl_{sign_name}", True)):
            volts = readout.one(found, name)
            if abs(volts - high / 2) < 0.3 * high:
                raise readout.ReadError(f"{name} is {volts:.3g} V, neither 0 nor 1")
            if (volts > high / 2) != wanted:
                raise readout.ReadError(f"the {sign_name} doubling decided a digit other than 0 ({name} {volts:.3g} V), "
                                        f"so reference charge entered it")
        for name in (f"common_a_{sign_name}", f"common_b_{sign_name}"):
            common = readout.one(found, name)
            if abs(common - VCM) > COMMON_LIMIT:
                raise readout.ReadError(f"the output common mode is {common:.3f} V at {name}, more than "
                                        f"{COMMON_LIMIT * 1e3:.0f} mV from VCM, so the OTA has not settled")
    before = readout.one(found, "va_pos") - readout.one(found, "va_neg")
    after = readout.one(found, "vb_pos") - readout.one(found, "vb_neg")
    if abs(before) < VA_MIN:
        raise readout.ReadError(f"the integrated steps differ by {before * 1e3:.1f} mV, so the input never reached Cf")
    value = after / before
    if not 1.8 < value < 2.2:
        raise readout.ReadError(f"the doubling ratio {value:.5g} is far outside the trim range")
    return value


class Session:
    """One ngspice process on one header, paused between blocks, so every word sees the same die."""

    def __init__(self, header, netlist, folder, name, vdd, blocks, lead=0, core=transient.ROOT / "circuits/adc_core.spice"):
        self.folder = Path(folder)
        self.path = self.folder / f"{name}.sp"
        text, self.stop = deck(header, netlist, core, vdd, blocks)
        self.path.write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.vdd = vdd
        self.blocks = blocks
        self.index = 0
        self.lead = lead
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

    def block(self, word):
        """Ratio of the next block, with the trim word set while the run pauses in its Cf reset."""
        if self.index >= self.blocks:
            raise SimulationError(f"{self.path.name} has room for {self.blocks} blocks only")

        # TIE, then a pause before the first block
        if self.index == 0:
            self.command(["save xcore.outp xcore.outn cmph cmpl", f"stop when time = {pause_time(0):.6g}",
                          f"tran 1n {self.stop:.6g} 0 {transient.MAX_STEP:g}"])

        settings = [f"alter vt{bit} dc = {self.vdd * ((word >> bit) & 1):g}" for bit in range(BITS)]
        following = [f"stop when time = {pause_time(self.index + 1):.6g}"] if self.index + 1 < self.blocks else []
        text = self.command(["delete all", *settings, *following, "resume", *measure_lines(self.index)])
        self.index += 1
        return ratio(readout.values(text), self.vdd)

    def ratio(self, word, report=print):
        """Doubling ratio at word, the first word of the session read after the corner's settling blocks.

        lead is the count of those blocks, or a Settling that another run may still be counting."""
        lead, self.lead = self.lead, 0
        if isinstance(lead, int):
            lead = Counted(lead)
        return settled_ratio(lambda: self.block(word), lead, lambda line: report(f"word {word:2d}: {line}"))

    def close(self, kill=False):
        if self.process.poll() is None:
            if kill:
                self.process.kill()
            else:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            self.process.wait()
        self.log.close()


def run_key(header, netlist):
    """A key that only runs on the same header (title aside), cells, bench and procedure share."""
    text = Path(header).read_text()
    body = text.split("\n", 1)[1] if text.startswith("*") else text
    core = transient.ROOT / "circuits/adc_core.spice"
    sources = [Path(path).read_text() for path in (__file__, trim.__file__, model.__file__, stage.__file__,
                                                   transient.__file__, core)]
    return hashlib.sha256("\0".join([body, Path(netlist).read_text(), *sources]).encode()).hexdigest()[:20]


def shared(folder, key, compute, wait=True):
    """compute() once for every run that shares key, under a lock beside the run folders: (its JSON text, whether read).

    With wait false, a run that finds another one computing it gets (None, False) at once."""
    store = Path(folder).parent / "shared_runs"
    store.mkdir(exist_ok=True)
    result = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None, False
        if result.exists():
            return result.read_text(), True
        text = compute()
        partial = result.with_suffix(".part")
        partial.write_text(text)
        partial.replace(result)
        return text, False


def shared_search(typical, netlist, folder, search):
    """The word pick of this sample at typical, run once for every corner of a sign-off run.

    A sample's typical header is the same at every corner but for its title, so the first run of
    the sample picks and the runs at the other corners read its result.
    Returns the word, the ratios measured, and whether they were read."""
    def compute():
        word, ratios = search()
        return json.dumps({"word": word, "ratios": {str(k): v for k, v in ratios.items()}})
    text, read = shared(folder, "search-" + run_key(typical, netlist), compute)
    return (*parse_search(text), read)


def parse_search(text):
    """Word and ratios of a stored search, refusing anything that is not one."""
    try:
        data = json.loads(text)
        word = data["word"]
        ratios = {int(k): float(v) for k, v in data["ratios"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise readout.ReadError(f"the stored search can't be read: {error}") from None
    if not isinstance(word, int) or word not in ratios or not all(1.8 < v < 2.2 for v in ratios.values()):
        raise readout.ReadError("the stored search holds no valid word and ratios")
    return word, ratios


def nominal_header(text):
    """The same corner without mismatch, and without the seed, so that every sample shares it."""
    text = re.sub(r"(?im)^(\s*\.lib\s+\S+\s+(?:mos|res|cap|hbt|dio)_[a-z]+)_(?:mismatch|stat)(\s*)$", r"\1\2", text)
    return re.sub(r"(?im)^(\s*\.option\b.*?)\s+seed\s*=\s*\S+", r"\1", text)


def attempt(block):
    """block()'s ratio, or the ReadError that its reading raised."""
    try:
        return block()
    except readout.ReadError as error:
        return error


def shown(value):
    """A block's ratio or why it has none, for the log."""
    return f"ratio {value:.6f}" if isinstance(value, float) else f"no ratio: {value}"


def settling_blocks(block, report=print):
    """How many blocks a session spends settling: the index of the first block whose ratio the next repeats within SETTLED_PCT.

    A block that reads no ratio, as one whose common mode is still rising, is not settled."""
    values = []
    while len(values) < SETTLE_BLOCKS:
        values.append(attempt(block))
        report(f"settling: block {len(values)}, {shown(values[-1])}")
        pair = values[-2:]
        if len(pair) == 2 and all(isinstance(value, float) for value in pair) and abs(pair[1] / pair[0] - 1) * 100 < SETTLED_PCT:
            return len(values) - 2
    raise readout.ReadError(f"the ratio still moved after {SETTLE_BLOCKS} blocks, so the core never settled")


class Settling:
    """The settling blocks of this corner without mismatch, counted once for every sample of a sign-off run."""

    def __init__(self, nominal, netlist, folder, settle):
        self.folder = folder
        self.key = "settling-" + run_key(nominal, netlist)
        self.compute = lambda: json.dumps({"blocks": settle()})

    def known(self):
        """The count, counting it here if no other run is, or None while another run counts it."""
        text, _ = shared(self.folder, self.key, self.compute, wait=False)
        return None if text is None else parse_settling(text)

    def wait(self):
        """The count, once it has been counted here or by another run."""
        return parse_settling(shared(self.folder, self.key, self.compute)[0])


class Counted:
    """A settling count that is already known."""

    def __init__(self, blocks):
        self.blocks = blocks

    def known(self):
        return self.blocks

    def wait(self):
        return self.blocks


def settled_ratio(block, settling, report=print):
    """The ratio of the first block after the corner's settling blocks that reads one.

    While another run still counts them, the session goes on with blocks of the same word instead
    of waiting. A block's ratio doesn't depend on whether more blocks follow it, so the figure is
    the same however many blocks were run before the count was known. A block that reads no
    ratio, as while a sample's common mode still rises after the count that the run without
    mismatch made, is followed by the next, up to one block more than the longest count. If
    ngspice stops in a block that was run only while the count was unknown, the figure stands
    where an earlier block gives it, as it would had that block never started, and the stop is
    logged; otherwise the run fails."""
    values, stopped = [], None
    lead = settling.known()
    while lead is None or not any(isinstance(value, float) for value in values[lead:]):
        if stopped or len(values) == SETTLE_BLOCKS - 1:
            if lead is None:
                lead = settling.wait()
                continue
            raise stopped or values[-1]
        try:
            values.append(attempt(block))
        except SimulationError as error:
            # the session has ended; the blocks before it stand as they are
            stopped = error
        if lead is None:
            lead = settling.known()
    figure = next(number for number in range(lead, len(values)) if isinstance(values[number], float))
    report(f"read after {lead} settling blocks, as counted without mismatch, in block {figure + 1}")
    for number, value in enumerate(values):
        if number != figure:
            report(f"{shown(value)} in block {number + 1}, "
                   f"{'while the core settles' if number < figure else 'run before the settling count was known'}")
    if stopped:
        report(f"ngspice stopped in block {len(values) + 1}, run before the settling count was known: {stopped}")
    return values[figure]


def parse_settling(text):
    """The block count of a stored settling run, refusing anything that is not one."""
    try:
        blocks = json.loads(text)["blocks"]
    except (ValueError, KeyError, TypeError) as error:
        raise readout.ReadError(f"the stored settling run can't be read: {error}") from None
    if isinstance(blocks, bool) or not isinstance(blocks, int) or not 0 <= blocks < SETTLE_BLOCKS - 1:
        raise readout.ReadError(f"the stored settling run holds no block count: {blocks!r}")
    return blocks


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

        def report(line):
            print(line, flush=True)

        def settling(sample_header, name, supply):
            nominal = folder / f"{name}_nominal_header.spice"
            nominal.write_text(nominal_header(sample_header.read_text()))

            def settle():
                word = trim.nominal_word()
                with Session(nominal, netlist, folder, f"{name}_nominal", supply, SETTLE_BLOCKS) as session:
                    return settling_blocks(lambda: session.block(word), report)
            return Settling(nominal, netlist, folder, settle)

        # The search waits for the settling count, because the words after the first are read
        # after as many blocks as the first word took
        def search():
            lead = settling(typical, "typical", TYPICAL_VDD).wait()
            report(f"typical: the first word is read after {lead} settling blocks, as counted without mismatch")
            with Session(typical, netlist, folder, "typical", TYPICAL_VDD, WORDS + SETTLE_BLOCKS - 2, lead) as session:
                return typical_pick(lambda word: session.ratio(word, report), report)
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
            # the corner's runs count its settling blocks once, and the others go on meanwhile
            lead = settling(header, "corner", vdd)
            with Session(header, netlist, folder, "corner", vdd, SETTLE_BLOCKS - 1, lead) as session:
                ratio_corner = session.ratio(word, report)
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

"""Production trim of the doubling ratio."""

import argparse
import math
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parents[1]
WORD_FILE = ROOT / "circuits/trim_word.spice"

BITS = 5
LAST = (1 << BITS) - 1
MID_CODE = 16
TRIM_STEP_PCT = 0.1
VREF = 0.5
# one LSB in volts and in units of Vref
LSB_VOLTS = 2 * VREF / model.FULL_CODE
LSB = 2 / model.FULL_CODE
NOISE_RMS = 60e-6
SEED = 1

# Input where the over-range digit d0 steps from 0 to -1 at a count N of 8, in units of Vref.
# The cyclic stage alone sees the step there, so the doubling error shows as a code step.
TRANSITION = 33 / 256
WINDOW = 2
SUBSTEPS = 128

# The two paths of d0 leave states 2 gamma apart after the first doubling, and the four
# doublings after it weigh that state with 16 LSB, so a trim step of 0.1 % moves the code step
# by 2^5 * 0.001 = 0.032 LSB. With noise the equations give that. Without noise the code
# staircase makes it about 0.043 LSB, which is one reason why the slope is measured.
CODE_STEP_PER_WORD = 0.032
RESOLUTION = CODE_STEP_PER_WORD / 10
STEP_LIMIT = 2.0
LEVEL_LIMIT = 4.0
SPREAD_MARGIN = 1.25


class TrimError(ValueError):
    pass


def gaussian(rms, seed=SEED):
    """Seeded input noise for the model, one sample for each of its 64 integrations.

    Each sample gets the conversion's rms times 8, because the code weighs the 64 samples
    alike and so averages their noise down by the square root of 64."""
    if not (isinstance(rms, (int, float)) and math.isfinite(rms) and rms >= 0):
        raise TrimError(f"the noise {rms!r} is not an rms voltage")
    generator = random.Random(seed)
    sigma = rms / VREF * math.sqrt(2 * model.INTEGRATIONS)
    return lambda: generator.gauss(0.0, sigma)


class ModelPart:
    """The conversion equations in the place of a part on the tester."""

    def __init__(self, gamma_of_word, noise_rms=NOISE_RMS, seed=SEED):
        self.gamma_of_word = gamma_of_word
        self.noise = gaussian(noise_rms, seed)
        self.stage = None

    def set_word(self, word):
        gamma = self.gamma_of_word(word)
        if not (isinstance(gamma, (int, float)) and math.isfinite(gamma) and abs(gamma) < 0.1):
            raise TrimError(f"the model has no doubling error for word {word}: {gamma!r}")
        self.stage = model.Stage(gamma=gamma)

    def read_code(self, x):
        if self.stage is None:
            raise TrimError("no trim word is set on the model")
        return model.convert(x, self.stage, self.noise).code


def planned_sweeps(noise_rms):
    """Sweeps of both windows that resolve the code step to RESOLUTION (one sigma).

    A code carries the input noise and a quantization of 1/12 LSB^2, and the step is the
    difference of two window means."""
    if not (isinstance(noise_rms, (int, float)) and math.isfinite(noise_rms) and noise_rms >= 0):
        raise TrimError(f"the noise {noise_rms!r} is not an rms voltage")
    variance = (noise_rms / LSB_VOLTS) ** 2 + 1 / 12
    per_side = 2 * variance / RESOLUTION ** 2
    return max(2, math.ceil(per_side / (WINDOW * SUBSTEPS)))


def checked(code, x):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < model.FULL_CODE:
        raise TrimError(f"the part returned {code!r} for an input of {x:.7f} Vref, which is not a 12-bit code")
    return code


def mean(values):
    return sum(values) / len(values)


@dataclass
class Step:
    """Code step at the transition, its standard error and the mean code below it, in LSB."""

    size: float
    error: float
    below: float


def code_step(read_code, transition=TRANSITION, noise_rms=NOISE_RMS):
    """Code step at the transition, from codes averaged over whole LSBs on each side.

    Each sweep steps the input in 1/128 LSB across two LSBs below the transition and two
    above it. The grid of each sweep is shifted by a fraction of a sub-step, so that the
    sweeps together sample the staircase finely even without noise."""
    sweeps = planned_sweeps(noise_rms)
    points = WINDOW * SUBSTEPS
    estimates, below = [], []
    for sweep in range(sweeps):
        shift = (sweep + 0.5) / sweeps
        offsets = [(index + shift) / SUBSTEPS * LSB for index in range(points)]
        low = [checked(read_code(x), x) for x in (transition - WINDOW * LSB + offset for offset in offsets)]
        high = [checked(read_code(x), x) for x in (transition + offset for offset in offsets)]
        estimates.append(mean(high) - mean(low) - WINDOW)
        below.append(mean(low))

    # check the level, then the spread
    size = mean(estimates)
    error = math.sqrt(sum((value - size) ** 2 for value in estimates) / (sweeps - 1) / sweeps)
    level = mean(below)
    expected = model.FULL_CODE / 2 * (1 + transition) - WINDOW / 2 - 0.5
    if abs(level - expected) > LEVEL_LIMIT:
        raise TrimError(f"the codes below the transition average {level:.2f}, not about {expected:.2f}, "
                        f"so the input or its scale is wrong")
    if abs(size) > STEP_LIMIT:
        raise TrimError(f"the code step of {size:+.3f} LSB is beyond any trim word")
    return Step(size, error, level)


@dataclass
class Pick:
    word: int
    steps: dict = field(default_factory=dict)
    slope: float = CODE_STEP_PER_WORD

    def error_pct(self, word=None):
        """Doubling error at word, estimated from its code step and the slope."""
        return -self.steps[self.word if word is None else word].size / self.slope * TRIM_STEP_PCT


def pick_word(part, start=MID_CODE, noise_rms=NOISE_RMS, transition=TRANSITION, report=print):
    """The trim word that nulls the code step at the transition, picked once at typical.

    part has set_word(word) and read_code(x), x in units of Vref."""
    steps = {}

    def measured(word):
        if word not in steps:
            part.set_word(word)
            steps[word] = code_step(part.read_code, transition, noise_rms)
            found = steps[word]
            report(f"trim: word {word:2d}, code step {found.size:+.4f} +/- {found.error:.4f} LSB, "
                   f"doubling error about {-found.size / CODE_STEP_PER_WORD * TRIM_STEP_PCT:+.3f} %")
        return steps[word].size

    def predicted(word, slope):
        return min(max(word + round(measured(word) / slope), 0), LAST)

    if not 0 <= start <= LAST:
        raise TrimError(f"the start word {start} is outside 0 to {LAST}")

    # Predict first from the nominal sensitivity, then from the slope measured between two
    # words. The sensitivity moves with the noise and with where comparator offsets put the
    # transition within the windows, so a fixed one would scale the second guess. The walk
    # below then removes what the predictions leave, and the word never rests on either.
    slope = CODE_STEP_PER_WORD
    word = predicted(start, slope)
    if word != start:
        measured_slope = (measured(start) - measured(word)) / (word - start)
        if measured_slope <= 0:
            raise TrimError(f"the code step does not fall from word {min(word, start)} to {max(word, start)}, "
                            f"so the trim acts the wrong way round")
        if measured_slope > slope / 4:
            slope = measured_slope
        word = predicted(word, slope)

    # walk to the neighbour on the other side of zero
    direction = 1 if measured(word) > 0 else -1
    deciding = [word]
    while True:
        following = word + direction
        if not 0 <= following <= LAST:
            if abs(steps[word].size) > slope / 2:
                needed = word + steps[word].size / slope
                raise TrimError(f"the doubling error of {-steps[word].size / slope * TRIM_STEP_PCT:+.2f} % at word "
                                f"{word} needs word {needed:.1f}, outside 0 to {LAST}")
            break
        deciding = [word, following]
        if measured(following) * direction <= 0:
            if abs(steps[following].size) < abs(steps[word].size):
                word = following
            break
        word = following

    # Check the resolution only at the words that decide the pick. Far from the null the codes
    # spread more, and a coarse step is good enough there for the predictions.
    for decided in deciding:
        if steps[decided].error > SPREAD_MARGIN * RESOLUTION:
            raise TrimError(f"the code step at word {decided} is resolved to {steps[decided].error:.4f} LSB only, "
                            f"against {RESOLUTION:.4f}: the noise is above the {noise_rms * 1e6:.0f} uV rms "
                            f"that the count was planned for")

    pick = Pick(word, steps, slope)
    report(f"trim: picked word {word}, doubling error left about {pick.error_pct():+.3f} %, "
           f"{planned_sweeps(noise_rms) * 2 * WINDOW * SUBSTEPS} conversions at each of {len(steps)} words")
    return pick


# Committed nominal word

def word_params(word):
    return " ".join(f"trim{bit}={(word >> bit) & 1}" for bit in range(BITS))


def nominal_word(path=WORD_FILE):
    """The committed trim word of the nominal design, checked against its bits."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"the trim word file can't be read: {error}; run make trim-word") from None
    words = re.findall(r"(?m)^\.param\s+trim_word\s*=\s*(\S+)\s*$", text)
    bits = re.findall(r"(?m)^\.param\s+(trim0\s*=.*)$", text)
    if len(words) != 1 or len(bits) != 1 or not re.fullmatch(r"\d+", words[0]) or int(words[0]) > LAST:
        raise TrimError(f"{path} holds no single trim word of 0 to {LAST}")
    word = int(words[0])
    if re.sub(r"\s*=\s*", "=", bits[0]).split() != word_params(word).split():
        raise TrimError(f"{path} sets bits that are not those of word {word}")
    return word


RATIO_LINE = re.compile(r"(?m)^typical: word\s+(\d+), ratio (\S+)")


def word_file(command_log, header, source):
    """Text of the trim word file from the cyclic_ratio run of the nominal design."""
    if re.search(r"(?im)^\s*\.lib\s.*_mismatch\s*$", header):
        raise TrimError("the run has mismatch sections, so it is not the nominal design")
    words = re.findall(r"(?m)^word = (\d+)\s*$", command_log)
    ratios = {int(word): float(value) for word, value in RATIO_LINE.findall(command_log)}
    if len(words) != 1 or int(words[0]) not in ratios:
        raise TrimError("the run printed no single picked word with its ratio")
    word = int(words[0])
    if not 0 <= word <= LAST or not all(1.8 < value < 2.2 for value in ratios.values()):
        raise TrimError("the run printed a word or ratios out of range")
    measured = ", ".join(f"{tried} {value:.6f}" for tried, value in sorted(ratios.items()))
    lines = [
        "* Trim word of the nominal design",
        "* Generated by make trim-word (python3 -m hybrid_adc.trim --record); do not edit.",
        f"* Run: {source}, bench cyclic_ratio at tt without mismatch.",
        f"* Doubling ratios at typical by word: {measured}.",
        f"* The procedure picked word {word}, ratio {ratios[word]:.6f} ({(ratios[word] / 2 - 1) * 100:+.3f} %).",
        f".param trim_word={word}",
        f".param {word_params(word)}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Record the trim word of the nominal design.")
    parser.add_argument("--record", nargs=3, metavar=("FILE", "SOURCE", "RUN"), required=True,
                        help="word file to write, the run's description, and the run folder of cyclic_ratio at tt")
    target, source, run = parser.parse_args().record
    folder = Path(run) / "spec/cyclic_ratio/tt"
    try:
        text = word_file((folder / "command.log").read_text(), (folder / "header.spice").read_text(), source)
        Path(target).write_text(text)
        word = nominal_word(target)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim: wrote {target} with word {word}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

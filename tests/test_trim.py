"""Production trim procedure on the conversion equations."""

import math
import re
import statistics

import pytest

from hybrid_adc import model, trim


def injected(error_pct, step_pct=0.1):
    """gamma of each word for a part whose ratio is error_pct off at mid-code."""
    return lambda word: error_pct / 100 + (word - trim.MID_CODE) * step_pct / 100


def left_over_pct(error_pct, word):
    return error_pct + (word - trim.MID_CODE) * trim.TRIM_STEP_PCT


class FixedPart:
    """A part that answers every input with what answer gives."""

    def __init__(self, answer):
        self.answer = answer

    def set_word(self, word):
        pass

    def read_code(self, x):
        return self.answer(x)


# Noise and code step

def test_noise_source_gives_the_working_noise_on_the_code():
    print("converting one input 20000 times with 60 uV rms")
    noise = trim.gaussian(trim.NOISE_RMS, seed=3)
    x = 0.3 + 0.37 * trim.LSB
    codes = [model.convert(x, None, noise).code for _ in range(20000)]
    sigma = trim.NOISE_RMS / trim.LSB_VOLTS
    assert statistics.pstdev(codes) == pytest.approx(math.sqrt(sigma ** 2 + 1 / 12), rel=0.05)

    # the mean of floor(v + noise) with v 0.77 LSB above a code edge
    level = model.FULL_CODE / 2 * (1 + x)
    edge, fraction = divmod(level, 1)
    noise = statistics.NormalDist(0, sigma)
    expected = edge + sum(1 - noise.cdf(step - fraction) - noise.cdf(-step + 1 - fraction) for step in (1, 2, 3))
    assert fraction == pytest.approx(0.77)
    assert statistics.mean(codes) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("rms", [-1e-6, math.nan, None, "60u"])
def test_garbled_noise_fails(rms):
    with pytest.raises(trim.TrimError, match="rms voltage"):
        trim.gaussian(rms)
    with pytest.raises(trim.TrimError, match="rms voltage"):
        trim.planned_sweeps(rms)


def test_count_resolves_a_tenth_of_a_step():
    sweeps = trim.planned_sweeps(trim.NOISE_RMS)
    per_side = sweeps * trim.WINDOW * trim.SUBSTEPS
    variance = (trim.NOISE_RMS / trim.LSB_VOLTS) ** 2 + 1 / 12
    assert math.sqrt(2 * variance / per_side) <= trim.CODE_STEP_PER_WORD / 10
    assert math.sqrt(2 * variance / (per_side - trim.WINDOW * trim.SUBSTEPS)) > trim.CODE_STEP_PER_WORD / 10


def test_code_step_is_zero_without_doubling_error():
    part = trim.ModelPart(lambda word: 0.0, noise_rms=0.0)
    part.set_word(trim.MID_CODE)
    found = trim.code_step(part.read_code, noise_rms=0.0)
    assert found.size == 0.0
    assert found.below == pytest.approx(model.FULL_CODE / 2 * (1 + trim.TRANSITION) - trim.WINDOW / 2 - 0.5)


def test_code_step_known_answer_at_the_working_noise():
    # 2^5 LSB times the doubling error, negative for a ratio above 2, within a tenth
    steps = {}
    for error_pct in (0.5, -0.5):
        print(f"code step at a doubling error of {error_pct:+} %")
        part = trim.ModelPart(injected(error_pct))
        part.set_word(trim.MID_CODE)
        steps[error_pct] = trim.code_step(part.read_code)
        print(f"  {steps[error_pct].size:+.4f} +/- {steps[error_pct].error:.4f} LSB")
        assert steps[error_pct].error <= trim.RESOLUTION * 1.1
    assert steps[0.5].size == pytest.approx(-0.16, abs=0.016)
    assert steps[-0.5].size == pytest.approx(0.16, abs=0.016)
    assert (steps[-0.5].size - steps[0.5].size) / 10 == pytest.approx(trim.CODE_STEP_PER_WORD, rel=0.1)


# Picks

@pytest.mark.parametrize("error_pct, word", [(0.5, 11), (-0.5, 21), (1.2, 4), (-1.2, 28)])
def test_pick_nulls_an_injected_doubling_error(error_pct, word):
    print(f"picking the word for a doubling error of {error_pct:+} % at mid-code")
    pick = trim.pick_word(trim.ModelPart(injected(error_pct)))
    assert abs(left_over_pct(error_pct, pick.word)) <= 0.06
    assert pick.word == word
    assert pick.error_pct() == pytest.approx(0.0, abs=0.01)


def test_zero_error_picks_mid_code():
    print("picking the word of a part without doubling error")
    pick = trim.pick_word(trim.ModelPart(injected(0.0)))
    assert pick.word == trim.MID_CODE
    assert pick.error_pct(trim.MID_CODE) == pytest.approx(0.0, abs=0.01)


def test_pick_with_uneven_bits_takes_the_nearer_word():
    # binary-weighted trim with the largest bit 3 % long and a step of 0.12 %
    weights = [0.0012 * 2 ** bit for bit in range(5)]
    weights[4] *= 1.03

    def gamma(word):
        return 0.0061 + sum(weight * ((word >> bit & 1) - (trim.MID_CODE >> bit & 1)) for bit, weight in enumerate(weights))

    print("picking the word of a part with uneven trim bits")
    pick = trim.pick_word(trim.ModelPart(gamma))
    best = min(range(32), key=lambda word: abs(gamma(word)))
    assert abs(gamma(pick.word)) <= abs(gamma(best)) + 0.0001
    assert abs(gamma(pick.word)) <= 0.0006


@pytest.mark.parametrize("error_pct, needed", [(2.0, -4), (-2.0, 36)])
def test_word_beyond_the_range_fails(error_pct, needed):
    # without noise, to keep the test short
    print(f"picking the word for {error_pct:+} %, which needs word {needed}")
    with pytest.raises(trim.TrimError, match=r"needs word \S+, outside 0 to 31") as failure:
        trim.pick_word(trim.ModelPart(injected(error_pct), noise_rms=0.0), noise_rms=0.0)
    assert float(re.search(r"needs word (\S+),", str(failure.value))[1]) == pytest.approx(needed, abs=0.5)


def test_trim_acting_the_wrong_way_fails():
    with pytest.raises(trim.TrimError, match="wrong way round"):
        trim.pick_word(trim.ModelPart(injected(0.5, step_pct=-0.1), noise_rms=0.0), noise_rms=0.0)


def test_start_word_outside_the_range_fails():
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        trim.pick_word(trim.ModelPart(injected(0.0)), start=32)


# Garbled and missing inputs

@pytest.mark.parametrize("code", [None, "2310", 2310.0, 4096, -1, True])
def test_garbled_or_missing_code_fails(code):
    with pytest.raises(trim.TrimError, match="not a 12-bit code"):
        trim.pick_word(FixedPart(lambda x: code))


@pytest.mark.parametrize("answer", [lambda x: model.ideal_code(-x), lambda x: model.ideal_code(2 * x),
                                    lambda x: model.ideal_code(x + 8 * trim.LSB)])
def test_codes_of_another_input_fail(answer):
    with pytest.raises(trim.TrimError, match="input or its scale"):
        trim.pick_word(FixedPart(answer), noise_rms=0.0)


def test_step_beyond_any_trim_fails():
    step = trim.TRANSITION

    def answer(x):
        return model.ideal_code(x) + (3 if x > step else 0)
    with pytest.raises(trim.TrimError, match="beyond any trim word"):
        trim.pick_word(FixedPart(answer), noise_rms=0.0)


@pytest.mark.parametrize("gamma", [None, math.nan, "0.001", 0.5])
def test_model_without_a_doubling_error_fails(gamma):
    with pytest.raises(trim.TrimError, match="no doubling error"):
        trim.pick_word(trim.ModelPart(lambda word: gamma))


def test_model_read_before_a_word_is_set_fails():
    with pytest.raises(trim.TrimError, match="no trim word"):
        trim.ModelPart(injected(0.0)).read_code(0.1)


def test_noise_above_the_working_noise_fails():
    print("measuring one code step with 200 uV rms against a count planned for 60 uV")
    part = trim.ModelPart(injected(0.0), noise_rms=200e-6)
    with pytest.raises(trim.TrimError, match="noise is above"):
        trim.pick_word(part)


# Committed word

def word_text(word=17, bits="trim0=1 trim1=0 trim2=0 trim3=0 trim4=1"):
    return f"* trim word\n.param trim_word={word}\n.param {bits}\n"


def test_committed_word_file_is_read():
    word = trim.nominal_word()
    assert 0 <= word <= 31
    text = trim.WORD_FILE.read_text()
    assert text.startswith("* Trim word of the nominal design\n* Generated by make trim-word")
    assert f".param {trim.word_params(word)}\n" in text


def test_word_file_known_answer(tmp_path):
    path = tmp_path / "trim_word.spice"
    path.write_text(word_text())
    assert trim.nominal_word(path) == 17
    assert trim.word_params(17) == "trim0=1 trim1=0 trim2=0 trim3=0 trim4=1"
    assert trim.word_params(8) == "trim0=0 trim1=0 trim2=0 trim3=1 trim4=0"


@pytest.mark.parametrize("text", ["", word_text(bits="trim0=0 trim1=0 trim2=0 trim3=0 trim4=1"), word_text(word=40),
                                  word_text(word="1x"), word_text() + ".param trim_word=16\n",
                                  "* trim word\n.param trim_word=17\n"])
def test_garbled_word_file_fails(tmp_path, text):
    path = tmp_path / "trim_word.spice"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.nominal_word(path)


def test_missing_word_file_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="make trim-word"):
        trim.nominal_word(tmp_path / "none.spice")


LOG = """picking the trim word at typical for seed
typical: word 16, ratio 1.998979
typical: word 17, ratio 2.000987
typical: word 18, ratio 2.002990
trim: picked word 17, doubling error left about +0.040 %
word = 17
ratio = 2.0009867
"""
HEADER = ".lib /models/cornerMOSlv.lib mos_tt\n.lib /models/cornerCAP.lib cap_typ\n.temp 27\n"


def test_word_file_from_a_run(tmp_path):
    text = trim.word_file(LOG, HEADER, "make trim-word on commit abc1234")
    lines = text.splitlines()
    assert lines[0] == "* Trim word of the nominal design"
    assert "make trim-word on commit abc1234" in lines[2]
    assert "16 1.998979, 17 2.000987, 18 2.002990" in lines[3]
    path = tmp_path / "trim_word.spice"
    path.write_text(text)
    assert trim.nominal_word(path) == 17


@pytest.mark.parametrize("log, header", [
    (LOG, HEADER.replace("mos_tt", "mos_tt_mismatch")),
    (LOG.replace("word = 17\n", ""), HEADER),
    (LOG.replace("word = 17", "word = 19"), HEADER),
    (LOG + "word = 16\n", HEADER),
    (LOG.replace("2.002990", "4.002990"), HEADER),
])
def test_run_that_is_not_the_nominal_pick_fails(log, header):
    with pytest.raises(trim.TrimError):
        trim.word_file(log, header, "run")

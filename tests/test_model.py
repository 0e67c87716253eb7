"""Conversion equations."""

import math
import random

import pytest

from hybrid_adc import agreement, model


def test_ideal_stage_matches_floor_over_random_inputs():
    generator = random.Random(7)
    for _ in range(3000):
        x = generator.uniform(-1.0, 1.0)
        assert model.convert(x).code == model.ideal_code(x)


@pytest.mark.parametrize("x, code", [(-1.2, 0), (-1.0, 0), (0.0, 2048), (0.5, 3072), (0.999, 4093), (1.3, 4095)])
def test_ideal_code_known_values(x, code):
    assert model.ideal_code(x) == code


def test_combine_weights_each_digit():
    # 2048 + 32 N - (32 d0 + 16 d1 + 8 d2 + 4 d3 + 2 d4 + d5) - final
    assert model.combine(3, [1, 0, 0, 0, 0, 0], 0) == 2048 + 96 - 32
    assert model.combine(3, [0, 0, 0, 0, 0, 1], 0) == 2048 + 96 - 1
    assert model.combine(0, [0, -1, 0, 0, 0, 0], 1) == 2048 + 16 - 1
    assert model.combine(-70, [0] * 6, 0) == 0


def test_offset_of_the_stage_cancels_in_the_first_stage():
    for x in (-0.6, 0.013, 0.4):
        assert model.convert(x, model.Stage(offset=0.02)).count == model.convert(x).count


def test_doubling_error_moves_codes_near_an_over_range_step():
    moved = [x / 512 for x in range(-500, 500) if model.convert(x / 512, model.Stage(gamma=0.02)).code != model.ideal_code(x / 512)]
    assert moved


def test_transitions_step_the_count():
    found = model.first_stage_transitions()
    assert len(found) > 50
    for x in found[:5]:
        assert model.convert(x).count != model.convert(x - 1.0 / 8192).count


def test_agreement_keeps_four_first_stage_transitions():
    xs = agreement.inputs()
    assert len(xs) == 8
    first_stage = xs[:4]
    assert first_stage == sorted(first_stage)
    for x in first_stage:
        assert model.convert(x).count != model.convert(x - agreement.LSB / 2).count
        assert model.convert(x).count == model.convert(x + agreement.LSB / 2).count


def test_agreement_moves_four_cases_to_the_over_range_digit():
    xs = agreement.inputs()
    over_range = xs[4:]
    assert over_range == sorted(over_range)
    assert over_range[0] < -0.5 and over_range[-1] > 0.5
    for x in over_range:
        now, below = model.convert(x), model.convert(x - agreement.LSB / 2)
        assert now.count == below.count
        assert abs(now.digits[0] - below.digits[0]) == 1
        # a quarter LSB above the transition, never on it
        assert model.convert(x - agreement.LSB / 8).digits[0] == now.digits[0]
        assert model.convert(x - agreement.LSB * 3 / 8).digits[0] == below.digits[0]


def test_over_range_cases_see_the_doubling_error_and_first_stage_cases_do_not():
    # Table I of the reference: gamma shows at transitions of the over-range digit
    xs = agreement.inputs()
    stage = model.Stage(gamma=0.012)
    moved = [model.convert(x, stage).code != model.convert(x).code for x in xs]
    assert not any(moved[:4])
    assert any(moved[4:])


def test_over_range_transitions_step_by_one_only():
    found = agreement.over_range_transitions()
    assert len(found) > 50
    for x in found[:6]:
        before, after = model.convert(x - 1.0 / 8192), model.convert(x)
        assert abs(after.digits[0] - before.digits[0]) == 1 and after.count == before.count


def test_transition_fails_without_a_change_in_range():
    with pytest.raises(ValueError, match="nothing changes"):
        agreement.transition(0.0101, 0.0102, agreement.over_range_digit)


def test_ideal_stage_matches_floor_over_a_dense_sweep():
    print("sweeping 16384 inputs over the full scale")
    for step in range(-8190, 8190):
        x = (step + 0.37) / 8192
        assert model.convert(x).code == model.ideal_code(x), x


def worst_error(stage, inputs):
    return max(abs(model.convert(x, stage).code - model.ideal_code(x)) for x in inputs)


def near_full_scale():
    return [sign * (0.99 - k / 4096) for sign in (1, -1) for k in range(64)] + [0.99, -0.99]


@pytest.mark.parametrize("zero, high, low", [(0.12, 0.12, 0.12), (-0.12, -0.12, -0.12), (0.12, -0.12, 0.12), (-0.12, 0.12, -0.12)])
def test_thirty_millivolts_of_comparator_offset_costs_at_most_one_lsb(zero, high, low):
    # 30 mV at the OTA output is 0.12 Vrc; each comparator's offset moves its own thresholds
    stage = model.Stage(comparator_offset=zero, threshold_high=0.25 + high, threshold_low=-0.25 + low)
    assert worst_error(stage, near_full_scale()) <= 1
    assert worst_error(stage, [k / 1000 for k in range(-990, 991, 7)]) <= 1


@pytest.mark.parametrize("high, low", [(0.22, 0.22), (-0.22, -0.22), (0.22, -0.22), (-0.22, 0.22)])
def test_thresholds_moved_by_55_millivolts_cost_at_most_one_lsb(high, low):
    stage = model.Stage(threshold_high=0.25 + high, threshold_low=-0.25 + low)
    assert worst_error(stage, near_full_scale()) <= 1
    assert worst_error(stage, [k / 1000 for k in range(-990, 991, 7)]) <= 1


def code_step(stage, x0, window=64):
    """Mean code error over one LSB above x0 less the mean over one LSB below it."""
    def error(x):
        return model.convert(x, stage).code - (2048 + 2048 * x)
    below = sum(error(x0 - agreement.LSB * (k + 0.5) / window) for k in range(window)) / window
    above = sum(error(x0 + agreement.LSB * (k + 0.5) / window) for k in range(window)) / window
    return above - below


@pytest.mark.parametrize("gamma", [0.01, -0.01, 0.005, -0.005])
def test_injected_gamma_steps_the_code_as_table_one_says(gamma):
    stage = model.Stage(gamma=gamma)
    expected = model.over_range_step(stage)
    assert expected == pytest.approx(-48 * gamma)
    for xt in agreement.over_range_transitions()[::40]:
        x0 = agreement.transition(xt - 1.0 / 8192, xt, agreement.over_range_digit)
        step = code_step(stage, x0)
        print(f"gamma {gamma:+.3f}: step {step:+.3f} LSB at x = {x0:+.5f}, Table I {expected:+.3f}")
        assert step == pytest.approx(expected, rel=0.2)
        assert abs(code_step(model.Stage(), x0)) < 0.05


def test_first_stage_transitions_carry_no_gamma():
    stage = model.Stage(gamma=0.01)
    for xt in model.first_stage_transitions()[::20]:
        x0 = agreement.transition(xt - 1.0 / 8192, xt)
        assert abs(code_step(stage, x0)) < 0.1


def test_sndr_of_an_ideal_stage_is_that_of_12_bits():
    sndr, codes = model.sine_sndr()
    assert len(codes) == 4096
    # 6.02 N + 1.76 dB at full scale, 0.5 dB below it
    assert sndr == pytest.approx(6.02 * 12 + 1.76 - 0.5, abs=0.4)


def test_sndr_reads_a_known_noise_and_a_known_harmonic():
    import random
    generator = random.Random(3)
    count, cycles = 4096, 67
    tone = [1000 * math.sin(2 * math.pi * cycles * k / count) for k in range(count)]
    noisy = [value + generator.gauss(0, 10) for value in tone]
    # 1000^2 / 2 against 10^2
    assert model.sndr_db(noisy, cycles) == pytest.approx(10 * math.log10(5000), abs=0.3)
    harmonic = [value + 10 * math.sin(2 * math.pi * 3 * cycles * k / count) for k, value in enumerate(tone)]
    assert model.sndr_db(harmonic, cycles) == pytest.approx(40.0, abs=0.01)


def test_sndr_refuses_a_record_without_its_bin():
    with pytest.raises(ValueError):
        model.sndr_db([0.0] * 4096, 67)
    with pytest.raises(ValueError):
        model.sndr_db([1.0, 2.0, 3.0], 67)


def test_noise_lowers_the_sndr_as_expected():
    # 60 uV a conversion is 480 uV a sample; with 70.5 uV of quantization, 12-bit SNDR falls about 2.5 dB
    clean, _ = model.sine_sndr()
    noisy, _ = model.sine_sndr(sigma_x=8 * 60e-6 / model.VREF, seed=5)
    expected = 10 * math.log10((70.5e-6 ** 2 + 60e-6 ** 2) / 70.5e-6 ** 2)
    assert clean - noisy == pytest.approx(expected, abs=0.6)


def test_doubling_error_beyond_the_trim_range_fails_68_db():
    assert model.sine_sndr(model.Stage(gamma=0.05))[0] < 68
    assert model.sine_sndr(model.Stage(gamma=0.005))[0] > 71

"""Conversion equations."""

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

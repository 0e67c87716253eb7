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


def test_agreement_inputs_sit_just_above_a_transition():
    xs = agreement.inputs()
    assert len(xs) == 8 and xs == sorted(xs)
    for x in xs:
        assert model.convert(x).count != model.convert(x - 1.0 / 2048).count

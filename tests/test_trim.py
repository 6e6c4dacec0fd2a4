"""Tests of the Essora trim picker"""

import pytest

from essora import trim


def _plus_mean(gain, code, step=0.0039, v_plus=0.02):
    # the mean at the plus point of a part whose gain moves by `step` of itself per code
    return v_plus / 0.05 * gain * (1 + step * (code - 32))


@pytest.mark.parametrize("error_pct, code", [(-5.0, 45), (5.0, 20), (0.0, 32), (-10.0, 60), (2.0, 27), (-1.22, 35)])
def test_known_gain_error_gives_exact_code(error_pct, code):
    gain = 1 + error_pct / 100
    chosen, step = trim.pick_code(_plus_mean(gain, 32), _plus_mean(gain, 40), 32, 40, 0.02)
    assert chosen == code
    assert step == pytest.approx(0.4 * gain * 0.0039)


def test_codes_in_either_order_agree():
    gain = 0.97
    first = trim.pick_code(_plus_mean(gain, 32), _plus_mean(gain, 40), 32, 40, 0.02)
    second = trim.pick_code(_plus_mean(gain, 40), _plus_mean(gain, 32), 40, 32, 0.02)
    assert first == (second[0], pytest.approx(second[1]))


def test_measured_step_sets_the_code():
    # the same 2% gain error takes four codes of 0.5% but five of 0.4%
    assert trim.pick_code(_plus_mean(0.98, 32, 0.005), _plus_mean(0.98, 40, 0.005), 32, 40, 0.02)[0] == 36
    assert trim.pick_code(_plus_mean(0.98, 32, 0.004), _plus_mean(0.98, 40, 0.004), 32, 40, 0.02)[0] == 37


def test_code_is_clipped_to_the_range():
    assert trim.pick_code(_plus_mean(0.7, 32), _plus_mean(0.7, 40), 32, 40, 0.02)[0] == 63
    assert trim.pick_code(_plus_mean(1.3, 32), _plus_mean(1.3, 40), 32, 40, 0.02)[0] == 0


def test_trim_that_does_not_act_fails():
    with pytest.raises(ValueError, match="does not act"):
        trim.pick_code(0.40, 0.40, 32, 40, 0.02)
    with pytest.raises(ValueError, match="does not act"):
        trim.pick_code(0.41, 0.40, 32, 40, 0.02)
    with pytest.raises(ValueError, match="differ"):
        trim.pick_code(0.40, 0.41, 32, 32, 0.02)


def test_untrimmed_gain_and_offset():
    gain, offset = 0.93, 40e-6
    plus = gain * (0.02 + offset) / 0.05
    minus = gain * (-0.02 + offset) / 0.05
    assert trim.untrimmed(plus, minus, 0.02, -0.02) == (pytest.approx(gain), pytest.approx(offset))
    assert trim.untrimmed(minus, plus, -0.02, 0.02) == (pytest.approx(gain), pytest.approx(offset))


def test_reversed_or_equal_points_fail():
    with pytest.raises(ValueError):
        trim.untrimmed(-0.4, 0.4, 0.02, -0.02)
    with pytest.raises(ValueError):
        trim.untrimmed(0.4, 0.4, 0.02, 0.02)


def test_residual_parts_know_their_answer():
    parts = trim.residual_parts({0.02: 0.402, -0.02: -0.3984})
    assert parts == {0.02: pytest.approx(0.5), -0.02: pytest.approx(-0.4)}


@pytest.mark.parametrize("means, worst", [({0.02: 0.402, -0.02: -0.3984}, 0.5),
                                          ({-0.02: -0.3984, 0.02: 0.402}, 0.5),
                                          ({0.02: 0.3988, -0.02: -0.4024}, 0.6),
                                          ({-0.02: -0.4024, 0.02: 0.3988}, 0.6)])
def test_residual_picks_the_worse_sign_in_both_orders(means, worst):
    assert trim.residual_pct(means) == pytest.approx(worst)


def test_drift_parts_know_their_answer():
    parts = trim.drift_parts({0.02: 0.4, -0.02: -0.4}, {-40.0: {0.02: 0.404, -0.02: -0.398},
                                                        85.0: {0.02: 0.394, -0.02: -0.41}})
    assert parts == {(-40.0, 0.02): pytest.approx(1.0), (-40.0, -0.02): pytest.approx(-0.5),
                     (85.0, 0.02): pytest.approx(-1.5), (85.0, -0.02): pytest.approx(2.5)}


@pytest.mark.parametrize("cold, hot, worst", [({0.02: 0.404, -0.02: -0.398}, {0.02: 0.394, -0.02: -0.41}, 2.5),
                                              ({0.02: 0.394, -0.02: -0.41}, {0.02: 0.404, -0.02: -0.398}, 2.5),
                                              ({-0.02: -0.398, 0.02: 0.391}, {0.02: 0.404, -0.02: -0.405}, -2.25),
                                              ({0.02: 0.404, -0.02: -0.405}, {-0.02: -0.398, 0.02: 0.391}, -2.25),
                                              ({0.02: 0.409, -0.02: -0.4}, {0.02: 0.4, -0.02: -0.393}, 2.25),
                                              ({0.02: 0.4, -0.02: -0.393}, {0.02: 0.409, -0.02: -0.4}, 2.25)])
def test_drift_picks_the_worst_of_both_ends_and_signs_in_both_orders(cold, hot, worst):
    room = {0.02: 0.4, -0.02: -0.4}
    assert trim.drift_pct(room, {-40.0: cold, 85.0: hot}) == pytest.approx(worst)
    assert trim.drift_pct(room, {85.0: hot, -40.0: cold}) == pytest.approx(worst)


@pytest.mark.parametrize("means", [{}, {0.02: float("nan"), -0.02: -0.4}, {0.02: 0.4, -0.02: "0.4x"},
                                   {0.02: None, -0.02: -0.4}])
def test_residual_of_garbled_or_missing_means_fails(means):
    with pytest.raises(ValueError):
        trim.residual_pct(means)


@pytest.mark.parametrize("room, held", [({0.02: 0.4, -0.02: -0.4}, {-40.0: {0.02: 0.41}, 85.0: {0.02: 0.39, -0.02: -0.4}}),
                                        ({0.02: 0.4, -0.02: -0.4}, {}),
                                        ({}, {-40.0: {0.02: 0.41}}),
                                        ({0.02: 0.4, -0.02: -0.4}, {-40.0: {0.02: 0.41, -0.02: float("inf")}}),
                                        ({0.02: 0.4, -0.02: float("nan")}, {-40.0: {0.02: 0.41, -0.02: -0.4}}),
                                        ({0.02: 0.4, -0.02: 0.0}, {-40.0: {0.02: 0.41, -0.02: -0.4}})])
def test_drift_of_garbled_or_missing_means_fails(room, held):
    with pytest.raises(ValueError):
        trim.drift_pct(room, held)

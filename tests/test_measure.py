"""Tests of the Essora measurement code"""

from pathlib import Path

import numpy as np
import pytest

from essora import measure

CASES = Path(__file__).resolve().parent / "cases"


def test_bits_of_a_known_record():
    time, volts = measure.read_waveform(CASES / "bits_third.txt")
    bits = measure.sample_bits(time, volts, (np.arange(18) + 0.5) * 1e-6, 1.2)
    assert list(bits[:6]) == [1, -1, -1, 1, -1, -1]
    assert measure.bitstream_mean(bits) == pytest.approx(-1 / 3)


def test_truncated_bitstream_fails():
    time, volts = measure.read_waveform(CASES / "bits_truncated.txt")
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.sample_bits(time, volts, (np.arange(18) + 0.5) * 1e-6, 1.2)


def test_garbled_bitstream_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(CASES / "bits_garbled.txt")


def test_missing_bitstream_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(CASES / "no_such_file.txt")


def test_bit_between_rails_fails():
    time = np.array([0.0, 1e-6, 2e-6])
    volts = np.array([0.0, 0.6, 1.2])
    with pytest.raises(measure.MeasureError, match="between the rails"):
        measure.sample_bits(time, volts, [1e-6], 1.2)


def test_values_read_back():
    text = (CASES / "trim_log.txt").read_text()
    values = measure.read_values(text, ["mean", "residual_pct", "code", "drift_pct"])
    assert values == {"mean": 0.398, "residual_pct": 0.125, "code": 41, "drift_pct": -0.875}


def test_garbled_value_fails():
    text = (CASES / "trim_log_garbled.txt").read_text()
    with pytest.raises(measure.MeasureError, match="residual_pct"):
        measure.read_values(text, ["residual_pct"])


def test_gain_error_sign_and_scale():
    assert measure.gain_error_pct(0.42, 0.02) == pytest.approx(5.0)
    assert measure.gain_error_pct(-0.38, -0.02) == pytest.approx(-5.0)
    assert measure.gain_error_pct(0.2, 0.02) == pytest.approx(-50.0)


def test_sinc3_mean_of_a_constant_and_of_a_pattern():
    assert measure.sinc3_mean(np.full(200, 0.25), 64) == pytest.approx(0.25)
    pattern = np.tile([1.0, 1.0, 1.0, -1.0, -1.0], 60)
    assert measure.sinc3_mean(pattern, 64) == pytest.approx(0.2, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.sinc3_mean(np.ones(100), 64)


def test_worst_in_both_orders():
    assert measure.worst([-1.5, 0.9]) == -1.5
    assert measure.worst([0.9, -1.5]) == -1.5
    assert measure.worst([2.0, -0.3]) == 2.0
    assert measure.worst([-0.3, 2.0]) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_sndr_of_tone_with_known_noise():
    rate, count = 15625.0, 8192
    time = np.arange(count) / rate
    tone = 200.0
    rng = np.random.default_rng(7)
    noise = rng.standard_normal(count)
    for sigma, band in ((1e-3, 1000.0), (1e-4, 1000.0)):
        samples = np.sin(2 * np.pi * tone * time) + sigma * noise
        expected = 10 * np.log10(0.5 / (sigma ** 2 * band / (rate / 2)))
        assert measure.sndr_db(samples, rate, band) == pytest.approx(expected, abs=0.5)


def test_sndr_counts_a_harmonic_as_distortion():
    rate, count = 15625.0, 8192
    time = np.arange(count) / rate
    samples = np.sin(2 * np.pi * 200 * time) + 0.01 * np.sin(2 * np.pi * 600 * time)
    assert measure.sndr_db(samples, rate, 1000.0) == pytest.approx(40.0, abs=0.3)


def test_sndr_refuses_short_or_broken_records():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.zeros(10), 1e3, 100)
    samples = np.sin(np.arange(4096) * 0.1)
    samples[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(samples, 15625.0, 1000.0)


def _balanced_record(mean, step, cycles=20):
    # states that follow s[n+1] = s[n] + a - k*d[n] with a/k = mean, from a first-order loop
    a, states, bits, state = mean * step, [0.01], [], 0.01
    for _ in range(cycles):
        bit = 1.0 if state > 0 else -1.0
        state += a - step * bit
        bits.append(bit)
        states.append(state)
    return np.array(states), np.array(bits)


@pytest.mark.parametrize("mean", [0.4, -0.4, 0.05, 0.83])
def test_balance_mean_known_answer(mean):
    states, bits = _balanced_record(mean, 0.06)
    assert measure.balance_mean(states, bits) == pytest.approx(mean, abs=1e-9)
    # a step twice as large still gives the same balance, and the sign follows the input
    states, bits = _balanced_record(mean, 0.12)
    assert measure.balance_mean(states, bits) == pytest.approx(mean, abs=1e-9)


def test_balance_mean_refuses_bad_windows():
    states, bits = _balanced_record(0.4, 0.06)
    with pytest.raises(measure.MeasureError, match="one more state"):
        measure.balance_mean(states[:-1], bits)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.balance_mean(states[:6], bits[:5])
    # the decisions shifted by one cycle no longer explain the state's steps
    with pytest.raises(measure.MeasureError, match="aligned|oppose"):
        measure.balance_mean(states, np.append(bits[1:], bits[0]))
    with pytest.raises(measure.MeasureError, match="oppose"):
        measure.balance_mean(-states, bits)
    broken = states.copy()
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.balance_mean(broken, bits)
    with pytest.raises(measure.MeasureError, match="one sign"):
        measure.balance_mean(np.linspace(0, 1, 21), np.ones(20))
    with pytest.raises(measure.MeasureError, match="not all"):
        measure.balance_mean(states, bits * 0.5)


def test_balance_mean_refuses_scattered_steps():
    # steps that scatter by a third of the feedback step still fit with k > 0
    states, bits = _balanced_record(0.4, 0.06)
    jitter = 0.02 * np.where(np.arange(len(states)) % 2 == 0, 1.0, -1.0)
    with pytest.raises(measure.MeasureError, match="scatter"):
        measure.balance_mean(states + jitter, bits)
    # states read half a cycle late mix the steps of two cycles
    late = np.append((states[:-1] + states[1:]) / 2, states[-1])
    with pytest.raises(measure.MeasureError, match="scatter"):
        measure.balance_mean(late, bits)

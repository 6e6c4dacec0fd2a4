"""Tests of the modulator bench's figures"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from essora import modulator_post
from essora.measure import MeasureError, gain_error_pct, read_values, sinc3_mean

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["mean", "gain_error_pct", "sinc3_word_error_pct", "hold_swing_v", "ota_swing_v", "top_margin_mv",
           "pcascode_margin_mv", "ncascode_margin_mv", "stack_margin_mv"]


def test_known_run_reads_back(tmp_path):
    mean, v_in = modulator_post.sinc3_word(CASES / "modulator_run", 1.2)
    assert mean == pytest.approx(0.5, abs=1e-9)
    assert v_in == pytest.approx(0.025)
    assert gain_error_pct(mean, v_in) == pytest.approx(0.0, abs=1e-6)


def test_balanced_mean_reads_back():
    mean, v_in = modulator_post.balanced_mean(CASES / "modulator_run", 1.2)
    assert mean == pytest.approx(0.5, abs=1e-9)
    assert gain_error_pct(mean, v_in) == pytest.approx(0.0, abs=1e-6)


def test_balanced_mean_needs_the_states(tmp_path):
    for name in ("run.log", "bits.txt"):
        shutil.copy(CASES / "modulator_run" / name, tmp_path / name)
    with pytest.raises(MeasureError, match="states"):
        modulator_post.balanced_mean(tmp_path, 1.2)
    # states that end before the window's last cycle boundary fail too
    rows = (CASES / "modulator_run" / "states.txt").read_text().splitlines()
    (tmp_path / "states.txt").write_text("\n".join(rows[:120]) + "\n")
    with pytest.raises(MeasureError, match="cover"):
        modulator_post.balanced_mean(tmp_path, 1.2)


def test_missing_bits_fail(tmp_path):
    shutil.copy(CASES / "modulator_run" / "run.log", tmp_path / "run.log")
    with pytest.raises(MeasureError):
        modulator_post.sinc3_word(tmp_path, 1.2)


def test_missing_window_fails(tmp_path):
    shutil.copy(CASES / "modulator_run" / "bits.txt", tmp_path / "bits.txt")
    (tmp_path / "run.log").write_text("window_start_us = 3\ninput_v = 0.025\n")
    with pytest.raises(MeasureError, match="window_bits"):
        modulator_post.sinc3_word(tmp_path, 1.2)


def test_window_past_the_record_fails(tmp_path):
    shutil.copy(CASES / "modulator_run" / "bits.txt", tmp_path / "bits.txt")
    (tmp_path / "run.log").write_text("window_start_us = 3\nwindow_bits = 40\ninput_v = 0.025\n")
    with pytest.raises(MeasureError, match="ends"):
        modulator_post.sinc3_word(tmp_path, 1.2)


def test_swings_skip_the_settling_time():
    hold, ota = modulator_post.peak_swings(CASES / "modulator_run")
    assert hold == pytest.approx(0.25 * np.sin(0.4 * np.pi), abs=1e-4)
    assert ota == pytest.approx(0.4)


def test_states_with_a_column_missing_fail(tmp_path):
    shutil.copy(CASES / "modulator_run" / "run.log", tmp_path / "run.log")
    (tmp_path / "states.txt").write_text("0 0.1 0 0.2\n1e-6 0.1 1e-6 0.2\n")
    with pytest.raises(MeasureError, match="columns"):
        modulator_post.peak_swings(tmp_path)


def _write_margins(folder, time, start, cycles, dips=(0.061, 0.072, 0.043, 0.038, 0.052, 0.047)):
    """margins.txt with each column at 0.2 V but for one dip inside the window and a deeper one before it."""
    columns = []
    for index, dip in enumerate(dips):
        margin = np.full(len(time), 0.2)
        margin[np.argmin(np.abs(time - (start + 2 + index) * 1e-6))] = dip
        margin[np.argmin(np.abs(time - (start - 3) * 1e-6))] = -0.3
        columns += [time, margin]
    (folder / "margins.txt").write_text("\n".join(" ".join(f"{x:.9e}" for x in row)
                                                for row in np.column_stack(columns)) + "\n")


def _write_loop_run(folder, mean=0.4, step=0.06, start=9, cycles=24, v_in=0.02):
    """A modulator run folder from a first-order loop with the bench's timing.

    Each cycle moves hold A during the first half and hold B during the second, by unequal shares
    of a - k*d, so that neither capacitor alone gives the mean. BS takes the decision fed back in a
    cycle 0.505 us into it, as at the rise of PH2. The OTA output carries a known peak.
    """
    folder.mkdir(parents=True, exist_ok=True)
    a, total = mean * step, start + cycles + 1
    hold_a, hold_b, decisions, level = [0.05], [-0.02], [], 0.03
    for _ in range(total):
        decision = 1.0 if level > 0 else -1.0
        decisions.append(decision)
        hold_a.append(hold_a[-1] + 0.7 * a - 0.5 * step * decision)
        hold_b.append(hold_b[-1] + 0.3 * a - 0.5 * step * decision)
        level += a - step * decision
    time = np.round(np.arange(0, total + 0.001, 0.01) * 1e-6, 12)
    cycle = np.minimum(np.floor(time / 1e-6 + 1e-9).astype(int), total - 1)
    phase = time / 1e-6 - cycle
    share_a = np.clip((phase - 0.01) / 0.48, 0, 1)
    share_b = np.clip((phase - 0.51) / 0.48, 0, 1)
    hold_a, hold_b = np.array(hold_a), np.array(hold_b)
    column_a = hold_a[cycle] + share_a * (hold_a[cycle + 1] - hold_a[cycle])
    column_b = hold_b[cycle] + share_b * (hold_b[cycle + 1] - hold_b[cycle])
    ota = np.where(np.abs(time - (start + 5.25e0) * 1e-6) < 1e-9, -0.31, 0.1 * np.sin(2e6 * np.pi * time))
    states = np.column_stack([time, column_a, time, column_b, time, ota])
    (folder / "states.txt").write_text("\n".join(" ".join(f"{x:.9e}" for x in row) for row in states) + "\n")

    # BS shows the decision of cycle n from 0.505 us into it until 0.505 us into the next
    shown = np.floor(time / 1e-6 - 0.505 + 1e-9).astype(int)
    bs = np.where(shown < 0, 0.0, np.where(np.array(decisions)[np.clip(shown, 0, total - 1)] > 0, 1.2, 0.0))
    (folder / "bits.txt").write_text("\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, bs)) + "\n")
    (folder / "run.log").write_text(f"window_start_us = {start}\nwindow_bits = {cycles}\ninput_v = {v_in}\n")
    _write_margins(folder, time, start, cycles)
    window = np.array(decisions[start - 1:start - 1 + cycles])
    settled = time >= (start - 1) * 1e-6
    hold_peak = max(np.abs(column_a[settled]).max(), np.abs(column_b[settled]).max())
    return window, hold_peak


def test_balanced_mean_of_a_loop_with_the_bench_timing(tmp_path):
    window, _ = _write_loop_run(tmp_path)
    bits, start, _ = modulator_post.window_bits(tmp_path, 1.2)
    print("bits read:", bits)
    assert start == 9 and np.array_equal(bits, window)
    mean, v_in = modulator_post.balanced_mean(tmp_path, 1.2)
    assert mean == pytest.approx(0.4, abs=1e-6)
    assert v_in == pytest.approx(0.02)


@pytest.mark.parametrize("mean", [0.4, -0.65, 0.13])
def test_balanced_mean_needs_both_hold_capacitors(tmp_path, mean):
    # hold A alone would give 0.7 a / 0.5 k and hold B alone 0.3 a / 0.5 k
    _write_loop_run(tmp_path, mean=mean)
    assert modulator_post.balanced_mean(tmp_path, 1.2)[0] == pytest.approx(mean, abs=1e-6)


def test_bits_read_off_the_cycle_boundaries_fail(tmp_path):
    # a window that starts half a cycle late reads BS 5 ns before it changes
    _write_loop_run(tmp_path)
    (tmp_path / "run.log").write_text("window_start_us = 9.5\nwindow_bits = 24\ninput_v = 0.02\n")
    with pytest.raises(MeasureError, match="steady"):
        modulator_post.window_bits(tmp_path, 1.2)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    window, hold_peak = _write_loop_run(tmp_path, mean=0.4, v_in=0.0201)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert modulator_post.main() == 0
    printed = read_values(capsys.readouterr().out, FIGURES)
    print("figures:", printed)
    word = sinc3_mean(window, (len(window) + 2) // 3)
    assert printed["mean"] == pytest.approx(0.4, abs=2e-6)
    assert printed["gain_error_pct"] == pytest.approx((0.4 / (0.0201 / 0.05) - 1) * 100, abs=1e-3)
    assert printed["sinc3_word_error_pct"] == pytest.approx((word / (0.0201 / 0.05) - 1) * 100, abs=1e-3)
    assert printed["hold_swing_v"] == pytest.approx(hold_peak, abs=1e-4)
    assert printed["ota_swing_v"] == pytest.approx(0.31, abs=1e-4)
    assert printed["top_margin_mv"] == pytest.approx(61.0)
    assert printed["pcascode_margin_mv"] == pytest.approx(38.0)
    assert printed["ncascode_margin_mv"] == pytest.approx(47.0)
    assert printed["stack_margin_mv"] == pytest.approx(38.0)


@pytest.mark.parametrize("v_in", [-0.02, 0.0])
def test_main_fails_when_the_mean_does_not_follow_the_input(tmp_path, monkeypatch, v_in):
    _write_loop_run(tmp_path, mean=0.4, v_in=v_in)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="does not track"):
        modulator_post.main()


@pytest.mark.parametrize("dips, least", [((0.05, 0.09, 0.2, 0.2, 0.2, 0.2), {"top": 0.05}),
                                         ((0.09, 0.05, 0.2, 0.2, 0.2, 0.2), {"top": 0.05}),
                                         ((0.2, 0.2, 0.2, 0.2, -0.01, 0.03), {"ncascode": -0.01}),
                                         ((0.2, 0.2, 0.2, 0.2, 0.03, -0.01), {"ncascode": -0.01})])
def test_stack_margins_pick_the_worse_side(tmp_path, dips, least):
    time = np.round(np.arange(0, 20.001, 0.01) * 1e-6, 12)
    (tmp_path / "run.log").write_text("window_start_us = 5\nwindow_bits = 12\n")
    _write_margins(tmp_path, time, 5, 12, dips)
    margins = modulator_post.stack_margins(tmp_path)
    print("margins read:", margins)
    expected = {"top": 0.2, "pcascode": 0.2, "ncascode": 0.2} | least
    assert margins == pytest.approx(expected)


def test_stack_margins_that_are_missing_or_short_fail(tmp_path):
    time = np.round(np.arange(0, 20.001, 0.01) * 1e-6, 12)
    (tmp_path / "run.log").write_text("window_start_us = 5\nwindow_bits = 12\n")
    with pytest.raises(MeasureError, match="can't be read"):
        modulator_post.stack_margins(tmp_path)

    # a record that ends inside the window
    _write_margins(tmp_path, time[time < 10e-6], 5, 12)
    with pytest.raises(MeasureError, match="cover"):
        modulator_post.stack_margins(tmp_path)

    # a column dropped, and a value that is not a number
    rows = (tmp_path / "margins.txt").read_text().splitlines()
    (tmp_path / "margins.txt").write_text("\n".join(" ".join(row.split()[:10]) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        modulator_post.stack_margins(tmp_path)
    _write_margins(tmp_path, time, 5, 12)
    (tmp_path / "margins.txt").write_text((tmp_path / "margins.txt").read_text().replace("2.000000000e-01", "nan", 1))
    with pytest.raises(MeasureError, match="not a number"):
        modulator_post.stack_margins(tmp_path)
    (tmp_path / "margins.txt").write_text((tmp_path / "margins.txt").read_text().replace("nan", "0.2x", 1))
    with pytest.raises(MeasureError, match="can't be read"):
        modulator_post.stack_margins(tmp_path)

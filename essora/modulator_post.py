"""Figures of a modulator bench run"""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, balance_mean, gain_error_pct, read_values, read_waveform, sample_bits,
                      sinc3_mean)

STEADY = 0.2e-6
STACK = ("top", "pcascode", "ncascode")


def window_bits(folder, vdd):
    """BS sampled once a cycle over the bench's window, and the input voltage."""
    values = read_values((folder / "run.log").read_text(errors="replace"), ["window_start_us", "window_bits", "input_v"])
    count = int(round(values["window_bits"]))
    start = values["window_start_us"]
    time, volts = read_waveform(folder / "bits.txt")
    instants = (start + np.arange(count)) * 1e-6
    bits = sample_bits(time, volts, instants, vdd)

    # check that BS holds still around each sample
    # BS changes just after the rise of PH2, half a cycle from the boundaries where it is
    # read, so a bit that differs 0.2 us either side means the samples are off the boundaries.
    for shift in (-STEADY, STEADY):
        if np.any(sample_bits(time, volts, instants + shift, vdd) != bits):
            raise MeasureError(f"BS changes within {STEADY * 1e6:g} us of a cycle boundary in {folder}, "
                               "so the bits are not sampled where they are steady")
    return bits, start, values["input_v"]


def read_states(folder):
    try:
        table = np.loadtxt(folder / "states.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"states of {folder} can't be read: {error}") from None
    if table.shape[1] != 6:
        raise MeasureError(f"states of {folder} hold {table.shape[1]} columns, 6 expected")
    return table


def sinc3_word(folder, vdd):
    """One sinc3 word over the window's bits; kept as a cross-check of the balanced mean."""
    bits, _, v_in = window_bits(folder, vdd)
    return sinc3_mean(bits, (len(bits) + 2) // 3), v_in


def balanced_mean(folder, vdd):
    """Long-run bitstream mean from the first integrator's charge balance over the bench's window.

    The first integrator's state is the sum of the two hold capacitors' differential voltages, read at
    each cycle boundary, when DU has both paths off. The decision that BS holds at the end of a cycle
    is the one that FB1 fed back during it, since BS takes D at the rise of PH2.
    """
    bits, start, v_in = window_bits(folder, vdd)
    table = read_states(folder)
    instants = (start - 1 + np.arange(len(bits) + 1)) * 1e-6
    if instants[0] < table[0, 0] or instants[-1] > table[-1, 0]:
        raise MeasureError(f"the states of {folder} do not cover {instants[0]:.4g} s to {instants[-1]:.4g} s")
    state = table[:, 1] + table[:, 3]
    return balance_mean(np.interp(instants, table[:, 0], state), bits), v_in


def peak_swings(folder):
    """Peak |differential| of the hold capacitors and of the OTA output after the settling time."""
    values = read_values((folder / "run.log").read_text(errors="replace"), ["window_start_us"])
    table = read_states(folder)
    settled = table[:, 0] >= (values["window_start_us"] - 1) * 1e-6
    if not settled.any():
        raise MeasureError(f"states of {folder} end before the settling time")
    hold = np.abs(table[settled][:, [1, 3]]).max()
    ota = np.abs(table[settled][:, 5]).max()
    return float(hold), float(ota)


def stack_margins(folder):
    """Least drain-source voltage over vdss of each output-stack group over the bench's window, in volts.

    margins.txt holds, as time and value pairs, the top sources, the PMOS cascodes and the NMOS cascodes
    of both sides, in that order.
    """
    values = read_values((folder / "run.log").read_text(errors="replace"), ["window_start_us", "window_bits"])
    try:
        table = np.loadtxt(folder / "margins.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"stack margins of {folder} can't be read: {error}") from None
    if table.shape[1] != 4 * len(STACK):
        raise MeasureError(f"stack margins of {folder} hold {table.shape[1]} columns, {4 * len(STACK)} expected")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"stack margins of {folder} hold a value that is not a number")

    # keep the measured window only
    start = (values["window_start_us"] - 1) * 1e-6
    end = start + values["window_bits"] * 1e-6
    if table[0, 0] > start or table[-1, 0] < end:
        raise MeasureError(f"stack margins of {folder} do not cover {start:.4g} s to {end:.4g} s")
    inside = (table[:, 0] >= start) & (table[:, 0] <= end)
    least = table[inside][:, 1::2].min(axis=0)
    return {group: float(min(least[2 * index], least[2 * index + 1])) for index, group in enumerate(STACK)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    mean, v_in = balanced_mean(folder, vdd)
    if mean * v_in <= 0:
        raise MeasureError(f"the mean {mean:.4g} does not follow the input of {v_in:.4g} V: the loop does not track")
    word, _ = sinc3_word(folder, vdd)
    print(f"mean = {mean:.6f}")
    print(f"gain_error_pct = {gain_error_pct(mean, v_in):.4f}")
    print(f"sinc3_word_error_pct = {gain_error_pct(word, v_in):.4f}")
    hold, ota = peak_swings(folder)
    print(f"hold_swing_v = {hold:.4f}")
    print(f"ota_swing_v = {ota:.4f}")
    margins = stack_margins(folder)
    for group, margin in margins.items():
        print(f"{group}_margin_mv = {margin * 1e3:.1f}")
    print(f"stack_margin_mv = {min(margins.values()) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError) as error:
        print(f"modulator post failed: {error}", file=sys.stderr)
        sys.exit(1)

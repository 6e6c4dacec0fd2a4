"""Discrete-time model of the Essora loop"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from essora.measure import balance_mean, sinc3_mean


@dataclasses.dataclass
class Loop:
    gm: float = 81.6e-6          # S, 1/(R_DEG + 2/gm)
    t_int: float = 480e-9        # s, integration window of each half
    v_dac: float = 0.05          # V, FB1 full scale at the input
    c_hold: float = 30e-12       # F, each hold capacitor
    c_sample: float = 50e-15     # F, each side of each sampling capacitor
    c_int: float = 150e-15       # F, each side of the integrating capacitor
    c_ref: float = 10e-15        # F, each side of the FB2 capacitor
    v_ref: float = 0.5           # V, FB2 reference
    gain_error: float = 0.0      # relative error of Q_U against Gm*V_DAC*T_INT

    @property
    def hold_step(self):
        """Volts on the active hold capacitor for one unit of (u - d) in one half."""
        return self.gm * self.t_int * self.v_dac / self.c_hold

    @property
    def leak(self):
        """Share of a hold capacitor's differential voltage lost to one C_S sample (two C_S in series)."""
        return self.c_sample / (2 * self.c_hold + self.c_sample)

    @property
    def sample_gain(self):
        return self.c_sample / self.c_int

    @property
    def feedback_step(self):
        """Volts of OTA output moved by FB2 in one half."""
        return 2 * self.c_ref * self.v_ref / self.c_int


def run(loop, u, cycles, start=0.0, states=None):
    """Simulate `cycles` clock cycles for the normalised input u (array or scalar, V_IN/V_DAC per cycle).

    Returns the bitstream (+1/-1) and the peak |hold| and |OTA| differential swings. bits[n] is the
    decision made at the end of cycle n, which FB1 and FB2 feed back in cycle n + 1. If states is a list,
    the first integrator's state (the sum of the two hold voltages) is appended to it at the start of
    each cycle and once more at the end.
    """
    u = np.broadcast_to(np.asarray(u, float), (cycles,))
    hold_a = hold_b = start
    sample_a = sample_b = 0.0
    out = 0.0
    decision = 1.0
    bits = np.empty(cycles)
    peak_hold = peak_out = 0.0
    fb1 = 1 + loop.gain_error
    for n in range(cycles):
        if states is not None:
            states.append(hold_a + hold_b)
        # first half: path A integrates, C_SA integrates, C_SB samples B
        hold_a += loop.hold_step * (u[n] - fb1 * decision)
        out += loop.sample_gain * sample_a - loop.feedback_step * decision
        sample_b = hold_b
        hold_b *= 1 - loop.leak
        peak_hold = max(peak_hold, abs(hold_a), abs(hold_b))
        hold_a = hold_b = (hold_a + hold_b) / 2

        # second half: path B integrates, C_SB integrates, C_SA samples A
        hold_b += loop.hold_step * (u[n] - fb1 * decision)
        out += loop.sample_gain * sample_b - loop.feedback_step * decision
        sample_a = hold_a
        hold_a *= 1 - loop.leak
        peak_hold = max(peak_hold, abs(hold_a), abs(hold_b))
        peak_out = max(peak_out, abs(out))
        hold_a = hold_b = (hold_a + hold_b) / 2

        # decide at the end of PH2 for the next cycle
        decision = 1.0 if out > 0 else -1.0
        bits[n] = decision
    if states is not None:
        states.append(hold_a + hold_b)
    return bits, peak_hold, peak_out


def stable_limit(loop, cycles=4000, step=0.01):
    """Largest DC input (in units of V_DAC) at which the mean still tracks and the states stay bounded."""
    limit = 0.0
    for u in np.arange(step, 1.0 + step / 2, step):
        bits, peak_hold, peak_out = run(loop, u, cycles)
        tail = bits[cycles // 2:]
        if abs(tail.mean() - u) > 0.02 or peak_hold > 2.0 or peak_out > 2.0:
            break
        limit = u
    return limit


def swings(loop, u, cycles=4000):
    _, peak_hold, peak_out = run(loop, u, cycles)
    return peak_hold, peak_out


def long_run_mean(loop, u, cycles=20000):
    """The bitstream mean over a long run, the figure that averaged decimated words approach."""
    bits, _, _ = run(loop, u, cycles)
    return float(bits[100:].mean())


def estimate_scatter(loop, settle=8, cycles=24, inputs=np.linspace(0.38, 0.42, 9), starts=np.linspace(-0.05, 0.05, 7)):
    """Rms errors, in percent of the long-run mean, of a sinc3 word and of the balanced mean over `cycles`
    cycles taken after `settle` cycles, as the modulator and trim benches take them."""
    word_errors, balance_errors = [], []
    for u in inputs:
        target = long_run_mean(loop, u)
        for start in starts:
            states = []
            bits, _, _ = run(loop, u, settle + cycles, start=start, states=states)
            window = bits[settle - 1:settle + cycles - 1]
            word_errors.append((sinc3_mean(window, (cycles + 2) // 3) / target - 1) * 100)
            balanced = balance_mean(states[settle:settle + cycles + 1], window)
            balance_errors.append((balanced / target - 1) * 100)
    rms = lambda errors: float(np.sqrt(np.mean(np.square(errors))))
    return rms(word_errors), rms(balance_errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Essora loop coefficients")
    parser.add_argument("--c-int", type=float, default=Loop.c_int)
    parser.add_argument("--c-ref", type=float, default=Loop.c_ref)
    parser.add_argument("--c-hold", type=float, default=Loop.c_hold)
    args = parser.parse_args(argv)
    loop = Loop(c_int=args.c_int, c_ref=args.c_ref, c_hold=args.c_hold)

    print(f"hold step per half = {loop.hold_step * 1e3:.1f} mV, leak = {loop.leak * 100:.3f} %")
    print(f"sample gain C_S/C_I = {loop.sample_gain:.3f}, FB2 step = {loop.feedback_step * 1e3:.1f} mV")
    limit = stable_limit(loop)
    hold, out = swings(loop, 0.8)
    print(f"stable_limit = {limit:.2f}")
    print(f"hold_swing_v = {hold:.3f}")
    print(f"ota_swing_v = {out:.3f}")
    word, balanced = estimate_scatter(loop)
    print(f"sinc3_word_scatter_pct = {word:.3f} (one sinc3 word over 24 bits near 0.4 V_DAC, against the long-run mean)")
    print(f"balanced_mean_scatter_pct = {balanced:.3f} (charge balance of the first integrator over the same 24 cycles)")
    ok = limit >= 0.9 and hold <= 0.3 and out <= 0.5
    print("coefficients " + ("meet" if ok else "miss") + " the plan's bounds (0.9 V_DAC stable, 0.3 V hold, 0.5 V OTA)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

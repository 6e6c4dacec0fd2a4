"""Essora gain trim"""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

from . import spice_run
from .measure import V_DAC, MeasureError, gain_error_pct, worst
from .modulator_post import balanced_mean

CODE_NOMINAL = 32
CODE_PROBE = 40
CODE_MAX = 63
V_POINTS = (0.02, -0.02)
TEMPERATURES = (-40.0, 85.0)
SETTLE = 8
CYCLES = 24

# shunt low end of the trim runs
# The trim and the drift are taken with the low end at 50 mV, as in the first release. With the
# low end at 10 mV the 85 C drift reads -2.38%, which stays open in signoff/pending.
GROUND = 0.05


def untrimmed(mean_plus, mean_minus, v_plus, v_minus, v_dac=V_DAC):
    """Gain (1 is ideal) and input offset in volts from the means at two shunt points and one code."""
    if v_plus == v_minus:
        raise ValueError("the two shunt points must differ")
    gain = (mean_plus - mean_minus) * v_dac / (v_plus - v_minus)
    if gain <= 0:
        raise ValueError(f"gain {gain:.4g} is not positive: the loop does not track")
    return gain, mean_plus * v_dac / gain - v_plus


def pick_code(mean_here, mean_there, code_here, code_there, v_plus, v_dac=V_DAC):
    """Code that puts the mean at v_plus on v_plus/v_dac, from the means at v_plus at two codes.

    The mean is taken as linear in the code between and near the two codes, so the step per code is
    measured on the part rather than assumed.
    """
    if code_here == code_there:
        raise ValueError("the two codes must differ")
    step = (mean_there - mean_here) / (code_there - code_here)
    if step * v_plus <= 0:
        raise ValueError(f"the mean moves by {step:.4g} per code, away from full scale: the trim does not act")
    wanted = code_here + (v_plus / v_dac - mean_here) / step
    return int(np.clip(np.floor(wanted + 0.5), 0, CODE_MAX)), step


def drift_pct(mean_room, means_other):
    """Worst relative change of the mean from room temperature, in percent."""
    if mean_room == 0:
        raise ValueError("the room-temperature mean is zero")
    return worst((mean / mean_room - 1) * 100 for mean in means_other)


def simulate(folder, header, netlist, temp, vshunt, code, vdd):
    params = {"vshunt": vshunt, "vground": GROUND, "code": code, "settle": SETTLE, "cycles": CYCLES}
    spice_run.simulate(folder, header, netlist, params, temp=temp, name="trim")
    mean, _ = balanced_mean(folder, vdd)
    return mean


def stage(jobs, header, netlist, vdd, where):
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        futures = {key: pool.submit(simulate, where / key, header, netlist, temp, vshunt, code, vdd)
                   for key, (temp, vshunt, code) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    where = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    room = float(os.environ["SIGNOFF_TEMP"])
    v_plus, v_minus = V_POINTS

    # measure both shunt points at the nominal code, and the plus point at a probe code
    print(f"trim: two points at {room:g} C and code {CODE_NOMINAL}, and {v_plus * 1e3:g} mV at code {CODE_PROBE}", flush=True)
    jobs = {"plus": (room, v_plus, CODE_NOMINAL), "minus": (room, v_minus, CODE_NOMINAL),
            "probe": (room, v_plus, CODE_PROBE)}
    first = stage(jobs, header, netlist, vdd, where)
    gain, offset = untrimmed(first["plus"], first["minus"], v_plus, v_minus)
    code, step = pick_code(first["plus"], first["probe"], CODE_NOMINAL, CODE_PROBE, v_plus)
    print(f"untrimmed_gain_error_pct = {(gain - 1) * 100:.4f}")
    print(f"untrimmed_offset_uv = {offset * 1e6:.2f}")
    print(f"code_step_pct = {step / first['plus'] * 100:.4f}")
    print(f"code = {code}")

    # check the code at room temperature and hold it at both ends
    print(f"trim: code {code} at {room:g} C and at {TEMPERATURES[0]:g} C and {TEMPERATURES[1]:g} C", flush=True)
    jobs = {"room": (room, v_plus, code)} | {f"t{temp:g}": (temp, v_plus, code) for temp in TEMPERATURES}
    second = stage(jobs, header, netlist, vdd, where)
    print(f"residual_pct = {gain_error_pct(second['room'], v_plus):.4f}")
    print(f"drift_cold_pct = {(second[f't{TEMPERATURES[0]:g}'] / second['room'] - 1) * 100:.4f}")
    print(f"drift_hot_pct = {(second[f't{TEMPERATURES[1]:g}'] / second['room'] - 1) * 100:.4f}")
    print(f"drift_pct = {drift_pct(second['room'], [second[f't{temp:g}'] for temp in TEMPERATURES]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ValueError, KeyError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)

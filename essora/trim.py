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

# shunt low end, as in the modulator testbench
# At 10 mV the -20 mV point brings the common mode to 0 V, where the hot gain is lowest.
GROUND = 0.01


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


def _checked(means):
    for key, mean in means.items():
        if not isinstance(mean, (int, float)) or not np.isfinite(mean):
            raise ValueError(f"the mean at {key} is {mean!r}, not a number")
    return means


def residual_parts(means_room):
    """Gain error in percent at each shunt point, from {shunt voltage: mean} at room temperature."""
    if not means_room:
        raise ValueError("no room-temperature means")
    return {v_in: gain_error_pct(mean, v_in) for v_in, mean in _checked(means_room).items()}


def drift_parts(means_room, means_held):
    """Relative change of the mean from room temperature in percent, for each held temperature and point.

    means_room is {shunt voltage: mean} and means_held {temperature: {shunt voltage: mean}}. Every held
    temperature must hold every point of the room runs, so that no sign drops out of the worst.
    """
    if not means_room or not means_held:
        raise ValueError("the drift needs room-temperature and held means")
    rooms = _checked(means_room)
    if any(mean == 0 for mean in rooms.values()):
        raise ValueError("a room-temperature mean is zero")
    parts = {}
    for temp, means in means_held.items():
        if set(means) != set(rooms):
            raise ValueError(f"the runs at {temp:g} C hold the points {sorted(means)}, not {sorted(rooms)}")
        for v_in, mean in _checked(means).items():
            parts[temp, v_in] = (mean / rooms[v_in] - 1) * 100
    return parts


def residual_pct(means_room):
    """Worse gain error of the shunt points at room temperature, in percent."""
    return worst(residual_parts(means_room).values())


def drift_pct(means_room, means_held):
    """Worst drift over the held temperatures and the shunt points, in percent."""
    return worst(drift_parts(means_room, means_held).values())


def _key(temp, v_in):
    return f"t{temp:g}_{'plus' if v_in > 0 else 'minus'}"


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

    # check the code at room temperature and hold it at both ends, at both points
    print(f"trim: code {code} at {room:g} C, {TEMPERATURES[0]:g} C and {TEMPERATURES[1]:g} C, "
          f"{v_plus * 1e3:g} mV and {v_minus * 1e3:g} mV", flush=True)
    jobs = {_key(temp, v_in): (temp, v_in, code) for temp in (room, *TEMPERATURES) for v_in in V_POINTS}
    second = stage(jobs, header, netlist, vdd, where)
    means_room = {v_in: second[_key(room, v_in)] for v_in in V_POINTS}
    means_held = {temp: {v_in: second[_key(temp, v_in)] for v_in in V_POINTS} for temp in TEMPERATURES}

    # print each part, then the worst
    residuals = residual_parts(means_room)
    drifts = drift_parts(means_room, means_held)
    for v_in, name in zip(V_POINTS, ("plus", "minus")):
        print(f"residual_{name}_pct = {residuals[v_in]:.4f}")
        for temp, end in zip(TEMPERATURES, ("cold", "hot")):
            print(f"drift_{end}_{name}_pct = {drifts[temp, v_in]:.4f}")
    print(f"residual_pct = {residual_pct(means_room):.4f}")
    print(f"drift_pct = {drift_pct(means_room, means_held):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ValueError, KeyError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)

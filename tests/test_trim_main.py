"""Tests of the trim procedure with a stand-in for the modulator runs"""

import pytest

from essora import spice_run, trim
from essora.measure import read_values

FIGURES = ["untrimmed_gain_error_pct", "untrimmed_offset_uv", "code_step_pct", "code", "residual_plus_pct",
           "residual_minus_pct", "drift_cold_plus_pct", "drift_hot_plus_pct", "drift_cold_minus_pct",
           "drift_hot_minus_pct", "residual_pct", "drift_pct"]

# means of the stand-in part at (temperature, shunt voltage, code) in the first stage
FIRST = {
    (27.0, 0.02, 32): 0.38,
    (27.0, -0.02, 32): -0.37,
    (27.0, 0.02, 40): 0.39368,
}

# two parts at the chosen code 44, one worst at -20 mV and one worst at +20 mV
# Each held mean differs at each temperature and sign, so a swapped run shows in its part.
WORST_MINUS = FIRST | {
    (27.0, 0.02, 44): 0.4008, (27.0, -0.02, 44): -0.3980,
    (-40.0, 0.02, 44): 0.3968, (-40.0, -0.02, 44): -0.3900,
    (85.0, 0.02, 44): 0.4056, (85.0, -0.02, 44): -0.4050,
}
WORST_PLUS = FIRST | {
    (27.0, 0.02, 44): 0.4024, (27.0, -0.02, 44): -0.3992,
    (-40.0, 0.02, 44): 0.3900, (-40.0, -0.02, 44): -0.3950,
    (85.0, 0.02, 44): 0.4100, (85.0, -0.02, 44): -0.4060,
}

# each part by hand: the residual against 0.4 of full scale, the drift against the same sign at 27 C
EXPECTED = {
    "worst_minus": {"residual_plus_pct": 0.2, "residual_minus_pct": -0.5, "drift_cold_plus_pct": -0.998004,
                    "drift_cold_minus_pct": -2.010050, "drift_hot_plus_pct": 1.197605,
                    "drift_hot_minus_pct": 1.758794, "residual_pct": -0.5, "drift_pct": -2.010050},
    "worst_plus": {"residual_plus_pct": 0.6, "residual_minus_pct": -0.2, "drift_cold_plus_pct": -3.081511,
                   "drift_cold_minus_pct": -1.052104, "drift_hot_plus_pct": 1.888668,
                   "drift_hot_minus_pct": 1.703407, "residual_pct": 0.6, "drift_pct": -3.081511},
}
MEANS = {"worst_minus": WORST_MINUS, "worst_plus": WORST_PLUS}


@pytest.fixture(params=["worst_minus", "worst_plus"])
def stand_in(request, tmp_path, monkeypatch):
    """Replace the simulation and the mean read by a table, and keep what each run was asked for."""
    asked = {}
    means = MEANS[request.param]

    def simulate(folder, header, netlist, params, temp=None, name="modulator"):
        assert header == "* header\n.temp 27\n" and netlist == "cells.spice"
        assert params["cycles"] == trim.CYCLES
        asked[folder.name] = (temp, params["vshunt"], params["code"], params["vground"])

    def balanced_mean(folder, vdd):
        assert vdd == 1.2
        return means[asked[folder.name][:3]], asked[folder.name][1]

    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n")
    monkeypatch.setattr(spice_run, "simulate", simulate)
    monkeypatch.setattr(trim, "balanced_mean", balanced_mean)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    asked["part"] = request.param
    return asked


def test_main_prints_every_figure(stand_in, capsys):
    assert trim.main() == 0
    printed = read_values(capsys.readouterr().out, FIGURES)
    part = stand_in.pop("part")
    print(f"figures of {part}:", printed)

    # every run with the shunt's low end at 10 mV, as the modulator testbench drives it
    assert {run[3] for run in stand_in.values()} == {0.01}
    assert {name: run[:3] for name, run in stand_in.items()} == {
        "plus": (27.0, 0.02, 32), "minus": (27.0, -0.02, 32), "probe": (27.0, 0.02, 40),
        "t27_plus": (27.0, 0.02, 44), "t27_minus": (27.0, -0.02, 44),
        "t-40_plus": (-40.0, 0.02, 44), "t-40_minus": (-40.0, -0.02, 44),
        "t85_plus": (85.0, 0.02, 44), "t85_minus": (85.0, -0.02, 44)}

    # untrimmed gain 0.75 * 0.05 / 0.04 and offset 0.38 * 0.05 / gain - 0.02
    assert printed["untrimmed_gain_error_pct"] == pytest.approx(-6.25, abs=1e-4)
    assert printed["untrimmed_offset_uv"] == pytest.approx(266.67, abs=0.01)
    assert printed["code_step_pct"] == pytest.approx(0.45, abs=1e-4)
    assert printed["code"] == 44

    # each part from its own run, and the worst of them
    for name, value in EXPECTED[part].items():
        assert printed[name] == pytest.approx(value, abs=1e-4), name


def test_main_fails_on_a_garbled_mean(stand_in, monkeypatch):
    stand_in.pop("part")

    table = trim.balanced_mean

    # the hot run at -20 mV reads no number
    def garbled(folder, vdd):
        mean, v_in = table(folder, vdd)
        return (float("nan") if folder.name == "t85_minus" else mean), v_in

    monkeypatch.setattr(trim, "balanced_mean", garbled)
    with pytest.raises(ValueError, match="not a number"):
        trim.main()


def test_main_stops_on_a_failed_run(stand_in, monkeypatch):
    def failed(folder, vdd):
        raise trim.MeasureError(f"states of {folder} can't be read")

    monkeypatch.setattr(trim, "balanced_mean", failed)
    with pytest.raises(trim.MeasureError):
        trim.main()

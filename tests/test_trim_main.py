"""Tests of the trim procedure with a stand-in for the modulator runs"""

import pytest

from essora import spice_run, trim
from essora.measure import read_values

FIGURES = ["untrimmed_gain_error_pct", "untrimmed_offset_uv", "code_step_pct", "code", "residual_pct",
           "drift_cold_pct", "drift_hot_pct", "drift_pct"]

# means of the stand-in part at (temperature, shunt voltage, code)
MEANS = {
    (27.0, 0.02, 32): 0.38,
    (27.0, -0.02, 32): -0.37,
    (27.0, 0.02, 40): 0.39368,
    (27.0, 0.02, 44): 0.4008,
    (-40.0, 0.02, 44): 0.3968,
    (85.0, 0.02, 44): 0.4056,
}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Replace the simulation and the mean read by a table, and keep what each run was asked for."""
    asked = {}

    def simulate(folder, header, netlist, params, temp=None, name="modulator"):
        assert header == "* header\n.temp 27\n" and netlist == "cells.spice"
        assert params["vground"] == trim.GROUND and params["cycles"] == trim.CYCLES
        asked[folder.name] = (temp, params["vshunt"], params["code"])

    def balanced_mean(folder, vdd):
        assert vdd == 1.2
        return MEANS[asked[folder.name]], asked[folder.name][1]

    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n")
    monkeypatch.setattr(spice_run, "simulate", simulate)
    monkeypatch.setattr(trim, "balanced_mean", balanced_mean)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    return asked


def test_main_prints_every_figure(stand_in, capsys):
    assert trim.main() == 0
    printed = read_values(capsys.readouterr().out, FIGURES)
    print("figures:", printed)
    assert stand_in == {"plus": (27.0, 0.02, 32), "minus": (27.0, -0.02, 32), "probe": (27.0, 0.02, 40),
                        "room": (27.0, 0.02, 44), "t-40": (-40.0, 0.02, 44), "t85": (85.0, 0.02, 44)}

    # untrimmed gain 0.75 * 0.05 / 0.04 and offset 0.38 * 0.05 / gain - 0.02
    assert printed["untrimmed_gain_error_pct"] == pytest.approx(-6.25, abs=1e-4)
    assert printed["untrimmed_offset_uv"] == pytest.approx(266.67, abs=0.01)
    assert printed["code_step_pct"] == pytest.approx(0.45, abs=1e-4)
    assert printed["code"] == 44

    # residual from the trimmed run, and each drift from its own temperature
    assert printed["residual_pct"] == pytest.approx(0.2, abs=1e-4)
    assert printed["drift_cold_pct"] == pytest.approx(-0.998, abs=1e-4)
    assert printed["drift_hot_pct"] == pytest.approx(1.1976, abs=1e-4)
    assert printed["drift_pct"] == pytest.approx(1.1976, abs=1e-4)


def test_main_stops_on_a_failed_run(stand_in, monkeypatch):
    def failed(folder, vdd):
        raise trim.MeasureError(f"states of {folder} can't be read")

    monkeypatch.setattr(trim, "balanced_mean", failed)
    with pytest.raises(trim.MeasureError):
        trim.main()

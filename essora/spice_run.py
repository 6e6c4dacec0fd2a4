"""Whole-modulator runs for command benches"""

import re
import subprocess
from pathlib import Path

from .measure import MeasureError, read_values

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")
TEMPERATURE = re.compile(r"(?m)^\.temp\s+\S+")

# read back what the run saw
# The temperature comes from the simulator itself, the shunt voltage from the shunt's
# own nodes and the code from the trim pins, so a header or bench that sets any of them
# another way shows up as a mismatch rather than as a plausible figure.
READ_BACK = """* read back the temperature, shunt voltage and trim code of the run
bread_temp read_temp 0 v=temper
bread_code read_code 0 v=(v(trim0) > v(vdd)/2 ? 1 : 0) + (v(trim1) > v(vdd)/2 ? 2 : 0)
+ + (v(trim2) > v(vdd)/2 ? 4 : 0) + (v(trim3) > v(vdd)/2 ? 8 : 0)
+ + (v(trim4) > v(vdd)/2 ? 16 : 0) + (v(trim5) > v(vdd)/2 ? 32 : 0)
bread_shunt read_shunt 0 v=v(shunt_p) - v(shunt_n)
.save v(read_temp) v(read_code) v(read_shunt)
.meas tran read_temp_avg avg v(read_temp) from={settle * 1u} to={(settle + cycles) * 1u}
.meas tran read_code_avg avg v(read_code) from={settle * 1u} to={(settle + cycles) * 1u}
.meas tran read_shunt_avg avg v(read_shunt) from={settle * 1u} to={(settle + cycles) * 1u}
.meas tran run_temp_c param='read_temp_avg'
.meas tran run_code param='read_code_avg'
.meas tran run_vshunt_v param='read_shunt_avg'"""

# read-back tolerances
TEMPERATURE_TOLERANCE = 0.01
VSHUNT_TOLERANCE = 1e-6
CODE_TOLERANCE = 0.01


def bench_text():
    """The modulator bench with the top level written in and the blocks left to the netlist."""
    top = (ROOT / "circuits/essora.spice").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    lines = (ROOT / "benches/modulator.sp").read_text().splitlines()[1:]
    lines = [top if re.match(r"(?i)\.include\s+\S*essora\.spice", line) else line for line in lines]
    return "\n".join(lines)


def write_deck(folder, header, netlist, params, temp=None):
    """Write the modulator bench into folder/run.sp with the given .param values."""
    if temp is not None:
        header, count = TEMPERATURE.subn(f".temp {temp:g}", header)
        if count != 1:
            raise MeasureError(f"the header holds {count} .temp lines, so the run can't be set to {temp:g} C")
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    lines = [f"* Essora modulator run, {settings or 'bench defaults'}", header, f".include {netlist}",
             READ_BACK, bench_text()]
    if settings:
        lines.append(f".param {settings}")
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    return deck


def check_read_back(log, params, temp=None):
    """Compare the temperature, shunt voltage and code that the run logged with those asked for."""
    found = read_values(log, ["run_temp_c", "run_vshunt_v", "run_code"])
    wrong = []
    if temp is not None and abs(found["run_temp_c"] - temp) > TEMPERATURE_TOLERANCE:
        wrong.append(f"temperature {found['run_temp_c']:g} C, not {temp:g} C")
    if "vshunt" in params and abs(found["run_vshunt_v"] - float(params["vshunt"])) > VSHUNT_TOLERANCE:
        wrong.append(f"shunt voltage {found['run_vshunt_v']:g} V, not {float(params['vshunt']):g} V")
    if "code" in params and abs(found["run_code"] - float(params["code"])) > CODE_TOLERANCE:
        wrong.append(f"trim code {found['run_code']:g}, not {params['code']}")
    if wrong:
        raise MeasureError("the run used " + " and ".join(wrong))
    return found


def simulate(folder, header, netlist, params, temp=None, name="modulator"):
    """Run the bench in folder and raise MeasureError if ngspice reports any failure or ran other settings."""
    folder = Path(folder)
    deck = write_deck(folder, header, netlist, params, temp)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    print(f"{name}: {folder.name} done", flush=True)
    problem = FAILED.search(log)
    if done.returncode != 0 or problem:
        raise MeasureError(f"ngspice failed in {folder}, see run.log")
    try:
        return check_read_back(log, params, temp)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from None

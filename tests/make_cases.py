"""Write the test cases in tests/cases"""

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"


def main():
    # write a bitstream high in one cycle of three
    time = np.arange(0, 20.5e-6, 0.25e-6)
    volts = np.where(np.floor(time / 1e-6 + 1e-9) % 3 == 0, 1.2, 0.0)
    rows = [f"{a:.6e} {b:.6e}" for a, b in zip(time, volts)]
    (CASES / "bits_third.txt").write_text("\n".join(rows) + "\n")

    # cut it short and damage a copy
    (CASES / "bits_truncated.txt").write_text("\n".join(rows[:40]) + "\n")
    (CASES / "bits_garbled.txt").write_text(rows[0] + "\n1.000000e-06 nonsense\n")

    # write an ngspice-like log and a damaged copy
    log = ["Circuit: * Essora trim run", "mean                =  3.9800000e-01", "residual_pct = 0.1250",
           "code = 41", "drift_pct = -0.8750"]
    (CASES / "trim_log.txt").write_text("\n".join(log) + "\n")
    log[2] = "residual_pct = 0.12x50"
    (CASES / "trim_log_garbled.txt").write_text("\n".join(log) + "\n")
    # write a modulator run folder: a log and 12 bits at 1 MHz from 3 us on, high in 3 cycles of 4,
    # with BS changing 0.505 us into each cycle as it does after the rise of PH2
    run = CASES / "modulator_run"
    run.mkdir(exist_ok=True)
    (run / "run.log").write_text("window_start_us = 3\nwindow_bits = 12\ninput_v = 0.025\n")
    time = np.arange(0, 15.5e-6, 0.1e-6)
    volts = np.where((np.floor(time / 1e-6 - 0.505 + 1e-9) + 1) % 4 == 0, 0.0, 1.2)
    (run / "bits.txt").write_text("\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(time, volts)) + "\n")
    # write its states: a 0.25 V sine on hold A after 1.9 us, 0.9 V before, which is zero at every cycle
    # boundary; on hold B a staircase that steps by 0.025 - 0.05*d half a cycle before the boundary where
    # BS shows d, so that the charge balance reads a/k = 0.5; the OTA at -0.4 V after 10 us
    states = np.zeros((len(time), 6))
    states[:, 0] = states[:, 2] = states[:, 4] = time
    states[:, 1] = np.where(time < 1.9e-6, 0.9, 0.25 * np.sin(2e6 * np.pi * time))
    level, staircase = 0.1, {}
    for cycle in range(3, 16):
        level += 0.025 - 0.05 * (-1.0 if cycle % 4 == 0 else 1.0)
        staircase[cycle] = level
    states[:, 3] = [staircase.get(int(np.floor(t / 1e-6 + 0.5 + 1e-9)), 0.1) for t in time]
    states[:, 5] = np.where(time > 10e-6, -0.4, 0.2)
    (run / "states.txt").write_text("\n".join(" ".join(f"{x:.6e}" for x in row) for row in states) + "\n")
    print(f"wrote the cases in {CASES}")


if __name__ == "__main__":
    main()

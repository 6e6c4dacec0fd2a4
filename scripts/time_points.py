"""Write the forced time points of the clocked testbenches"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# windows within one 1000 ns cycle, in ns, where a latch flips: DU edges, LAT fall, PH2 rise, LAT rise
WINDOWS = ((0.0, 1.6), (10.2, 11.4), (27.9, 29.6), (490.2, 491.4), (505.0, 506.6), (510.2, 511.4),
           (990.2, 991.4), (997.9, 999.9))

# widen the DU windows by the dump skew testbench's 1 ns either way
DU_EDGES = (10.2, 490.2, 510.2, 990.2)
SKEWED = tuple((start - 1.0, end + 1.0) if start in DU_EDGES else (start, end) for start, end in WINDOWS)

BENCHES = {ROOT / "benches/modulator.sp": WINDOWS, ROOT / "benches/vref_load.sp": WINDOWS,
           ROOT / "benches/dump_skew.sp": SKEWED}
SPACING = 0.1
SOURCE = re.compile(r"vstep step 0 pwl\(.*?\) r=0", re.S)


def source_text(windows=WINDOWS, spacing=SPACING, width=100):
    """A PWL source repeated every cycle, with a corner every `spacing` ns through each window."""
    words, level = [], 0
    for start, end in windows:
        for index in range(int(round((end - start) / spacing)) + 1):
            words += [f"{start + index * spacing:.2f}n", f"{level}m"]
            level ^= 1
    if words[0] != "0.00n":
        words = ["0n", "0m"] + words
    words = ["vstep", "step", "0", "pwl(" + words[0]] + words[1:] + ["1000n", "0m)", "r=0"]

    # wrap as SPICE continuation lines
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def main():
    for bench, windows in BENCHES.items():
        text = bench.read_text()
        if not SOURCE.search(text):
            print(f"no vstep source in {bench}", file=sys.stderr)
            return 1
        bench.write_text(SOURCE.sub(lambda _: source_text(windows), text, count=1))
        print(f"wrote the time points of {bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

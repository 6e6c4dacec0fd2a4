"""Tests of the clocked testbenches' forced time points"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import pytest  # noqa: E402

import time_points  # noqa: E402


def corners(text):
    body = re.search(r"pwl\((.*?)\)", text, re.S)[1].replace("\n+", " ").split()
    return [float(word.rstrip("n")) for word in body[0::2]]


@pytest.mark.parametrize("bench", ["modulator.sp", "vref_load.sp", "dump_skew.sp"])
def test_bench_holds_the_written_source(bench):
    path = ROOT / "benches" / bench
    assert time_points.SOURCE.search(path.read_text())[0] == time_points.source_text(time_points.BENCHES[path])


def test_skewed_windows_cover_each_du_edge_moved_by_a_nanosecond():
    times = corners(time_points.source_text(time_points.SKEWED))
    for edge in (10.0, 490.0, 510.0, 990.0):
        for skew in (-1.0, 0.0, 1.0):
            start = edge + skew + 0.2
            assert any(abs(t - start) < 1e-6 for t in times)
            assert any(abs(t - (start + 1.2)) < 1e-6 for t in times)


def test_corners_rise_through_one_cycle():
    times = corners(time_points.source_text())
    assert times[0] == 0 and times[-1] == 1000
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_every_window_is_covered_at_the_spacing():
    times = corners(time_points.source_text())
    for start, end in time_points.WINDOWS:
        inside = [t for t in times if start - 1e-9 <= t <= end + 1e-9]
        assert len(inside) == round((end - start) / time_points.SPACING) + 1
        assert max(b - a for a, b in zip(inside, inside[1:])) <= time_points.SPACING + 1e-9


def test_a_coarser_spacing_shows_in_the_corners():
    times = corners(time_points.source_text(windows=((505.0, 506.6),), spacing=0.4))
    inside = [t for t in times if 505.0 <= t <= 506.6]
    assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(0.4)

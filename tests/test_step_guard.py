# =============================================================================
# test_step_guard.py   step guard: dense steps in its windows only
# =============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import step_guard  # noqa: E402

# a node two subcircuits down ramps 0 to 2.5 V in 100 us
DECK = """step guard test
.subckt inner a
r1 a n 1k
c1 n 0 1p
.ends
.subckt outer a
xin a inner
.ends
.param scale = 2
vramp in 0 pwl(0 0 100u 2.5)
vgate gate 0 pwl(0 0 60u 0 60.1u 1.2)
xtop in outer
{guard}
.control
set num_threads=1
tran 1u 100u 0 1u
wrdata {out} v(xtop.xin.n)
.endc
.end
"""


def run(tmp_path, guard_text, name):
    deck = tmp_path / f"{name}.sp"
    out = tmp_path / f"{name}.dat"
    deck.write_text(DECK.format(guard=guard_text, out=out))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(out)
    return data[:, 0], data[:, 1]


@pytest.mark.parametrize("windows", ["0.5 2.0  1.0 1.5", "0.25*scale 1*scale  0.5*scale 0.75*scale"])
def test_dense_only_inside_windows(tmp_path, windows):
    table = tmp_path / "table.txt"
    table.write_text(f"# node coarse fine\nxtop.xin.n  {windows}\n")
    times, volts = run(tmp_path, step_guard.guard(step_guard.read_table(table), "test"), "guarded")
    _, plain = run(tmp_path, "", "plain")

    def points(low, high):
        inside = (volts > low) & (volts < high)
        return np.count_nonzero(inside), np.ptp(times[inside]) * 1e6

    fine_count, fine_us = points(1.05, 1.45)
    coarse_count, coarse_us = points(0.55, 0.95)
    outside_count, outside_us = points(2.1, 2.5)
    assert fine_count / fine_us > 0.9e3 / step_guard.FINE_NS      # a breakpoint a toggle at least
    assert coarse_count / coarse_us > 0.9e3 / step_guard.COARSE_NS
    assert outside_count / outside_us < 3                         # back to the 1 us maximum step
    assert abs(volts[-1] - plain[-1]) < 1e-6   # the guarded node is not loaded


@pytest.mark.parametrize("gates, open_us, shut_us", [
    ("gate>0.5*scale", (62, 78), (25, 58)),                       # window 20 to 80 us, gate high from 60 us
    ("gate<0.5*scale", (25, 58), (62, 78)),
    ("gate>0.5*scale in>1.75", (72, 78), (62, 68)),                # and the ramp past 1.75 V (70 us)
])
def test_gates_hold_the_windows_shut(tmp_path, gates, open_us, shut_us):
    table = tmp_path / "table.txt"
    table.write_text(f"xtop.xin.n  0.5 2.0  0.5 2.0  {gates}\n")
    times, _ = run(tmp_path, step_guard.guard(step_guard.read_table(table), "test"), "gated")

    def per_us(start_us, end_us):
        inside = (times > start_us * 1e-6) & (times < end_us * 1e-6)
        return np.count_nonzero(inside) / (end_us - start_us)

    assert per_us(*shut_us) < 3
    assert per_us(*open_us) > 0.9e3 / step_guard.FINE_NS
    assert per_us(82, 99) < 3                                      # out of the window


@pytest.mark.parametrize("line", ["xtop.xin.n 0.5 2.0 0.4 1.5", "xtop.xin.n 0.5 2.0 1.0", "xtop.xin.n 1 2 1.5 1.5",
                                  "xtop.xin.n 0.5 2.0*vdd 1.0 1.5", "xtop.xin.n 0.5*vs 2*vdd - -",
                                  "xtop.xin.n 0.5*2 2 - -", "xtop.xin.n 0.5 2*Vdd - -",
                                  "xtop.xin.n 0.5 2.0 1.0 1.5 gate", "xtop.xin.n 0.5 2.0 1.0 1.5 gate>high",
                                  "xtop.xin.n 0.5 2.0 1.0 1.5 gate=0.5", "xtop.xin.n 0.5 2.0 1.0 1.5 >0.5"])
def test_bad_table_lines_stop(tmp_path, line):
    table = tmp_path / "table.txt"
    table.write_text(line + "\n")
    with pytest.raises(SystemExit):
        step_guard.read_table(table)


def test_empty_table_stops(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("# nothing\n")
    with pytest.raises(SystemExit):
        step_guard.read_table(table)


def test_coarse_only_lines(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("xtop.xin.n 0.5 2.0 - -\nxtop.xin.m 0.5 2.0 1.0 1.5\n")
    probes = step_guard.read_table(table)
    assert probes[0][2] is None and probes[1][2] == ((1.0, None), (1.5, None)) and probes[1][3] == []
    text = step_guard.guard(probes, "test")
    assert "guard_fine0l" not in text and "guard_fine1l" in text


def test_no_fine_window_stops(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("xtop.xin.n 0.5 2.0 - -\n")
    with pytest.raises(SystemExit):
        step_guard.guard(step_guard.read_table(table), "test")

# ------------------------------------------------------------------------------------------
# test_measure.py  whole-circuit measurements on synthetic runs
# ------------------------------------------------------------------------------------------
"""The synthetic run has the shape of the bench's table at a higher transducer frequency (2 kHz),
so that a uniform 20 ns grid stays small; the measurement code assumes no frequency."""

import math

import numpy as np
import pytest

from himmel_flip import measure

F = 2000.0
T = 1 / F
TREL = 20e-6
DT = 0.02e-6
VDD = 1.2
VS = 2.5
VM = 2.7


def run(duty=50.0, eta=0.74, eff=0.9, lag_deg=6.0, transfers=2, flip_s=7e-6, invert=True, node_spike=0.0,
        margin=0.05, i_q=200e-9, p_energize=10e-3, swap_first_peak=False):
    """A synthetic table: flips at each current zero plus lag, DCDC_EN from half period 3 for
    duty % of each half period, transfers of the given efficiency inside DCDC_EN."""
    t = np.arange(0, TREL + 6 * T + 0.2 * T, DT)
    i_pt = 1e-5 * np.sin(2 * math.pi * F * (t - TREL))
    rst_n = np.where(t < TREL, 0.0, VDD)
    lag = lag_deg / 360 * T
    flip_starts = [TREL + k * T / 2 + lag for k in range(1, 13)]
    a = np.zeros_like(t)
    bp = np.zeros_like(t)
    en = np.zeros_like(t)
    i_cp = i_pt.copy()
    i_vs = np.zeros_like(t)
    vpt = np.zeros_like(t)
    sign = 1.0
    previous, previous_start, level = TREL, TREL, 0.0
    for k, s in enumerate(flip_starts):
        e = s + flip_s
        half = (previous <= t) & (t < s)
        vpt[half] = np.interp(t[half], [previous, s], [level, sign * VM])
        if k == 0 and swap_first_peak:
            vpt[half] *= -1.2
        flip = (s <= t) & (t < e)
        a[flip] = VDD
        after = -eta * sign * VM if invert else eta * sign * VM
        vpt[flip] = np.interp(t[flip], [s, e - 0.5e-6], [sign * VM, after])  # settled before A opens
        if k >= 2:
            on = previous_start + (1 - duty / 100) * (s - previous_start)
            en[(on <= t) & (t < s)] = VDD
            for j in range(transfers):
                ts = on + (j + 1) * (s - on) / (transfers + 1)
                te, bs = ts + 1e-6, ts + 1e-6 + 5e-9
                be = bs + 1e-6
                win = (ts <= t) & (t < te)
                a[win] = VDD
                i_cp[win] = i_pt[win] - p_energize / vpt[win]
                bp[(bs <= t) & (t < be)] = VDD
                i_vs[(bs + 2 * DT <= t) & (t < be + 2 * DT)] = eff * p_energize / VS  # after the driver's delay
        previous, previous_start, level = e, s, after
        sign = -sign
    vpt[t >= previous] = level
    pt_p, pt_n = np.maximum(vpt, 0), np.maximum(-vpt, 0)
    vdda = np.maximum(np.maximum(pt_p, pt_n), VS) + margin
    lx_p = np.zeros_like(t)
    if node_spike:
        lx_p[len(t) // 2] = node_spike
    table = {
        "time": t, "pt_p": pt_p, "pt_n": pt_n, "lx_p": lx_p, "lx_n": np.zeros_like(t), "vs": np.full_like(t, VS),
        "dcdc_en": en, "rst_n": rst_n, "vdda": vdda, "vh": np.maximum(pt_p, pt_n), "a": a, "bp": bp,
        "bn": np.zeros_like(t), "i_pt": i_pt, "i_cp": i_cp, "i_vs": i_vs, "i_vdd": np.full_like(t, i_q),
        "i_ib": np.full_like(t, 100e-9), "vdd": np.full_like(t, VDD),
    }
    return table


def figures(table, edges=(), energy=0.0, leak=0.0):
    return measure.measure(table, np.array(edges, dtype=float), energy, leak)


def vcd(path, changes, name="clk", scale="1ps"):
    lines = [f"$timescale {scale} $end", "$scope module top $end", f"$var wire 1 ! {name} $end",
             "$var wire 1 % other $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars", "0!", "0%", "$end"]
    for when, value in changes:
        lines += [f"#{int(when)}", f"{value}!", f"{1 - value}%"]
    path.write_text("\n".join(lines) + "\n")


def write(table, path, drop=None, garble=False):
    names = [n for n in measure.COLUMNS if n != drop]
    with open(path, "w") as out:
        out.write(" ".join(measure.COLUMNS[n] for n in names) + "\n")
        rows = np.column_stack([table[n] for n in names])
        np.savetxt(out, rows[::5], fmt="%.9e")  # a sparser table is enough for the file tests
        if garble:
            out.write("1.0 2.0 nonsense\n")


def test_known_answers():
    f = figures(run())
    assert len(f["duty_pct"]) == 6 and all(abs(d - 50) < 0.2 for d in f["duty_pct"])
    assert len(f["flip_eff"]) == 6 and all(abs(e - 0.74) < 1e-3 for e in f["flip_eff"])
    assert all(abs(l - 6.0) < 0.05 for l in f["flip_lag_deg"])
    assert len(f["transfer_eff_pct"]) == 12 and all(abs(e / 90 - 1) < 0.02 for e in f["transfer_eff_pct"])
    assert f["flips_per_half"] == [1] * 12
    assert f["first_dcdc_half"] == 3
    assert f["lx_ring_v"] == 0 and abs(f["vs_drawn_nj"]) < 1e-9 and f["pt_reset_max_v"] == 0
    assert abs(f["peak_vpt_v"] - VM) < 1e-3
    assert abs(f["vdda_margin_v"] - 0.05) < 1e-9
    # control power: 200 nA from VDD and 100 nA of bias, at 1.2 V
    assert abs(f["ctrl_power_uw"] - 0.36) < 1e-3
    # net: four transfers a cycle of 0.9 * 10 mW * 1 us, over a 0.5 ms cycle
    expected = 4 * 0.9 * 10e-3 * 1e-6 / T * 1e6 - 0.36
    assert abs(f["net_power_uw"] - expected) < 0.02 * expected


def test_duty_and_efficiency_track_their_inputs():
    f = figures(run(duty=25.0, eta=0.37, eff=0.45))
    assert all(abs(d - 25) < 0.2 for d in f["duty_pct"])          # a factor of 2 is seen
    assert all(abs(e - 0.37) < 1e-3 for e in f["flip_eff"])
    assert all(abs(e / 45 - 1) < 0.02 for e in f["transfer_eff_pct"])  # edge sampling of the square pulses


def test_a_flip_that_does_not_invert_is_negative():
    f = figures(run(invert=False))
    assert all(e < 0 for e in f["flip_eff"])


def test_early_flip_has_negative_lag():
    f = figures(run(lag_deg=-4.0))
    assert all(abs(l + 4.0) < 0.05 for l in f["flip_lag_deg"])


def test_two_flips_in_a_half_are_counted():
    table = run()
    t = table["time"]
    extra = TREL + 3.5 * T + 0.1 * T
    table["a"][(t >= extra) & (t < extra + 7e-6)] = VDD
    f = figures(table)
    assert sorted(f["flips_per_half"]) == [1] * 11 + [2]


@pytest.mark.parametrize("swap", [False, True])
def test_peak_is_the_largest_magnitude_either_sign(swap):
    f = figures(run(swap_first_peak=swap))
    assert abs(f["peak_vpt_v"] - (1.2 * VM if swap else VM)) < 0.01


@pytest.mark.parametrize("spike", [3.9, -0.9])
def test_node_extremes_either_way(spike):
    f = figures(run(node_spike=spike))
    if spike > 0:
        assert abs(f["max_node_v"] - spike) < 1e-9 and f["min_node_v"] > -1e-9
    else:
        assert abs(f["min_node_v"] - spike) < 1e-9 and abs(f["max_node_v"] - (VM + 0.05)) < 1e-3


def test_margin_is_the_worst_sample():
    table = run(margin=0.2)
    table["vdda"][len(table["time"]) // 3] -= 0.35
    assert abs(figures(table)["vdda_margin_v"] + 0.15) < 1e-9


def arguments(tmp_path, table="system.dat", clock="clk.vcd"):
    return [str(tmp_path / table), str(tmp_path / clock), "--seq-energy-fj", "0", "--seq-leak-na", "0"]


def test_file_round_trip(tmp_path, capsys):
    write(run(), tmp_path / "system.dat")
    vcd(tmp_path / "clk.vcd", [(TREL * 1e12 + 2e9, 1), (TREL * 1e12 + 2.1e9, 0), (TREL * 1e12 + 2.2e9, 1)])
    assert measure.main(arguments(tmp_path)) == 0
    assert "clock_edges = 2" in capsys.readouterr().out


def test_missing_column_fails(tmp_path, capsys):
    write(run(), tmp_path / "system.dat", drop="i_vs")
    vcd(tmp_path / "clk.vcd", [])
    assert measure.main(arguments(tmp_path)) == 1
    assert "no column i(vm_vs)" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    write(run(), tmp_path / "system.dat", garble=True)
    vcd(tmp_path / "clk.vcd", [])
    assert measure.main(arguments(tmp_path)) == 1


def test_missing_files_fail(tmp_path):
    assert measure.main(arguments(tmp_path)) == 1
    write(run(), tmp_path / "system.dat")
    assert measure.main(arguments(tmp_path)) == 1


def test_clock_edges_known_answer(tmp_path):
    vcd(tmp_path / "clk.vcd", [(125000, 1), (250000, 0), (375000, 1), (375000, 1)], scale="10 ps")
    assert np.allclose(measure.read_edges(tmp_path / "clk.vcd", "clk"), [1.25e-6, 3.75e-6])
    assert np.allclose(measure.read_edges(tmp_path / "clk.vcd", "other"), [2.5e-6])


@pytest.mark.parametrize("text, complaint", [
    ("$var wire 1 ! clk $end\n$enddefinitions $end\n#0\n0!\n", "no timescale"),
    ("$timescale 1ps $end\n$var wire 1 ! clock $end\n$enddefinitions $end\n", "0 one-bit variables named clk"),
    ("$timescale 1ps $end\n$var wire 1 ! clk $end\n$enddefinitions $end\n#1x5\n0!\n", "bad time"),
    ("$timescale 1ps $end\n$var wire 1 ! clk $end\n", "no \\$enddefinitions"),
])
def test_bad_clock_file_fails(tmp_path, text, complaint):
    (tmp_path / "clk.vcd").write_text(text)
    with pytest.raises(measure.MeasureError, match=complaint):
        measure.read_edges(tmp_path / "clk.vcd", "clk")


def test_sequencer_power_from_edges_in_cycles_four_to_six():
    start, stop = TREL + 3 * T, TREL + 6 * T
    inside = np.linspace(start + 1e-6, stop - 1e-6, 1000)
    outside = np.linspace(TREL, start - 1e-6, 300)
    f = figures(run(), np.concatenate((outside, inside)), energy=100e-15, leak=20e-9)
    assert f["clock_edges"] == 1000
    assert abs(f["ctrl_seq_uw"] - 1e6 * (100e-15 * 1000 / (3 * T) + 20e-9 * VDD)) < 1e-9
    assert abs(f["ctrl_power_uw"] - (0.36 + f["ctrl_seq_uw"])) < 1e-3
    with pytest.raises(measure.MeasureError, match="negative"):
        figures(run(), inside, energy=-1e-15)


def test_ring_after_a_switch_opens():
    table = run()
    t = table["time"]
    flip_end = TREL + 4 * T / 2 + 6.0 / 360 * T + 7e-6
    ring = (t > flip_end + 2e-6) & (t < flip_end + 12e-6)
    table["lx_p"][ring] = 0.5 * np.sin(2 * np.pi * 2.2e6 * t[ring])
    edge = np.argmin(np.abs(t - (flip_end + 0.5e-6)))
    table["lx_n"][edge] = 2.0                              # inside the switch's own edge: not a ring
    assert abs(figures(table)["lx_ring_v"] - 1.0) < 0.01


def test_energy_drawn_outside_b_only():
    table = run()
    t = table["time"]
    quiet = (t >= TREL + 4.05 * T) & (t < TREL + 4.05 * T + 1e-6)
    table["i_vs"][quiet] = -1e-3
    f = figures(table)
    assert abs(f["vs_drawn_nj"] - 2.5) < 0.01
    table = run()
    bp = table["bp"] > 0
    inside_b = bp & np.roll(bp, 3) & np.roll(bp, -3)
    table["i_vs"][inside_b] -= 0.5e-3
    assert abs(figures(table)["vs_drawn_nj"]) < 1e-9


def test_terminal_during_reset():
    table = run()
    t = table["time"]
    table["pt_n"][np.argmin(np.abs(t - TREL / 2))] = 0.3
    table["pt_p"][np.argmin(np.abs(t - TREL / 3))] = 0.2
    assert abs(figures(table)["pt_reset_max_v"] - 0.3) < 1e-12


def test_terminal_at_the_start_is_left_out():
    table = run()
    t = table["time"]
    table["pt_p"][np.argmin(np.abs(t - 0.2e-6))] = 0.9
    assert figures(table)["pt_reset_max_v"] < 0.1


def test_short_run_fails():
    table = run()
    keep = table["time"] < TREL + 4 * T
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        figures({name: column[keep] for name, column in table.items()})


def test_energize_without_b_fails():
    table = run()
    table["bp"][:] = 0
    with pytest.raises(measure.MeasureError, match="not followed by a B phase"):
        figures(table)

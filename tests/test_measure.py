"""Tests of the whole-circuit measurements on synthetic runs with known answers.

The synthetic run has the shape of the bench's table at a higher transducer frequency (2 kHz),
so that a uniform 20 ns grid stays small; the measurement code assumes no frequency.
"""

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
                bwin = (bs <= t) & (t < be)
                bp[bwin] = VDD
                i_vs[bwin] = eff * p_energize / VS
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
        "i_ib": np.full_like(t, 100e-9), "i_clk": np.zeros_like(t), "hclk": np.zeros_like(t), "vdd": np.full_like(t, VDD),
    }
    return table


def write(table, path, drop=None, garble=False):
    names = [n for n in measure.COLUMNS if n != drop]
    with open(path, "w") as out:
        out.write(" ".join(measure.COLUMNS[n] for n in names) + "\n")
        rows = np.column_stack([table[n] for n in names])
        np.savetxt(out, rows[::5], fmt="%.9e")  # a sparser table is enough for the file tests
        if garble:
            out.write("1.0 2.0 nonsense\n")


def test_known_answers():
    f = measure.measure(run())
    assert len(f["duty_pct"]) == 6 and all(abs(d - 50) < 0.2 for d in f["duty_pct"])
    assert len(f["flip_eff"]) == 6 and all(abs(e - 0.74) < 1e-3 for e in f["flip_eff"])
    assert all(abs(l - 6.0) < 0.05 for l in f["flip_lag_deg"])
    assert len(f["transfer_eff_pct"]) == 12 and all(abs(e / 90 - 1) < 0.02 for e in f["transfer_eff_pct"])
    assert f["flips_per_half"] == [1] * 6
    assert f["first_dcdc_half"] == 3
    assert abs(f["peak_vpt_v"] - VM) < 1e-3
    assert abs(f["vdda_margin_v"] - 0.05) < 1e-9
    # control power: 200 nA from VDD and 100 nA of bias, at 1.2 V
    assert abs(f["ctrl_power_uw"] - 0.36) < 1e-3
    # net: four transfers a cycle of 0.9 * 10 mW * 1 us, over a 0.5 ms cycle
    expected = 4 * 0.9 * 10e-3 * 1e-6 / T * 1e6 - 0.36
    assert abs(f["net_power_uw"] - expected) < 0.02 * expected


def test_duty_and_efficiency_track_their_inputs():
    f = measure.measure(run(duty=25.0, eta=0.37, eff=0.45))
    assert all(abs(d - 25) < 0.2 for d in f["duty_pct"])          # a factor of 2 is seen
    assert all(abs(e - 0.37) < 1e-3 for e in f["flip_eff"])
    assert all(abs(e / 45 - 1) < 0.02 for e in f["transfer_eff_pct"])  # edge sampling of the square pulses


def test_a_flip_that_does_not_invert_is_negative():
    f = measure.measure(run(invert=False))
    assert all(e < 0 for e in f["flip_eff"])


def test_early_flip_has_negative_lag():
    f = measure.measure(run(lag_deg=-4.0))
    assert all(abs(l + 4.0) < 0.05 for l in f["flip_lag_deg"])


def test_two_flips_in_a_half_are_counted():
    table = run()
    t = table["time"]
    extra = TREL + 3.5 * T + 0.1 * T
    table["a"][(t >= extra) & (t < extra + 7e-6)] = VDD
    f = measure.measure(table)
    assert sorted(f["flips_per_half"]) == [1] * 5 + [2]


@pytest.mark.parametrize("swap", [False, True])
def test_peak_is_the_largest_magnitude_either_sign(swap):
    f = measure.measure(run(swap_first_peak=swap))
    assert abs(f["peak_vpt_v"] - (1.2 * VM if swap else VM)) < 0.01


@pytest.mark.parametrize("spike", [3.9, -0.9])
def test_node_extremes_either_way(spike):
    f = measure.measure(run(node_spike=spike))
    if spike > 0:
        assert abs(f["max_node_v"] - spike) < 1e-9 and f["min_node_v"] > -1e-9
    else:
        assert abs(f["min_node_v"] - spike) < 1e-9 and abs(f["max_node_v"] - (VM + 0.05)) < 1e-3


def test_margin_is_the_worst_sample():
    table = run(margin=0.2)
    table["vdda"][len(table["time"]) // 3] -= 0.35
    assert abs(measure.measure(table)["vdda_margin_v"] + 0.15) < 1e-9


def test_file_round_trip(tmp_path):
    path = tmp_path / "system.dat"
    write(run(), path)
    assert measure.main([str(path)]) == 0


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "system.dat"
    write(run(), path, drop="i_vs")
    assert measure.main([str(path)]) == 1
    assert "no column i(vm_vs)" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "system.dat"
    write(run(), path, garble=True)
    assert measure.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert measure.main([str(tmp_path / "none.dat")]) == 1


def test_short_run_fails():
    table = run()
    keep = table["time"] < TREL + 4 * T
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        measure.measure({name: column[keep] for name, column in table.items()})


def test_energize_without_b_fails():
    table = run()
    table["bp"][:] = 0
    with pytest.raises(measure.MeasureError, match="not followed by a B phase"):
        measure.measure(table)

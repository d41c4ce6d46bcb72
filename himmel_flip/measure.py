# ------------------------------------------------------------------------------------------
# measure.py  figures of the whole-circuit run
# ------------------------------------------------------------------------------------------
"""Measurements of the whole-circuit run: duty cycle, flips, transfers, power.

Reads the table that the bench `system` writes (ngspice wrdata with one time column and a
header of vector names), the host clock's value changes (a VCD file of the gated clock) and the
sequencer's own energy per clock edge and leakage (from its transistor runs at the same corner),
and prints each figure as `name = value`, one line per item where a figure has several.

Definitions:
- Cycles are counted from the release of RST_N, which the bench places at a rising zero
  crossing of the transducer current; cycles four to six run from its 3rd to its 6th rising
  zero crossing after the release.
- A flip is a closure of A of at least FLIP_MIN_S; a shorter one is an energize step.
- duty_pct: DCDC_EN's high time over the circuit's half period, from one flip's start to the
  next, for each half period that starts in cycles four to six.
- flip_eff: -V_PT(A opens) / V_PT(A closes), so a flip that fails to invert V_PT is negative.
- flip_lag_deg: the flip's start after the nearest zero of the transducer current, in degrees
  of its period (negative when early).
- transfer_eff_pct: energy into C_S over energy out of the transducer port (C_P and source),
  from A closing to B opening plus a settling margin, for each transfer in cycles four to six.
- flips_per_half: flips in each half period of the transducer's open-circuit voltage (a quarter
  period either side of each zero of its current) from the release to the end of cycle six,
  start-up included.
- first_dcdc_half: the half period of the transducer current, counted from 1 at the release,
  in which DCDC_EN first rises.
- lx_ring_v: the largest peak-to-peak swing of LX_P, LX_N or LX_P - LX_N from RING_DELAY_S
  after A, BP or BN opens until one of them closes again, after the release.
- vs_drawn_nj: energy drawn from C_S outside the B phases (each with its settling margin),
  cycles four to six.
- pt_reset_max_v: the highest PT_P or PT_N while RST_N is low, power-up included.
- ctrl_power_uw: mean power from VDD and from the bias pin's source (its current at VDD) over
  cycles four to six, plus the sequencer's own: its energy per rising edge of the host clock
  times the rising edges in that span, and its leakage at VDD. ctrl_analog_uw, ctrl_seq_uw and clock_edges show the
  parts.
- net_power_uw: mean power into C_S less ctrl_power_uw, over cycles four to six.
- vdda_margin_v: least V_DDA - max(PT_P, PT_N, VS) after the release.
- max_node_v, min_node_v: extremes of PT_P, PT_N, LX_P, LX_N, VS, V_DDA, V_H after the release.
"""

import argparse
import re
import sys

import numpy as np

FLIP_MIN_S = 3e-6          # energize is (EW + 1) T_CLK <= 2 us; a flip is >= 4 us
SETTLE_S = 200e-9          # after B opens, for the last charge into C_S
RING_DELAY_S = 1e-6        # a switch's own edge is over by then
START_S = 1e-6             # pt_reset is read from here on (the run starts from rest, every node at 0)

COLUMNS = {
    "time": "time", "pt_p": "v(pt_p)", "pt_n": "v(pt_n)", "lx_p": "v(lx_p)", "lx_n": "v(lx_n)",
    "vs": "v(vs)", "dcdc_en": "v(dcdc_en)", "rst_n": "v(rst_n)", "vdda": "v(xdut.vdda)",
    "vh": "v(xdut.vh)", "a": "v(xdut.a)", "bp": "v(xdut.bp)", "bn": "v(xdut.bn)",
    "i_pt": "i(vm_pt)", "i_cp": "i(vm_cp)", "i_vs": "i(vm_vs)", "i_vdd": "i(vm_vdd)",
    "i_ib": "i(vm_ib)", "vdd": "v(vdd)",
}


class MeasureError(Exception):
    """The input can't give the figure: missing, garbled, or the run did not do the job."""


# ------------------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------------------

def read_table(path):
    """The columns of a wrdata table as {short name: array}; every expected column must be there."""
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1] if rows.size else 0} columns of numbers under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a finite number")
    lower = [name.lower() for name in header]
    table = {}
    for short, name in COLUMNS.items():
        if name not in lower:
            raise MeasureError(f"{path}: no column {name}")
        table[short] = rows[:, lower.index(name)]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return table


UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_edges(path, signal):
    """Times of the rising edges (0 to 1) of a one-bit signal in a VCD file."""
    try:
        text = open(path, encoding="ascii").read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", text)
    if not scale:
        raise MeasureError(f"{path}: no timescale")
    tick = int(scale[1]) * UNITS[scale[2]]
    codes = [match[1] for match in re.finditer(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s.*?\$end", text)
             if match[2] == signal]
    if len(codes) != 1:
        raise MeasureError(f"{path}: {len(codes)} one-bit variables named {signal}")
    if "$enddefinitions" not in text:
        raise MeasureError(f"{path}: no $enddefinitions")
    body = text[text.find("$enddefinitions"):]
    now, level, edges = 0.0, None, []          # ngspice writes $dumpvars before the first time
    for token in body.split()[2:]:
        if token.startswith("#"):
            try:
                now = int(token[1:]) * tick
            except ValueError:
                raise MeasureError(f"{path}: bad time {token}") from None
        elif token[1:] == codes[0] and token[0] in "01xzXZ":
            value = token[0] if token[0] in "01" else None
            if value == "1" and level == "0":
                edges.append(now)
            level = value
    return np.array(edges)


# ------------------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------------------

def crossings(t, x, level, direction):
    """Times where x crosses level, by linear interpolation; direction +1 rising, -1 falling, 0 both."""
    above = x > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    x0, x1 = x[index], x[index + 1]
    return t[index] + (level - x0) * (t[index + 1] - t[index]) / (x1 - x0)


def intervals(t, x, level):
    """(start, end) of each interval where x is above level, an open one closed at the table's ends."""
    edges = sorted([(when, +1) for when in crossings(t, x, level, +1)] + [(when, -1) for when in crossings(t, x, level, -1)])
    found, since = [], (t[0] if x[0] > level else None)
    for when, kind in edges:
        if kind > 0:
            since = when
        elif since is not None:
            found.append((since, when))
            since = None
    if since is not None:
        found.append((since, t[-1]))
    return found


def pulses(t, x, level):
    """The intervals above level that rise and fall inside the table."""
    return [(s, e) for s, e in intervals(t, x, level) if s > t[0] and e < t[-1]]


def at(t, x, when):
    return float(np.interp(when, t, x))


def integral(t, y, start, end):
    """The integral of y from start to end, by the trapezoid rule on the samples between."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([at(t, y, start)], y[inside], [at(t, y, end)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def high_time(t, x, level, start, end):
    """How long x is above level between start and end."""
    return sum(max(0.0, min(e, end) - max(s, start)) for s, e in intervals(t, x, level))


def merged(spans):
    """Overlapping (start, end) spans joined, in order."""
    out = []
    for s, e in sorted(spans):
        if out and s <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], e))
        else:
            out.append((s, e))
    return out


def peak_to_peak(t, x, start, end):
    inside = (t >= start) & (t <= end)
    values = np.concatenate(([at(t, x, start)], x[inside], [at(t, x, end)]))
    return float(np.max(values) - np.min(values))


# ------------------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------------------

def measure(table, clock_edges, seq_energy_j, seq_leak_a):
    """All figures as {name: value or [values]}."""
    if seq_energy_j < 0 or seq_leak_a < 0:
        raise MeasureError("the sequencer's energy per edge and leakage can't be negative")
    t = table["time"]
    vdd = float(np.median(table["vdd"]))
    logic = 0.5 * vdd
    vpt = table["pt_p"] - table["pt_n"]

    releases = crossings(t, table["rst_n"], logic, +1)
    if len(releases) == 0:
        raise MeasureError("RST_N is never released")
    release = releases[0]

    zeros = crossings(t, table["i_pt"], 0.0, 0)
    zeros = zeros[zeros > release - 1e-6]
    rising = crossings(t, table["i_pt"], 0.0, +1)
    rising = rising[rising > release - 1e-6]
    if len(rising) < 7:
        raise MeasureError(f"the run holds {max(len(rising) - 1, 0)} whole cycles after the release, not 6")
    start, stop = rising[3], rising[6]
    period = (rising[6] - rising[0]) / 6

    a_pulses = pulses(t, table["a"], logic)
    flips = [(s, e) for s, e in a_pulses if e - s >= FLIP_MIN_S]
    energize = [(s, e) for s, e in a_pulses if e - s < FLIP_MIN_S]
    b_pulses = sorted(pulses(t, table["bp"], logic) + pulses(t, table["bn"], logic))
    if not flips:
        raise MeasureError("no flip in the run")

    figures = {}

    # duty cycle of each half period (flip to flip) that starts in cycles four to six
    figures["duty_pct"] = []
    for (s0, _), (s1, _) in zip(flips, flips[1:]):
        if start <= s0 < stop:
            figures["duty_pct"].append(100 * high_time(t, table["dcdc_en"], logic, s0, s1) / (s1 - s0))

    # flips in cycles four to six: efficiency and lag
    figures["flip_eff"], figures["flip_lag_deg"] = [], []
    for s, e in flips:
        if start <= s < stop:
            before, after = at(t, vpt, s), at(t, vpt, e)
            if before == 0:
                raise MeasureError(f"V_PT is 0 at the flip at {s:.6g} s")
            figures["flip_eff"].append(-after / before)
            nearest = zeros[np.argmin(np.abs(zeros - s))]
            figures["flip_lag_deg"].append(360 * (s - nearest) / period)

    # transfers in cycles four to six: each energize step and the B phase that follows it
    figures["transfer_eff_pct"] = []
    port_power = vpt * (table["i_pt"] - table["i_cp"])
    cs_power = table["vs"] * table["i_vs"]
    for s, e in energize:
        if not start <= s < stop:
            continue
        after = [b for b in b_pulses if b[0] >= e - 10e-9]
        if not after or after[0][0] - e > 1e-6:
            raise MeasureError(f"the energize step at {s:.6g} s is not followed by a B phase")
        end = after[0][1] + SETTLE_S
        out_of_port = integral(t, port_power, s, end)
        if out_of_port <= 0:
            raise MeasureError(f"the transfer at {s:.6g} s takes no energy from the transducer")
        figures["transfer_eff_pct"].append(100 * integral(t, cs_power, s, end) / out_of_port)

    # flips in each half period of the open-circuit voltage, from the release
    centres = zeros[(zeros > release + period / 4) & (zeros <= stop + 1e-9)]
    figures["flips_per_half"] = [sum(1 for s, _ in flips if c - period / 4 <= s < c + period / 4) for c in centres]

    # the half period (from 1 at the release) in which DCDC_EN first rises
    en_rises = crossings(t, table["dcdc_en"], logic, +1)
    en_rises = en_rises[en_rises > release]
    if len(en_rises) == 0:
        raise MeasureError("DCDC_EN never rises")
    figures["first_dcdc_half"] = int(np.searchsorted(zeros, en_rises[0]))

    # LX after each switch opens: no ring
    switches = merged(a_pulses + b_pulses)
    ring = [0.0]
    for (_, opened), (closed, _) in zip(switches, switches[1:] + [(t[-1], t[-1])]):
        begin = opened + RING_DELAY_S
        if opened >= release and closed > begin:
            ring += [peak_to_peak(t, x, begin, closed) for x in (table["lx_p"], table["lx_n"], table["lx_p"] - table["lx_n"])]
    figures["lx_ring_v"] = max(ring)

    # energy drawn from C_S outside the B phases, cycles four to six
    b_spans = merged([(max(s, start), min(e + SETTLE_S, stop)) for s, e in b_pulses if e + SETTLE_S > start and s < stop])
    inside_b = sum(integral(t, cs_power, s, e) for s, e in b_spans)
    figures["vs_drawn_nj"] = -1e9 * (integral(t, cs_power, start, stop) - inside_b)

    # while RST_N is low: this includes the bench's charge of C_S, while V_DDA is still too low
    # to close SP and SN
    figures["pt_reset_max_v"] = float(np.max(np.maximum(table["pt_p"], table["pt_n"])[(t >= START_S) & (t < release)]))

    after_release = t >= release
    figures["peak_vpt_v"] = float(np.max(np.abs(vpt[after_release & (t <= stop)])))
    nodes = np.vstack([table[name][after_release] for name in ("pt_p", "pt_n", "lx_p", "lx_n", "vs", "vdda", "vh")])
    figures["max_node_v"] = float(np.max(nodes))
    figures["min_node_v"] = float(np.min(nodes))
    highest = np.max(np.vstack([table["pt_p"], table["pt_n"], table["vs"]]), axis=0)
    figures["vdda_margin_v"] = float(np.min((table["vdda"] - highest)[after_release]))

    # control power: analog part and boundary cells from the run, the sequencer's core from its
    # transistor runs
    span = stop - start
    edges = int(np.count_nonzero((clock_edges >= start) & (clock_edges < stop)))
    analog = table["vdd"] * (table["i_vdd"] + table["i_ib"])
    figures["clock_edges"] = edges
    figures["ctrl_analog_uw"] = 1e6 * integral(t, analog, start, stop) / span
    figures["ctrl_seq_uw"] = 1e6 * (seq_energy_j * edges / span + seq_leak_a * vdd)
    figures["ctrl_power_uw"] = figures["ctrl_analog_uw"] + figures["ctrl_seq_uw"]
    figures["net_power_uw"] = 1e6 * integral(t, cs_power, start, stop) / span - figures["ctrl_power_uw"]
    return figures


def lines(figures):
    out = []
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            out.append(f"{name} = {one:.6g}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="the bench's wrdata table")
    parser.add_argument("clock", help="VCD file holding the gated host clock")
    parser.add_argument("--clock-signal", default="clk", help="the clock's name in the VCD file")
    parser.add_argument("--seq-energy-fj", type=float, required=True, help="sequencer energy per rising clock edge")
    parser.add_argument("--seq-leak-na", type=float, required=True, help="sequencer leakage from VDD")
    args = parser.parse_args(argv)
    try:
        edges = read_edges(args.clock, args.clock_signal)
        figures = measure(read_table(args.table), edges, args.seq_energy_fj * 1e-15, args.seq_leak_na * 1e-9)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

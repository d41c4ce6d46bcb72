# =============================================================================
# test_seq_xspice.py   XSPICE view of the sequencer against its RTL
# =============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/seq_equivalence.txt"
VIEW = ROOT / "build/seq/seq_xspice.spice"

INPUTS = ["rst_n", "por_n", "ew", "fw", "peak", "xfer", "pn", "zcp", "zcn", "half"]
OUTPUTS = ["clk_req", "sp", "sn", "a", "bp", "bn", "zenp", "zenn", "trk", "syn", "ch1", "ch2", "ref2", "clr",
           "dcdc_en", "keep"]
STATES = ["RESET", "BLANK", "IDLE", "ENERGIZE", "BOOST", "FLIP0", "FLIP", "SETTLE", "SYNC"]
WIDTHS = {"ew": 3, "fw": 4}
PERIOD_NS = 250
RISING_NS = 62.5       # the host oscillator's rising edges, modulo the period
SETTLED_NS = 500       # the first sample with every flop set by the reset
VDD = 1.2


# -----------------------------------------------------------------------------
# Case file
# -----------------------------------------------------------------------------

def read_case(path):
    """([(time_ns, {input: value})], end_ns). Raises ValueError on a garbled line."""
    events, end = [], None
    for number, line in enumerate(open(path), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "end":
            end = int(words[1])
            continue
        changes = dict(word.split("=") for word in words[1:])
        if not set(changes) <= set(INPUTS) or not changes:
            raise ValueError(f"{path}:{number}: unknown input in {line.strip()!r}")
        time = int(words[0])
        if time % PERIOD_NS != 125 and time != 0:
            raise ValueError(f"{path}:{number}: inputs move at 125 ns into a clock period, not at {time} ns")
        events.append((time, {name: int(value) for name, value in changes.items()}))
    if end is None or not events or events[0][0] != 0 or set(events[0][1]) != set(INPUTS):
        raise ValueError(f"{path}: needs every input at time 0 and an end line")
    return events, end


def sample_times(end):
    return list(range(SETTLED_NS, end + 1, PERIOD_NS))


# -----------------------------------------------------------------------------
# RTL in Icarus
# -----------------------------------------------------------------------------

def run_rtl(events, end, folder):
    lines = ["`timescale 1ns/1ps", "module equivalence;",
             "  logic osc = 0, enable = 0, rst_n, por_n, peak, xfer, pn, zcp, zcn, half;",
             "  logic [2:0] ew; logic [3:0] fw;",
             "  wire clk = osc & enable;",
             f"  wire {', '.join(OUTPUTS)};",
             "  seq dut (.*);",
             f"  initial begin #{RISING_NS}; forever begin osc = 1; #{PERIOD_NS / 2}; osc = 0; #{PERIOD_NS / 2}; end end",
             "  always @* if (!osc) enable = clk_req;",
             "  initial begin"]
    now = 0
    for time, changes in events:
        lines.append(f"    #{time - now}; " + " ".join(f"{name} = {value};" for name, value in changes.items()))
        now = time
    lines += ["  end",
              f"  initial begin #{SETTLED_NS};",
              f"    forever begin $display(\"S %0d %b %s\", $time, {{{', '.join(OUTPUTS)}}}, dut.state.name());",
              f"      if ($time >= {end}) $finish; #{PERIOD_NS}; end",
              "  end", "endmodule"]
    bench = folder / "equivalence.sv"
    bench.write_text("\n".join(lines) + "\n")
    binary = folder / "equivalence"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/seq.sv"), str(bench)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    return {int(match[1]): (match[2], match[3]) for match in re.finditer(r"(?m)^S (\d+) (\S+) (\S+)$", out)}


# -----------------------------------------------------------------------------
# XSPICE view in ngspice
# -----------------------------------------------------------------------------

def bits(name, value):
    width = WIDTHS.get(name, 1)
    return [(f"{name}_{i}" if width > 1 else name, value >> i & 1) for i in range(width)]


def pwl(levels):
    """PWL corners for [(time_ns, level)], 100 ps edges."""
    points, state = [], levels[0][1]
    points.append(f"0 {state * VDD}")
    for time, level in levels[1:]:
        if level != state:
            points += [f"{time}n {state * VDD}", f"{time + 0.1:.1f}n {level * VDD}"]
            state = level
    return " ".join(points)


def deck(events, end, folder):
    pdk = os.environ["PDK_ROOT"]
    pins = {}
    for time, changes in events:
        for name, value in changes.items():
            for pin, level in bits(name, value):
                pins.setdefault(pin, []).append((time, level))
    ports = ["clk"] + [pin for name in INPUTS for pin, _ in bits(name, 0)] + OUTPUTS
    lines = ["seq_xspice: the sequencer's XSPICE view on the case file's inputs",
             f".param vdd={VDD}",
             ".temp 27",
             f".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".include {ROOT}/rtl/sg13g2_xspice.spice",
             f".include {VIEW}",
             f".include {ROOT}/benches/host_clock.inc",
             "vdd vdd 0 {vdd}",
             "vload vload 0 {vdd}",
             f"xhost clk clk_req host_clock first_edge={RISING_NS}n"]
    for pin, levels in pins.items():
        lines += [f"v_{pin} {pin}_source 0 pwl({pwl(levels)})", f"r_{pin} {pin}_source {pin} 1k"]
    lines.append(f"xseq {' '.join(ports)} vdd 0 seq")
    for name in OUTPUTS[1:]:
        lines.append(f"x_{name} {name}_load {name} vload 0 sg13g2_buf_1")
    lines += ["abridge [clk_req] [clk_req_sample] sample_bridge",
              ".model sample_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
              "rsample clk_req_sample 0 1meg",
              ".options interp",
              ".control",
              f"tran {PERIOD_NS}n {end + PERIOD_NS}n",
              "rusage totiter tranpoints accept rejected time",
              f"wrdata {folder / 'outputs.dat'} clk_req_sample {' '.join(OUTPUTS[1:])}",
              ".endc", ".end"]
    path = folder / "equivalence.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_view(events, end, folder):
    pdk = pathlib.Path(os.environ["PDK_ROOT"])
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck(events, end, folder))], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = re.findall(r"(?im)^.*(error|timestep too small|aborted|doAnalyses).*$", log)
    assert done.returncode == 0 and not trouble, f"ngspice failed: {trouble[:5]} (exit {done.returncode})"
    samples = {}
    for line in (folder / "outputs.dat").read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        time = round(float(words[0]) * 1e9)
        samples[time] = "".join("1" if float(value) > VDD / 2 else "0" for value in words[1::2])
    counters = r"(?m)^(Total iterations|Transient timepoints|Accepted timepoints|Total analysis time) .*?= (\S+)"
    stats = dict(re.findall(counters, log))
    return samples, stats


# -----------------------------------------------------------------------------
# Test
# -----------------------------------------------------------------------------

def test_case_file_is_checked(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 rst_n=0\n100 peak=1\nend 1000\n")
    with pytest.raises(ValueError):
        read_case(garbled)


def test_xspice_view_matches_rtl(tmp_path):
    for tool in ("iverilog", "vvp", "ngspice", "yosys", "make"):
        assert shutil.which(tool), f"{tool} is not installed"
    subprocess.run(["make", "-s", "seq"], cwd=ROOT, check=True, capture_output=True, text=True)
    events, end = read_case(CASE)
    rtl = run_rtl(events, end, tmp_path)
    view, stats = run_view(events, end, tmp_path)
    visited = sorted({state for _, state in rtl.values()}, key=STATES.index)
    print(f"states visited: {' '.join(visited)}")
    print("ngspice: " + ", ".join(f"{name.lower()} {value}" for name, value in stats.items()))

    missing = [time for time in sample_times(end) if time not in rtl or time not in view]
    assert not missing, f"no sample at {missing[:5]} ns"
    differ = []
    for time in sample_times(end):
        expected, state = rtl[time]
        if expected != view[time]:
            names = [name for name, want, got in zip(OUTPUTS, expected, view[time]) if want != got]
            differ.append(f"{time} ns in {state}: {' '.join(names)} (rtl {expected}, view {view[time]})")
    assert not differ, "\n".join(differ[:10])
    assert visited == STATES, f"states never visited: {sorted(set(STATES) - set(visited))}"

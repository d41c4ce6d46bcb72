# =============================================================================
# test_sg13g2_xspice.py   event views of the kit cells against Liberty
# =============================================================================

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
VIEWS = ROOT / "rtl/sg13g2_xspice.spice"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
STEP_NS = 10


def views():
    """{cell: pins} of the views, kit names without the suffix."""
    found = {}
    for line in open(VIEWS):
        match = re.match(r"\.subckt\s+(\S+)_xspice\s+(.*)", line)
        if match:
            found[match[1]] = match[2].split()
    return found


def liberty_functions(path, cells):
    """{cell: {output pin: function}} from a Liberty file."""
    text = open(path).read()
    found = {}
    for cell in cells:
        start = text.index(f"cell ({cell})")
        end = text.find("\n  cell (", start + 1)
        body = text[start:end if end > 0 else None]
        found[cell] = dict(re.findall(r'pin \((\w+)\) \{[^{}]*?direction : "output";[^{}]*?function : "([^"]+)"', body))
    return found


def evaluate(function, values):
    python = function.replace("!", " not ").replace("*", " and ").replace("&", " and ").replace("+", " or ")
    python = python.replace("^", " != ")
    return int(eval(python, {}, dict(values)))


def test_views_follow_liberty(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    cells = {cell: pins for cell, pins in views().items() if "dfrbp" not in cell}
    functions = liberty_functions(pathlib.Path(os.environ["PDK_ROOT"]) / LIBERTY, cells)
    lines = ["views: each event view of a kit cell through its input codes", f".include {VIEWS}",
             ".model input_bridge adc_bridge(in_low=0.5 in_high=0.5)",
             ".model output_bridge dac_bridge(out_low=0 out_high=1)"]
    probes, expected = [], {}
    for index, (cell, pins) in enumerate(sorted(cells.items())):
        outputs = [pin for pin in pins if pin in functions[cell]]
        inputs = [pin for pin in pins if pin not in outputs]
        assert outputs, f"{cell}: no output function in the Liberty"
        for position, pin in enumerate(inputs):
            period = 2 * STEP_NS << position
            lines.append(f"v{index}_{pin} c{index}_{pin}_level 0 pulse(0 1 {period / 2 - 0.5}n 1p 1p {period / 2}n {period}n)")
            lines.append(f"a{index}_{pin} [c{index}_{pin}_level] [c{index}_{pin}] input_bridge")
        lines.append(f"x{index} {' '.join(f'c{index}_{pin}' for pin in pins)} {cell}_xspice")
        for pin in outputs:
            lines.append(f"a{index}_{pin}_out [c{index}_{pin}] [c{index}_{pin}_level] output_bridge")
            lines.append(f"r{index}_{pin} c{index}_{pin}_level 0 1meg")
            probes.append(f"c{index}_{pin}_level")
            expected[probes[-1]] = [evaluate(functions[cell][pin], {name: code >> position & 1
                                                                  for position, name in enumerate(inputs)})
                                    for code in range(1 << len(inputs))]
    codes = max(len(value) for value in expected.values())
    lines += [".control", f"tran 1n {codes * STEP_NS}n",
              f"wrdata {tmp_path / 'views.dat'} {' '.join(probes)}", ".endc", ".end"]
    (tmp_path / "views.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "views.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:]

    rows = [list(map(float, line.split())) for line in (tmp_path / "views.dat").read_text().split("\n") if line.strip()]
    wrong = []
    for column, probe in enumerate(probes):
        for code, want in enumerate(expected[probe]):
            time = (code + 0.9) * STEP_NS * 1e-9
            row = min(rows, key=lambda row: abs(row[0] - time))
            if round(row[2 * column + 1]) != want:
                wrong.append(f"{probe} code {code}: {row[2 * column + 1]:.2f}, Liberty {want}")
    assert not wrong, "\n".join(wrong[:20])

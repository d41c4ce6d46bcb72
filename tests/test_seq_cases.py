# =============================================================================
# test_seq_cases.py   directed cases of the sequencer in Icarus
# =============================================================================

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECKS = 36


def run_cases(tmp_path):
    binary = tmp_path / "seq_cases"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/seq.sv"), str(ROOT / "tb/seq_cases.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300).stdout


def test_directed_cases(tmp_path):
    out = run_cases(tmp_path)
    checks = re.findall(r"(?m)^CHECK (\S+) (ok|FAIL)(.*)$", out)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", out)
    assert summary, out
    assert len(checks) == CHECKS, out
    failures = [f"{name}:{detail}" for name, verdict, detail in checks if verdict != "ok"]
    assert not failures and summary[2] == "0", failures

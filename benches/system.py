#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# system.py  whole-circuit bench with the sequencer's own energy
# ------------------------------------------------------------------------------------------
"""Runs the whole-circuit deck (benches/system.sp) and the sequencer's energy deck
(benches/seq_energy.sp) at the corner that signoff sets, then the measurements.

signoff runs this as a command bench: $SIGNOFF_HEADER holds the corner's models and options,
$SIGNOFF_NETLIST the leaf cells, $SIGNOFF_DIR is the run folder. Each deck gets the header, the
cells and the kit's standard cells in front of its body. Exits non-zero
when a run fails or a figure can't be made.
"""

import os
import pathlib
import re
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAILURES = ("timestep too small", "error", "aborted", "singular matrix", "no convergence")

# ahead of the corner's header, so that a corner's own value wins (the later .param does)
DEFAULTS = [".param voc = 0.7"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"system: {name} is not set")
    return value


def write_deck(folder, name, body, includes):
    """The body's title line, the defaults, then the includes, then the rest of the body with
    its own includes made absolute (they are relative to benches/)."""
    lines = (ROOT / "benches" / body).read_text().splitlines()
    text = [lines[0]] + DEFAULTS + [f".include {path}" for path in includes]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {(ROOT / 'benches' / words[1]).resolve()}"
        text.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def start(deck):
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT), log


def cpu_seconds(pid):
    """User and system CPU of a running process, from /proc."""
    fields = pathlib.Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def start_watched(deck, every_s=60):
    """Starts a long run and, from a thread, writes its CPU time every every_s seconds to
    progress.txt beside the deck and to this bench's stderr. Its simulated time cannot be read
    from outside: ngspice prints it only while 'norefvalue' was never set, and signoff's init
    for these runs sets it."""
    process, log = start(deck)
    process.done = threading.Event()

    def report():
        while not process.done.wait(every_s):
            try:
                cpu = cpu_seconds(process.pid)
            except (OSError, IndexError, ValueError):
                return
            line = f"{deck.parent.name}: {deck.name} running, {cpu:.0f} s of CPU"
            (deck.parent / "progress.txt").write_text(line + "\n")
            print(line, file=sys.stderr, flush=True)

    threading.Thread(target=report, daemon=True).start()
    return process, log


def finish(process, log, deck):
    """Waits for one run: (CPU seconds, log text, the reason it failed or None)."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if hasattr(process, "done"):
        process.done.set()
    log.close()
    text = deck.with_suffix(".log").read_text(errors="replace")
    found = [line for line in text.splitlines() if any(word in line.lower() for word in FAILURES)]
    failure = None
    if process.returncode != 0 or found:
        failure = f"{deck.name} failed (exit {process.returncode}): {'; '.join(found[:3])}"
    return usage.ru_utime + usage.ru_stime, text, failure


def printed(text, name):
    """The one value that a run printed as `name = value`."""
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(values) != 1:
        raise SystemExit(f"system: {len(values)} values of {name} printed")
    return float(values[0])


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    kit = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    common = [header, netlist, kit]

    energy = write_deck(folder, "seq_energy", "seq_energy.sp", common)
    system = write_deck(folder, "system", "system.sp", common)

    # the energy runs go alongside the long run, on a core of their own
    runs = [(start(energy), energy), (start_watched(system), system)]
    cpu, texts, failures = {}, {}, []
    for (process, log), deck in runs:
        cpu[deck.stem], texts[deck.stem], failure = finish(process, log, deck)
        if failure:
            print(texts[deck.stem][-4000:], file=sys.stderr)
            failures.append(failure)
    if failures:
        raise SystemExit("system: " + "; ".join(failures))

    energy_fj = printed(texts["seq_energy"], "seq_energy_per_edge_fj")
    leak_na = printed(texts["seq_energy"], "seq_leak_na")
    measured = subprocess.run(
        [sys.executable, "-m", "himmel_flip.measure", str(folder / "system.dat"), str(folder / "clock.vcd"),
         "--seq-energy-fj", repr(energy_fj), "--seq-leak-na", repr(leak_na)],
        cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(measured.stderr)
    if measured.returncode != 0:
        raise SystemExit("system: the measurements failed")
    print(measured.stdout, end="")
    print(f"seq_energy_per_edge_fj = {energy_fj:.6g}")
    print(f"seq_leak_na = {leak_na:.6g}")
    print(f"cpu_system_s = {cpu['system']:.1f}")
    print(f"cpu_seq_energy_s = {cpu['seq_energy']:.1f}")


if __name__ == "__main__":
    main()

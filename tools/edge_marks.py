#!/usr/bin/env python3
# =============================================================================
# edge_marks.py   time-step marks after a bench's logic edges, as a PWL source
# =============================================================================
"""Usage: edge_marks.py NAME NODE STEP_NS COUNT EDGE_US [EDGE_US ...] > FILE.inc

The kit's PSP models have no voltage limiting in ngspice: where one time step spans a level
shifter's or a driver's switching, Newton's first iterate can run to tens of volts, and when
that iterate fails ngspice restarts from it and stops ('timestep too small'); see
doc/notes/pwr-driver-convergence.md. Every corner of a PWL source is a breakpoint, so this
source (0 V throughout, on a node of its own) holds the step to STEP_NS for COUNT steps after
each edge that a bench's stimulus makes, where the drivers switch. It changes no circuit node.
"""

import sys

from clock_pwl import pwl_source


def marks(step_ns, count, edges_us):
    """(time in ns, "0") at each mark, from t = 0 on."""
    points = set()
    for edge in edges_us:
        for k in range(count + 1):
            points.add(round(edge * 1e3 + k * step_ns, 4))
    return [(t, "0") for t in sorted(points | {0.0})]


def main(name, node, step_ns, count, *edges_us):
    points = marks(float(step_ns), int(count), [float(e) for e in edges_us])
    command = " ".join(["tools/edge_marks.py", name, node, step_ns, count] + list(edges_us))
    print(pwl_source(command, name, node, points))


if __name__ == "__main__":
    if len(sys.argv) < 6:
        sys.exit(__doc__)
    main(*sys.argv[1:])

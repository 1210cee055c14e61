"""Read static noise margin from the two half-cell transfer curves that the snm bench writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .macro import BadData, need, read_waves

DATA_FILE = "snm.dat"
SCALE = "v-sweep"
MEETING = 2e-3         # curves closer than this at a sweep end meet there


def rotated(x, y):
    """Butterfly coordinates turned by 45 degrees: u along the diagonal QB = Q, w across it."""
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


def lobes(sweep, left_q, right_qb):
    """[(u, side)] of each lobe of the butterfly: where along the diagonal it lies, and the side of
    its largest square in volts.

    The plane is (QB, Q). The left half gives Q from a forced QB, the right half QB from a
    forced Q. A lobe is closed by a crossing of the curves at each end, and an end of the
    sweep counts as a crossing where the curves meet there. A lobe at positive u holds QB above
    Q, which is the state with Q low.
    """
    u_left, w_left = rotated(sweep, left_q)
    u_right, w_right = rotated(right_qb, sweep)
    order = np.argsort(u_right)
    u_right, w_right = u_right[order], w_right[order]
    order = np.argsort(u_left)
    u_left, w_left = u_left[order], w_left[order]

    low, high = max(u_left[0], u_right[0]), min(u_left[-1], u_right[-1])
    if high <= low:
        raise BadData("the two transfer curves do not overlap")
    u = np.linspace(low, high, 4001)
    gap = np.interp(u, u_left, w_left) - np.interp(u, u_right, w_right)

    closed = np.abs(gap) < MEETING
    turns = [index for index in range(len(u) - 1)
             if gap[index] <= 0 < gap[index + 1] or gap[index] >= 0 > gap[index + 1]]
    ends = sorted(set(([0] if closed[0] else []) + turns + ([len(u) - 1] if closed[-1] else [])))
    found = []
    for start, stop in zip(ends, ends[1:]):
        widest = start + int(np.argmax(np.abs(gap[start:stop + 1])))
        found.append((float(u[widest]), float(abs(gap[widest])) / math.sqrt(2)))
    return found


def read_snm(sweep, left_q, right_qb):
    """Side of the largest square in the smaller lobe of the butterfly, in volts. A cell with
    fewer than two lobes holds one state only and reads 0."""
    sides = sorted(side for _, side in lobes(sweep, left_q, right_qb))
    if len(sides) < 2:
        return 0.0
    return min(sides[-2:])


def state_margin(sweep, left_q, right_qb, q_high):
    """Side of the largest square in the lobe of one state (Q high or Q low), 0 where it has none."""
    sides = [side for u, side in lobes(sweep, left_q, right_qb) if (u < 0) == q_high]
    return max(sides, default=0.0)


def figures(waves):
    sweep = need(waves, "sweep")
    return {"read_snm_mv": read_snm(sweep, need(waves, "q"), need(waves, "qb")) * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read_waves(folder / DATA_FILE, scale=SCALE))
    except BadData as error:
        print(f"snm figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

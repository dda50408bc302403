# ----------------------------------------------------------------------
# snm.py  Static noise margin from butterfly curves
# ----------------------------------------------------------------------
"""Run as the snm bench's post script: python3 -m towerwordram.snm.

The margin of each lobe is the side of the largest square between the two
curves. In axes turned by 45 degrees the square's diagonal lies along v, so
the side is the largest v distance between the curves divided by sqrt 2
(E. Seevinck, F. List, J. Lohstroh, "Static-noise margin analysis of MOS SRAM
cells", IEEE Journal of Solid-State Circuits, 1987).
"""

import os
import sys
from pathlib import Path

import numpy as np

from towerwordram.waves import WaveError, Waves

GRID_POINTS = 4001


def rotate(q, qb):
    root = np.sqrt(2.0)
    return (q - qb) / root, (q + qb) / root


def lobe_margins(forced_q, forced_qb):
    """Margins of both lobes in volts.

    forced_q holds (q, qb) with q swept; forced_qb holds (q, qb) with qb swept.
    A lobe that has closed gives a margin of zero or less.
    """
    u_a, v_a = rotate(*forced_q)
    u_b, v_b = rotate(*forced_qb)
    order_a, order_b = np.argsort(u_a, kind="stable"), np.argsort(u_b, kind="stable")
    low, high = max(u_a.min(), u_b.min()), min(u_a.max(), u_b.max())
    if not high > low:
        raise WaveError("the two curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    separation = np.interp(grid, u_a[order_a], v_a[order_a]) - np.interp(grid, u_b[order_b], v_b[order_b])
    root = np.sqrt(2.0)
    return float(separation.max() / root), float(-separation.min() / root)


def read_snm(forced_q, forced_qb):
    return min(lobe_margins(forced_q, forced_qb))


def load_curve(path):
    waves = Waves.load(path, scale=None)
    return waves.column("xcell.q"), waves.column("xcell.qb")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("snm: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        margin = read_snm(load_curve(folder / "butterfly_q.txt"), load_curve(folder / "butterfly_qb.txt"))
    except WaveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {margin * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

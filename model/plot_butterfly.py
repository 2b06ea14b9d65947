#!/usr/bin/env python3
"""Draws the nominal hold butterfly that the mpfp bench saved, with the largest square in each lobe."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mpfp  # noqa: E402


def square(sweep, q_of_qb, qb_of_q, lobe):
    """Lower-left corner and side of the largest square in one lobe (0 holds Q low, 1 holds Q high)."""
    u_b, v_b = (sweep - qb_of_q) / math.sqrt(2), (sweep + qb_of_q) / math.sqrt(2)
    u_a, v_a = ((q_of_qb - sweep) / math.sqrt(2))[::-1], ((q_of_qb + sweep) / math.sqrt(2))[::-1]
    grid = np.linspace(max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1]), 4001)
    upper_b, upper_a = np.interp(grid, u_b, v_b), np.interp(grid, u_a, v_a)
    gap = upper_b - upper_a if lobe == 0 else upper_a - upper_b
    index = int(np.argmax(gap))
    low = min(upper_a[index], upper_b[index])
    side = gap[index] / math.sqrt(2)
    x = (grid[index] + low) / math.sqrt(2)
    y = (low - grid[index]) / math.sqrt(2)
    return x, y, side


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="butterfly.txt from a run of the mpfp bench")
    parser.add_argument("--title", required=True, help="the run and corner, for the caption")
    parser.add_argument("--out", default="doc/figures/hold_butterfly.png")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = np.loadtxt(options.table)
    sweep, q_of_qb, qb_of_q = table[:, 0], table[:, 1], table[:, 2]
    margins = mpfp.lobe_margins(sweep, q_of_qb, qb_of_q)

    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    axes.plot(sweep, qb_of_q, color="tab:blue", label="QB against Q")
    axes.plot(q_of_qb, sweep, color="tab:orange", label="Q against QB")
    for lobe, margin in enumerate(margins):
        x, y, side = square(sweep, q_of_qb, qb_of_q, lobe)
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="gray", linestyle="--"))
        axes.annotate(f"{margin * 1e3:.0f} mV", (x + side / 2, y + side / 2), ha="center", va="center", fontsize=9)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_xlim(0, sweep[-1])
    axes.set_ylim(0, sweep[-1])
    axes.set_aspect("equal")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(options.title, fontsize=9)
    figure.tight_layout()
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Reach and steps of the trim over the corners and supplies of `make trim-table`, as a Markdown table."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("span_mv", "lsb_mv", "worst_step_lsb")


class TableError(Exception):
    pass


def figures(text):
    """The trim bench's three figures from its log; each must be printed exactly once."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise TableError(f"the log prints {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise TableError(f"{name} = {values[0]} is not a number") from None
    return found


def collect(folder):
    """{(supply, corner): figures} of every trim run below folder, whose names end in _vdd_1.08 or _vdd_1.32,
    after the number of passes where the run names one."""
    runs = {}
    for log in sorted(Path(folder).glob("**/spec/trim/*/run.log")):
        match = re.fullmatch(r"(.+?)(?:_trim_passes_[\d.]+)?_vdd_(\d\.\d+)", log.parent.name)
        if not match:
            raise TableError(f"{log.parent.name} names no supply")
        corner, supply = match.groups()
        runs[(supply, corner)] = figures(log.read_text())
    if not runs:
        raise TableError(f"no trim run below {folder}")
    return runs


def table(runs, corners):
    """One row a corner, with reach, mean step and worst step at each supply."""
    supplies = sorted({supply for supply, _ in runs})
    head = "| Corner | " + " | ".join(f"Reach at {s} V (mV) | Step at {s} V (mV) | Worst step at {s} V (LSB)"
                                        for s in supplies) + " |"
    lines = [head, "|---" * (1 + 3 * len(supplies)) + "|"]
    for corner in corners:
        cells = []
        for supply in supplies:
            if (supply, corner) not in runs:
                raise TableError(f"no run at {corner}, {supply} V")
            found = runs[(supply, corner)]
            cells += [f"{found['span_mv']:.1f}", f"{found['lsb_mv']:.2f}", f"{found['worst_step_lsb']:.2f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the trim runs")
    parser.add_argument("--corners", required=True, help="comma-separated corners, in the table's order")
    options = parser.parse_args(argv)
    try:
        print(table(collect(options.folder), options.corners.split(",")))
    except (TableError, OSError) as error:
        sys.exit(f"trim_table.py: {error}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Figures of the write bench: the far cells that hold the new data, and their slowest flip."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_vectors import cell_node, cell_of  # noqa: E402
from measure import RAIL_SHARE, SAMPLE_BEFORE_NS, MeasureError, crossings, read_waves, value_at, wave  # noqa: E402

BITS = 4


def cell_nodes(word, bit, instance="xdut"):
    """q and qb of one cell of the word, as the extracted array names them."""
    row, column = cell_of(word, bit)
    return cell_node(instance, row, column, "q", "extracted"), cell_node(instance, row, column, "qb", "extracted")


def write_edge(waves, vdd):
    edges = crossings(wave(waves, "time"), wave(waves, "v(clk)"), vdd / 2)
    if not len(edges):
        raise MeasureError("the clock never rises")
    return float(edges[0])


def judge(waves, word, data, vdd, period_ns=5.0, instance="xdut"):
    """(cells holding the new data just before the next rising edge, slowest flip in ns after the edge).
    The flip is the last crossing of half the supply by q towards its new level, nan if a cell never makes it.
    A cell that holds the new data before the edge is an error, because the bench would then test no write."""
    time = wave(waves, "time")
    edge = write_edge(waves, vdd)
    moment = edge + (period_ns - SAMPLE_BEFORE_NS) * 1e-9

    wordline = value_at(time, wave(waves, f"v({instance}.wl{word >> 2})"), moment)
    if wordline > RAIL_SHARE * vdd:
        raise MeasureError(f"the wordline is still at {wordline:.3f} V at the end of the cycle")

    held, flips_ns = 0, []
    for bit in range(BITS):
        q_name, qb_name = cell_nodes(word, bit, instance)
        q, qb = wave(waves, q_name), wave(waves, qb_name)
        high = bool((data >> bit) & 1)
        if (value_at(time, q, edge) > vdd / 2) == high:
            raise MeasureError(f"{q_name} already holds {int(high)} at the clock edge")

        q_end, qb_end = value_at(time, q, moment), value_at(time, qb, moment)
        if high:
            held += q_end >= (1 - RAIL_SHARE) * vdd and qb_end <= RAIL_SHARE * vdd
        else:
            held += q_end <= RAIL_SHARE * vdd and qb_end >= (1 - RAIL_SHARE) * vdd

        flips = [t for t in crossings(time, q, vdd / 2, rising=high) if edge < t <= moment]
        flips_ns.append((flips[-1] - edge) * 1e9 if flips else math.nan)
    return held, math.nan if any(math.isnan(flip) for flip in flips_ns) else max(flips_ns)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--word", type=int, required=True)
    parser.add_argument("--data", type=lambda text: int(text, 0), required=True, help="the word written, e.g. 0x1")
    parser.add_argument("--period-ns", type=float, default=5.0)
    options = parser.parse_args(argv)
    try:
        held, slowest = judge(read_waves(options.waves), options.word, options.data, options.vdd, options.period_ns)
    except MeasureError as error:
        sys.exit(f"measure_write.py: {error}")
    print(f"bits_ok = {held}")
    print(f"flip_ns = {slowest:.4f}")


if __name__ == "__main__":
    main()

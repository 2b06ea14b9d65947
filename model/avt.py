"""Pelgrom AVT of the kit's sg13_lv mismatch models, fitted to the spread of single devices' thresholds."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from spice import SpiceError  # noqa: E402

# sizes in um, the cell's own first
SIZES = {
    "n": [(0.30, 0.13), (0.20, 0.13), (0.50, 0.25), (1.0, 0.5), (2.0, 1.0)],
    "p": [(0.15, 0.25), (0.30, 0.25), (0.50, 0.50), (1.0, 0.5), (2.0, 1.0)],
}
COUNT = 200
DIFFUSION = 0.34

# Both currents are below threshold, where the hold-state devices work. At tt the n devices carry
# a seventh to a fifteenth and the p devices a third to a sixth of their current per square at the
# threshold extrapolated at 50 mV drain voltage. The beta terms then add only n*kT/q times their spread.
CURRENT = {"n": 100e-9, "p": 40e-9}
RAIL = 1.2
DRAIN = 0.6
GATE_STOP = 0.9
GATE_STEP = 0.005
CHUNK = 100


@dataclass
class SizeSpread:
    w: float
    l: float
    sigma_v: float
    count: int
    mean_v: float


@dataclass
class AvtFit:
    avt_n: float
    avt_p: float
    residual_n: float
    residual_p: float
    sizes_n: list = field(default_factory=list)
    sizes_p: list = field(default_factory=list)
    seed: int = 1


def fit_through_origin(widths, lengths, sigmas):
    """Least squares of sigma = AVT / sqrt(W L) through the origin; returns AVT and the relative rms residual."""
    scale = 1.0 / np.sqrt(np.asarray(widths, float) * np.asarray(lengths, float))
    sigmas = np.asarray(sigmas, float)
    avt = float(np.dot(scale, sigmas) / np.dot(scale, scale))
    residual = float(np.sqrt(np.mean((sigmas / (avt * scale) - 1) ** 2)))
    return avt, residual


def with_seed(header, seed):
    """Sets the seed on the header's own .option line, or adds one."""
    pattern = re.compile(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\S+")
    if pattern.search(header):
        return pattern.sub(lambda found: f"{found.group(1)}{int(seed)}", header)
    return header.rstrip("\n") + f"\n.option seed={int(seed)}\n"


def node(kind, size, index):
    return f"{kind}{size}_{index}"


def build_deck(header, count=COUNT):
    """Every device's drain held at 0.6 V from its rail while one gate sweep serves them all.

    A diode connection would read the n spread about 5% low, because its drain follows the gate and
    undoes part of a threshold step (note Threshold mismatch fit)."""
    lines = ["* sg13_lv threshold spread, single devices under one gate sweep", header,
             f"vrail rail 0 {RAIL}", "vgate gate 0 0", "* p gates sit the swept voltage below the rail",
             "egate gatep 0 rail gate 1", ""]
    for kind in ("n", "p"):
        model = f"sg13_lv_{kind}mos"
        for size, (width, length) in enumerate(SIZES[kind]):
            geometry = (f"w={width}u l={length}u as={width * DIFFUSION:.4f}p ad={width * DIFFUSION:.4f}p "
                        f"ps={2 * (width + DIFFUSION):.4f}u pd={2 * (width + DIFFUSION):.4f}u")
            lines.append(f"* {kind} {width}/{length}")
            for index in range(count):
                name = node(kind, size, index)
                if kind == "n":
                    lines.append(f"x{name} d{name} gate 0 0 {model} {geometry}")
                    lines.append(f"v{name} d{name} 0 {DRAIN}")
                else:
                    lines.append(f"x{name} d{name} gatep rail rail {model} {geometry}")
                    lines.append(f"v{name} d{name} 0 {RAIL - DRAIN}")
            lines.append("")

    # wrdata in chunks to keep control lines short
    vectors = [node(kind, size, index) for kind in ("n", "p")
               for size in range(len(SIZES[kind])) for index in range(count)]
    lines += [".control", "set wr_singlescale", f"dc vgate 0 {GATE_STOP} {GATE_STEP}"]
    for start in range(0, len(vectors), CHUNK):
        chunk = " ".join(f"i(v{name})" for name in vectors[start:start + CHUNK])
        lines.append(f"wrdata drain{start // CHUNK}.txt {chunk}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def threshold(gate, current, target):
    """Gate voltage at which the drain current first reaches target, interpolated in log current.

    Far below threshold the current is leakage at the solver's noise, so only the crossing itself
    must rise."""
    current = np.abs(current)
    above = np.nonzero(current >= target)[0]
    if current[0] >= target or above.size == 0:
        raise SpiceError("a device's current does not rise through the threshold criterion in the gate sweep")
    high = above[0]
    low = high - 1
    share = (np.log(target) - np.log(current[low])) / (np.log(current[high]) - np.log(current[low]))
    return float(gate[low] + share * (gate[high] - gate[low]))


def read_gates(workdir, vectors):
    """Each device's threshold: the swept gate voltage at which it carries its criterion current."""
    rows = int(round(GATE_STOP / GATE_STEP)) + 1
    values = {}
    for start in range(0, len(vectors), CHUNK):
        names = vectors[start:start + CHUNK]
        table = spice.read_table(Path(workdir) / f"drain{start // CHUNK}.txt", len(names), rows=rows)
        for column, name in enumerate(names, start=1):
            kind, size = name[0], int(name[1:].split("_")[0])
            width, length = SIZES[kind][size]
            values[name] = threshold(table[:, 0], table[:, column], CURRENT[kind] * width / length)
    return values


def spread(kind, gates, count):
    sizes = []
    for size, (width, length) in enumerate(SIZES[kind]):
        voltage = np.array([gates[node(kind, size, index)] for index in range(count)])

        # the kit draws in the subcircuit, so a shared draw would mean the mismatch is not on
        if np.unique(voltage).size < count or np.std(voltage) == 0:
            raise SpiceError(f"{kind} {width}/{length}: the instances share their threshold draws")

        sizes.append(SizeSpread(width, length, float(np.std(voltage, ddof=1)), count, float(np.mean(voltage))))
    return sizes


def fit_avt(header, workdir, seed=1, count=COUNT):
    header = with_seed(spice.with_mismatch(header), seed)
    deck, vectors = build_deck(header, count)
    spice.run(deck, workdir, "avt")
    gates = read_gates(workdir, vectors)

    sizes = {kind: spread(kind, gates, count) for kind in ("n", "p")}
    fits = {kind: fit_through_origin([size.w for size in sizes[kind]], [size.l for size in sizes[kind]],
                                     [size.sigma_v for size in sizes[kind]])
            for kind in ("n", "p")}
    return AvtFit(avt_n=fits["n"][0], avt_p=fits["p"][0], residual_n=fits["n"][1], residual_p=fits["p"][1],
                  sizes_n=sizes["n"], sizes_p=sizes["p"], seed=int(seed))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--out", default="build/avt")
    options = parser.parse_args(argv)

    header = spice.kit_header(options.process, options.temp, options.vdd, options.seed)
    try:
        fit = fit_avt(header, options.out, options.seed, options.count)
    except SpiceError as error:
        print(f"avt: {error}", file=sys.stderr)
        return 1

    print(f"avt_n_mv_um = {fit.avt_n * 1e3:.3f}")
    print(f"avt_p_mv_um = {fit.avt_p * 1e3:.3f}")
    print(f"residual_n = {fit.residual_n:.4f}")
    print(f"residual_p = {fit.residual_p:.4f}")
    print(f"{'type':<5}{'w_um':>7}{'l_um':>7}{'count':>7}{'mean_v':>9}{'sigma_mv':>10}{'fit_mv':>9}")
    for kind, sizes, avt in (("n", fit.sizes_n, fit.avt_n), ("p", fit.sizes_p, fit.avt_p)):
        for size in sizes:
            print(f"{kind:<5}{size.w:>7.2f}{size.l:>7.2f}{size.count:>7}{size.mean_v:>9.4f}"
                  f"{size.sigma_v * 1e3:>10.2f}{avt / np.sqrt(size.w * size.l) * 1e3:>9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

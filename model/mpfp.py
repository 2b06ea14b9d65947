#!/usr/bin/env python3
"""Hold failure of the 6T cell by its most probable failure point, with ngspice in the loop."""

import argparse
import ast
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROLES = ("pd", "pu", "pg")
SIDES = ("q0", "q1")
SWEEP_STEP = 0.005
FD_STEP = 0.25
DESCENT_STEPS = 30
MC_CHUNK = 500


class CellError(Exception):
    pass


class EstimateError(Exception):
    pass


# Cell netlist

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise CellError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(expression, values):
    """A parameter expression of numbers, names and + - * /, as the cell's device lines use."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = re.sub(r"(?i)(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])\b",
                  lambda m: repr(spice_number(m.group(0))), text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise CellError(f"cannot read the expression '{expression}'") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in values:
                raise CellError(f"the expression '{expression}' uses '{node.id}', which the cell does not define")
            return evaluate(values[node.id.lower()], values)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise CellError(f"the expression '{expression}' divides by zero")
            return left / right
        raise CellError(f"the expression '{expression}' holds more than numbers, names and + - * /")

    return walk(tree)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def channel(self):
        return "p" if "pmos" in self.model else "n"


@dataclass
class Cell:
    name: str
    ports: list
    defaults: dict
    devices: list
    storage: tuple = ()
    roles: dict = field(default_factory=dict)
    text: str = ""

    def size(self, device, overrides=None):
        values = dict(self.defaults, **{k: str(v) for k, v in (overrides or {}).items()})
        return evaluate(device.params["w"], values) * 1e6, evaluate(device.params["l"], values) * 1e6

    def width_parameter(self, role):
        """The one header parameter that sets both devices of a role, so the pair moves together."""
        matches = [re.fullmatch(r"\{\s*(\w+)\s*\}", self.roles[side][role].params["w"].strip()) for side in SIDES]
        found = {match.group(1).lower() for match in matches if match}
        if len(found) != 1 or None in matches:
            raise CellError(f"the two {role} devices do not share one width parameter")
        return found.pop()


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CellError("a continuation line comes before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _pairs(tokens, where):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise CellError(f"'{token}' in {where} is not NAME=VALUE")
        key, value = token.split("=", 1)
        values[key.lower()] = value
    return values


def _tokens(line):
    # keep NAME={a*b} and NAME = value together
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\S+=\{[^}]*\}|\S+", line)


def parse_cell(text, name="sram_cell"):
    """Finds the 6T cell in a netlist and names each device's side and role."""
    lines = _logical_lines(text)
    starts = [i for i, line in enumerate(lines)
              if line.lower().startswith(".subckt") and len(line.split()) > 1 and line.split()[1].lower() == name]
    if len(starts) != 1:
        raise CellError(f"the netlist has {len(starts)} definitions of {name}, not one")
    header = _tokens(lines[starts[0]])
    ports = [token.lower() for token in header[2:] if "=" not in token]
    defaults = _pairs([token for token in header[2:] if "=" in token], f".subckt {name}")
    if len(ports) != 5:
        raise CellError(f"{name} has {len(ports)} ports, not BL BLB WL VDD VSS")

    devices = []
    body = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        body.append(line)
        if line.lower().startswith(".ends"):
            break
        if line.startswith("."):
            raise CellError(f"{name} holds '{line.split()[0]}', which the estimator does not read")
        tokens = _tokens(line)
        positional = [token for token in tokens if "=" not in token]
        if not tokens[0].lower().startswith("x") or len(positional) != 6 or tokens[:6] != positional:
            raise CellError(f"cannot read the device line '{line[:60]}' as four nodes and a model")
        nodes = [token.lower() for token in tokens[1:5]]
        model = tokens[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise CellError(f"device {tokens[0]} is a {model}, not an sg13_lv MOS device")
        params = _pairs(tokens[6:], f"device {tokens[0]}")
        if "w" not in params or "l" not in params:
            raise CellError(f"device {tokens[0]} gives no w or l")
        devices.append(Device(tokens[0].lower(), *nodes, model, params))
    else:
        raise CellError(f"{name} has no .ends")

    cell = Cell(name, ports, defaults, devices, text="\n".join(body))
    _assign_roles(cell)
    for device in devices:
        cell.size(device)
    return cell


def _assign_roles(cell):
    bl, blb, wl, vdd, vss = cell.ports
    if len(cell.devices) != 6:
        raise CellError(f"{cell.name} has {len(cell.devices)} devices, not six")
    internal = sorted({node for d in cell.devices for node in (d.drain, d.source, d.gate)} - set(cell.ports))
    if len(internal) != 2:
        raise CellError(f"{cell.name} has internal nodes {internal}, not two storage nodes")

    def role_of(device, node, other):
        channel = {device.drain, device.source}
        if node not in channel:
            return None
        if device.channel == "p" and channel == {node, vdd} and device.gate == other:
            return "pu"
        if device.channel == "n" and channel == {node, vss} and device.gate == other:
            return "pd"
        if device.channel == "n" and device.gate == wl and channel in ({node, bl}, {node, blb}):
            return "pg"
        return "?"

    sides = {}
    for node in internal:
        other = internal[0] if node == internal[1] else internal[1]
        found = {}
        for device in cell.devices:
            role = role_of(device, node, other)
            if role == "?":
                raise CellError(f"device {device.name} touches {node} but is no pull-down, pull-up or pass gate")
            if role:
                if role in found:
                    raise CellError(f"node {node} has two {role} devices")
                found[role] = device
        if set(found) != set(ROLES):
            raise CellError(f"node {node} lacks a {', '.join(sorted(set(ROLES) - set(found)))} device")
        sides[node] = found
    first = [n for n in internal if bl in (sides[n]["pg"].drain, sides[n]["pg"].source)]
    if len(first) != 1:
        raise CellError("exactly one storage node must reach BL through its pass gate")
    q = first[0]
    qb = internal[0] if q == internal[1] else internal[1]
    cell.storage = (q, qb)
    cell.roles = {"q0": sides[q], "q1": sides[qb]}


# Half cells and their sweep

def shifted_device(device, rename, shift, tag):
    """One device with a source in series with its gate, so that the magnitude of its threshold rises by shift.

    An n gate sees its node less the shift and a p gate its node plus the shift."""
    gate, inner = rename[device.gate], f"g{tag}"
    if device.channel == "n":
        source = f"v{tag} {gate} {inner} dc {shift}"
    else:
        source = f"v{tag} {inner} {gate} dc {shift}"
    nodes = [rename[device.drain], inner, rename[device.source], rename[device.bulk]]
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return [source, f"x{tag} {' '.join(nodes)} {device.model} {params}"]


def half_cell(cell, side):
    """The half that drives one storage node, its input cut loose from the other half, shifts as parameters."""
    out, into = (cell.storage if side == "q0" else cell.storage[::-1])
    bl, blb, wl, vdd, vss = cell.ports
    rename = {out: "out", into: "in", bl: "bl", blb: "bl", wl: "wl", vdd: "vdd", vss: "vss"}
    defaults = " ".join(f"{key}={value}" for key, value in cell.defaults.items())
    lines = [f".subckt mpfp_{side} in out bl wl vdd vss {defaults} dpd=0 dpu=0 dpg=0"]
    for role in ROLES:
        lines += shifted_device(cell.roles[side][role], rename, f"{{d{role}}}", role)
    lines.append(".ends")
    return "\n".join(lines)


def header_value(header, name):
    pattern = {"vdd": r"(?im)^\.param\s+vdd\s*=\s*(\S+)", "temp": r"(?im)^\.temp\s+(\S+)"}[name]
    found = re.findall(pattern, header)
    if len(found) != 1:
        raise EstimateError(f"the model header sets {name} {len(found)} times, not once")
    return spice_number(found[0])


@dataclass
class Circuit:
    """The cell at one corner: header text, parsed cell, sigmas of the six shifts."""
    header: str
    cell: Cell
    avt_n: float
    avt_p: float
    workdir: Path
    widths: dict = field(default_factory=dict)
    sweeps: int = 0
    evaluations: int = 0

    @property
    def vdd(self):
        return header_value(self.header, "vdd")

    def sigmas(self, widths=None):
        overrides = self._overrides(widths)
        values = []
        for side in SIDES:
            for role in ROLES:
                device = self.cell.roles[side][role]
                w, l = self.cell.size(device, overrides)
                avt = self.avt_n if device.channel == "n" else self.avt_p
                values.append(avt / math.sqrt(w * l))
        return np.array(values)

    def _overrides(self, widths):
        widths = widths if widths is not None else self.widths
        return {self.cell.width_parameter(role): f"{value:.4f}u" for role, value in widths.items()}

    def vtc(self, shifts, widths=None, tag="sweep"):
        """Both halves' transfer curves at each row of shifts (volts, six a row), in one ngspice process.

        widths is one set of paired widths (um) for every row, or a list with one set a row."""
        shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
        if shifts.ndim != 2 or shifts.shape[1] != 6:
            raise EstimateError("each point needs six threshold shifts")
        rows = widths if isinstance(widths, list) else [widths] * len(shifts)
        if len(rows) != len(shifts):
            raise EstimateError("one set of widths a point is needed")
        vdd = self.vdd
        steps = int(round(vdd / SWEEP_STEP))
        lines = [f"* hold butterfly, {len(shifts)} points", self.header.rstrip(),
                 half_cell(self.cell, "q0"), half_cell(self.cell, "q1"),
                 f"vdd vdd 0 {vdd}", "vin in 0 0", "vwl wl 0 0"]
        names = []
        for index, (row, sizes) in enumerate(zip(shifts, rows)):
            overrides = " ".join(f"{key}={value}" for key, value in self._overrides(sizes).items())
            for offset, side in ((0, "q0"), (3, "q1")):
                node = f"{side}_{index}"
                values = " ".join(f"d{role}={row[offset + k]:.6e}" for k, role in enumerate(ROLES))
                lines.append(f"x{node} in {node} vdd wl vdd 0 mpfp_{side} {values} {overrides}")
                names.append(f"v({node})")
        self.sweeps += 1
        name = f"{tag}_{self.sweeps}"
        groups = [names[start:start + 200] for start in range(0, len(names), 200)]
        # tight tolerances, so a point reads the same in a batch of any size
        lines += [".options klu reltol=1e-5 vntol=1e-8", ".control", "set wr_singlescale",
                  f"dc vin 0 {steps * SWEEP_STEP:.4f} {SWEEP_STEP}"]
        lines += [f"wrdata {name}_{k}.txt " + " ".join(group) for k, group in enumerate(groups)]
        lines += [".endc", ".end"]
        spice.run("\n".join(lines) + "\n", self.workdir, name)
        parts = [spice.read_table(self.workdir / f"{name}_{k}.txt", len(group), steps + 1)
                 for k, group in enumerate(groups)]
        sweep = parts[0][:, 0]
        outputs = np.hstack([part[:, 1:] for part in parts])
        self.evaluations += len(shifts)
        return sweep, outputs[:, 0::2], outputs[:, 1::2]

    def margins(self, z, widths=None, tag="sweep"):
        """Both lobes' margins (V) at each row of sigma-normalised shifts."""
        z = np.atleast_2d(np.asarray(z, dtype=float))
        rows = widths if isinstance(widths, list) else [widths] * len(z)
        shifts = np.array([point * self.sigmas(sizes) for point, sizes in zip(z, rows)])
        sweep, q_out, qb_out = self.vtc(shifts, widths, tag)
        return np.array([lobe_margins(sweep, q_out[:, i], qb_out[:, i]) for i in range(len(z))])


# Butterfly

def lobe_margins(sweep, q_of_qb, qb_of_q, points=4001):
    """Largest square in each lobe of the butterfly, by the 45-degree rotation of both curves.

    q_of_qb is Q against the swept QB and qb_of_q is QB against the swept Q. In the rotated frame the diagonal of
    a square along (1, 1) is the gap between the curves, and its side is that gap over sqrt(2). The lobe that holds
    Q low (upper left) comes first. A lobe that has closed gives zero or less."""
    sweep = np.asarray(sweep, dtype=float)
    u_b = (sweep - qb_of_q) / math.sqrt(2)
    v_b = (sweep + qb_of_q) / math.sqrt(2)
    u_a = (q_of_qb - sweep) / math.sqrt(2)
    v_a = (q_of_qb + sweep) / math.sqrt(2)
    if np.any(np.diff(u_b) <= 0) or np.any(np.diff(u_a) >= 0):
        raise EstimateError("a transfer curve is not monotonic, so the butterfly cannot be read")
    u_a, v_a = u_a[::-1], v_a[::-1]
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high <= low:
        raise EstimateError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u_b, v_b) - np.interp(grid, u_a, v_a)
    return gap.max() / math.sqrt(2), (-gap).max() / math.sqrt(2)


# Most probable failure point

def normal_tail(beta):
    return 0.5 * math.erfc(beta / math.sqrt(2))


@dataclass
class SidePoint:
    side: str
    beta: float
    point: np.ndarray
    steps: int


def failure_points(margins, y, dimension=6, steps=DESCENT_STEPS, fd_step=FD_STEP, tolerance=1e-4):
    """The nearest point of each side's limit surface, margin = y, by gradient steps in sigma space.

    margins maps an (n, dimension) array to (n, 2) margins, one batch a call; both sides' points share a
    batch. Each step heads for the foot of the surface linearised at the present point (HL-RF) and takes
    the longest of four trial lengths that lowers the merit 0.5 |z|^2 + c |margin - y| (the improved HL-RF
    of Zhang and Der Kiureghian). Far from the nominal point a lobe can close, where its margin reads zero
    and tells nothing, so a trial point below a quarter of y is refused."""
    if y <= 0:
        raise EstimateError("the failure margin must lie above zero, where a closed lobe reads")
    eye = np.eye(dimension)
    trials = (1.0, 0.5, 0.25, 0.125)
    points = np.zeros((2, dimension))
    nominal = [None, None]
    shrink = [1.0, 1.0]
    settled = [False, False]
    taken = [0, 0]

    def evaluate(batch):
        values = np.asarray(margins(np.array(batch)), dtype=float)
        if values.shape != (len(batch), 2) or not np.all(np.isfinite(values)):
            raise EstimateError("a margin evaluation did not complete")
        return values

    for _ in range(steps):
        open_sides = [side for side in range(2) if not settled[side]]
        batch = []
        for side in open_sides:
            batch.append(points[side])
            batch += [points[side] + fd_step * eye[k] for k in range(dimension)]
            batch += [points[side] - fd_step * eye[k] for k in range(dimension)]
        values = evaluate(batch)
        width = 1 + 2 * dimension
        moves = {}
        for slot, side in enumerate(open_sides):
            block = values[slot * width:(slot + 1) * width, side]
            limit = block[0] - y
            if nominal[side] is None:
                nominal[side] = limit
            gradient = (block[1:1 + dimension] - block[1 + dimension:]) / (2 * fd_step)
            norm = float(np.linalg.norm(gradient))
            if norm == 0:
                raise EstimateError(f"side {SIDES[side]}: the margin does not move with any threshold")
            foot = (gradient @ points[side] - limit) / norm ** 2 * gradient
            taken[side] += 1
            if abs(limit) < tolerance and np.linalg.norm(foot - points[side]) < 1e-2 * max(1.0, np.linalg.norm(foot)):
                settled[side] = True
                continue
            weight = 2 * max(np.linalg.norm(points[side]) / norm, 0.5 * float(foot @ foot) / max(abs(limit), 1e-12))
            merit = 0.5 * float(points[side] @ points[side]) + weight * abs(limit)
            moves[side] = (foot - points[side], weight, merit)
        if all(settled):
            break

        batch = [points[side] + shrink[side] * length * moves[side][0] for side in moves for length in trials]
        values = evaluate(batch)
        for slot, side in enumerate(moves):
            _, weight, merit = moves[side]
            for index, length in enumerate(trials):
                row = slot * len(trials) + index
                margin = values[row, side]
                trial = batch[row]
                if margin > 0.25 * y and 0.5 * float(trial @ trial) + weight * abs(margin - y) < merit:
                    points[side] = trial
                    shrink[side] = 1.0
                    break
            else:
                shrink[side] *= trials[-1] / 2
                if shrink[side] < 1e-6:
                    raise EstimateError(f"side {SIDES[side]}: no step lowers the merit")
    else:
        raise EstimateError(f"the failure points did not settle within {steps} steps")
    return [SidePoint(SIDES[side], math.copysign(float(np.linalg.norm(points[side])), nominal[side]),
                      points[side].copy(), taken[side]) for side in range(2)]


def failure_probability(sides):
    return sum(normal_tail(side.beta) for side in sides)


# Leakage and cell sizing

def cell_leakage(header, cell, widths, workdir, tag="leak"):
    """Supply and bitline current (A) of one holding cell for each set of widths, at the header's corner."""
    vdd = header_value(header, "vdd")
    lines = [f"* hold leakage, {len(widths)} cells", header.rstrip(), cell.text, "vwl wl 0 0"]
    q, qb = cell.storage
    for index, sizes in enumerate(widths):
        overrides = " ".join(f"{cell.width_parameter(role)}={value:.4f}u" for role, value in sizes.items())
        lines += [f"vdd{index} vdd{index} 0 {vdd}", f"vbl{index} bl{index} 0 {vdd}", f"vblb{index} blb{index} 0 {vdd}",
                  f"x{index} bl{index} blb{index} wl vdd{index} 0 {cell.name} {overrides}",
                  f".nodeset v(x{index}.{q})=0 v(x{index}.{qb})={vdd}"]
    currents = [f"i(vdd{i}) i(vbl{i}) i(vblb{i})" for i in range(len(widths))]
    states = [f"v(x{i}.{q}) v(x{i}.{qb})" for i in range(len(widths))]
    lines += [".control", "op", "print " + " ".join(currents), "print " + " ".join(states), ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", workdir, tag)
    values = dict(re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log))
    totals = []
    for index in range(len(widths)):
        try:
            low = float(values[f"v(x{index}.{q})"])
            high = float(values[f"v(x{index}.{qb})"])
            current = -sum(float(values[f"i({name}{index})"]) for name in ("vdd", "vbl", "vblb"))
        except KeyError as error:
            raise EstimateError(f"the leakage run printed no {error}") from error
        if low > 0.1 * vdd or high < 0.9 * vdd:
            raise EstimateError(f"cell {index} of the leakage run does not hold its state")
        totals.append(current)
    return totals


@dataclass
class Bounds:
    """Limits of the width search: kit minimum, area, read and write ratios, leakage a cell."""
    minimum: float = 0.15
    maximum: float = 0.50
    read_ratio: float = 1.3
    write_ratio: float = 0.8
    leakage: float = 3e-9

    def geometric(self, widths):
        return (all(self.minimum - 1e-9 <= value <= self.maximum + 1e-9 for value in widths.values())
                and widths["pd"] >= self.read_ratio * widths["pg"] - 1e-9
                and widths["pu"] <= self.write_ratio * widths["pg"] + 1e-9)


def coordinate_ascent(objective, leakage, start, bounds, steps=(0.04, 0.02, 0.01), passes=20):
    """Paired widths (um) that maximise the nominal margin, one width at a time, on a 10 nm grid.

    objective and leakage map a list of width sets to lists of figures, one batch a call. A move is kept
    only when it gains more than 0.1 mV and every bound holds."""
    widths = {role: round(value, 3) for role, value in start.items()}
    best = objective([widths])[0]
    path = [dict(widths, margin=best, leakage=leakage([widths])[0], move="start")]
    for step in steps:
        for _ in range(passes):
            moved = False
            for role in ROLES:
                while True:
                    candidates = []
                    for sign in (1, -1):
                        trial = dict(widths, **{role: round(widths[role] + sign * step, 3)})
                        if bounds.geometric(trial):
                            candidates.append((sign, trial))
                    if not candidates:
                        break
                    margins = objective([trial for _, trial in candidates])
                    currents = leakage([trial for _, trial in candidates])
                    allowed = [(margin, current, sign, trial) for margin, current, (sign, trial)
                               in zip(margins, currents, candidates) if current <= bounds.leakage]
                    if not allowed:
                        break
                    margin, current, sign, trial = max(allowed, key=lambda entry: entry[0])
                    if margin <= best + 1e-4:
                        break
                    widths, best, moved = trial, margin, True
                    path.append(dict(widths, margin=best, leakage=current, move=f"{role} {sign * step:+.2f}"))
                    if len(path) > 200:
                        raise EstimateError("the width search made more than 200 moves")
            if not moved:
                break
        else:
            raise EstimateError(f"the width search at step {step} did not settle within {passes} passes")
    return widths, path


# Monte Carlo in the same threshold space

def monte_carlo(margins, samples, seed, chunk=MC_CHUNK):
    """Both lobes' margins at samples drawn from the unit normal in six dimensions, a chunk a batch."""
    z = np.random.default_rng(seed).standard_normal((samples, 6))
    values = np.vstack([margins(z[start:start + chunk]) for start in range(0, samples, chunk)])
    if values.shape != (samples, 2) or not np.all(np.isfinite(values)):
        raise EstimateError("a Monte Carlo evaluation did not complete")
    return values


def comparison_margin(worst, share=0.025):
    """A round margin (V, whole mV) below which about share of the samples fall."""
    return round(float(np.quantile(worst, share)) * 1e3) / 1e3


# Command line

def load_circuit(workdir, seed):
    """The cell and the corner that signoff hands a command bench, with AVT fitted at that corner."""
    paths = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for name, path in paths.items():
        if not path or not Path(path).is_file():
            raise EstimateError(f"${name} names no file ({path or 'unset'})")
    header = Path(paths["SIGNOFF_HEADER"]).read_text()
    cell = parse_cell(Path(paths["SIGNOFF_NETLIST"]).read_text())
    import avt
    fit = avt.fit_avt(header, Path(workdir) / "avt", seed=seed)
    return Circuit(header, cell, fit.avt_n, fit.avt_p, Path(workdir)), fit


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def estimate_command(options):
    y = options.y if options.y is not None else os.environ.get("SIGNOFF_HOLD_Y")
    if y is None:
        raise EstimateError("no failure margin: give --y or run under a row that sets hold_y")
    y = spice_number(str(y))
    circuit, fit = load_circuit(options.out, options.seed)
    sweep, q_out, qb_out = circuit.vtc(np.zeros((1, 6)), tag="nominal")
    nominal = lobe_margins(sweep, q_out[:, 0], qb_out[:, 0])
    np.savetxt(Path(options.out) / "butterfly.txt", np.column_stack([sweep, q_out[:, 0], qb_out[:, 0]]),
               header="sweep_v q_of_qb_v qb_of_q_v", fmt="%.6e")
    before = circuit.evaluations
    sides = failure_points(lambda z: circuit.margins(z, tag="descent"), y)
    report(avt_n_mv_um=fit.avt_n * 1e3, avt_p_mv_um=fit.avt_p * 1e3,
           nominal_q0_mv=nominal[0] * 1e3, nominal_q1_mv=nominal[1] * 1e3,
           beta_q0=sides[0].beta, beta_q1=sides[1].beta, beta=min(side.beta for side in sides),
           p_fail=failure_probability(sides), evaluations=circuit.evaluations - before)
    for side in sides:
        print(f"# {side.side}: failure point (sigma) " + " ".join(f"{value:+.2f}" for value in side.point)
              + f" after {side.steps} steps")


def mc_command(options):
    circuit, fit = load_circuit(options.out, options.seed)
    values = monte_carlo(lambda z: circuit.margins(z, tag="mc"), options.samples, options.seed)
    mc_evaluations = circuit.evaluations
    worst = values.min(axis=1)
    y = comparison_margin(worst)
    failures = int(np.count_nonzero(worst < y))
    if failures == 0:
        raise EstimateError(f"the Monte Carlo finds no failure at {y * 1e3:.0f} mV")
    sides = failure_points(lambda z: circuit.margins(z, tag="descent"), y)
    estimate = failure_probability(sides)
    observed = failures / options.samples
    report(avt_n_mv_um=fit.avt_n * 1e3, avt_p_mv_um=fit.avt_p * 1e3, y_mv=y * 1e3, samples=options.samples,
           failures=failures, p_mc=observed, p_estimate=estimate, ratio=estimate / observed,
           failures_q0=int(np.count_nonzero(values[:, 0] < y)), failures_q1=int(np.count_nonzero(values[:, 1] < y)),
           beta_q0=sides[0].beta, beta_q1=sides[1].beta,
           mc_evaluations=mc_evaluations, estimate_evaluations=circuit.evaluations - mc_evaluations)


def size_command(options):
    cell = parse_cell(Path(options.netlist).read_text())
    workdir = Path(options.out)
    corners = [Circuit(spice.kit_header(process, options.temp, options.vdd), cell, 0.0, 0.0, workdir)
               for process in options.process]
    leak_header = spice.kit_header("ff", 105, 1.32)

    def objective(widths):
        return [min(values) for values in zip(*[np.min(c.margins(np.zeros((len(widths), 6)), widths, tag="size"),
                                                        axis=1) for c in corners])]

    def leakage(widths):
        return cell_leakage(leak_header, cell, widths, workdir)

    start = {role: evaluate(cell.defaults[cell.width_parameter(role)], cell.defaults) * 1e6 for role in ROLES}
    for item in options.start or []:
        role, _, value = item.partition("=")
        if role not in ROLES or not value:
            raise EstimateError(f"--start takes ROLE=WIDTH_UM with ROLE one of {', '.join(ROLES)}, not '{item}'")
        start[role] = float(value)
    widths, path = coordinate_ascent(objective, leakage, start, Bounds())
    print("| move | pd (um) | pu (um) | pg (um) | margin (mV) | leakage (nA) |")
    print("|---|---|---|---|---|---|")
    for entry in path:
        print(f"| {entry['move']} | {entry['pd']:.2f} | {entry['pu']:.2f} | {entry['pg']:.2f} "
              f"| {entry['margin'] * 1e3:.1f} | {entry['leakage'] * 1e9:.2f} |")
    report(wpd_um=widths["pd"], wpu_um=widths["pu"], wpg_um=widths["pg"], margin_mv=path[-1]["margin"] * 1e3,
           evaluations=sum(c.evaluations for c in corners))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    estimate = commands.add_parser("estimate", help="failure points and probability at margin y")
    estimate.add_argument("--y", help="failure margin in V (default: $SIGNOFF_HOLD_Y)")
    mc = commands.add_parser("mc", help="Monte Carlo against the estimate")
    mc.add_argument("--samples", type=int, default=2000)
    size = commands.add_parser("size", help="coordinate ascent over the paired widths")
    size.add_argument("--netlist", default="netlist/sram_cell.sp")
    size.add_argument("--process", nargs="+", default=["ss", "ff"])
    size.add_argument("--vdd", type=float, default=1.08)
    size.add_argument("--temp", type=float, default=105.0)
    size.add_argument("--start", nargs="+", metavar="ROLE=UM", help="start widths other than the netlist's")
    for sub in (estimate, mc, size):
        sub.add_argument("--out", default="build/mpfp")
        sub.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)
    Path(options.out).mkdir(parents=True, exist_ok=True)
    try:
        {"estimate": estimate_command, "mc": mc_command, "size": size_command}[options.command](options)
    except (CellError, EstimateError, spice.SpiceError) as error:
        print(f"mpfp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

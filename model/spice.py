"""ngspice in batch mode for the model's own decks: one process a batch, one thread, errors raised."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SpiceError(f"the kit {KIT} is not under $PDK_ROOT ({root or 'unset'})")
    return Path(root) / KIT / "libs.tech/ngspice"


def kit_header(process="tt", temp=27.0, vdd=1.2, seed=1):
    """A model header like signoff's, for tests and design runs outside a sign-off."""
    models = kit_models() / "models"
    return "\n".join([
        f"* {process} temp={temp} vdd={vdd}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".option seed={seed} method=gear",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


def with_mismatch(header):
    """The same header with the low-voltage MOS section swapped for its mismatch twin, if not already."""
    pattern = re.compile(r"(?im)^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_(?:tt|ss|ff|sf|fs))(_mismatch)?\s*$")
    found = pattern.findall(header)
    if len(found) != 1:
        raise SpiceError("the model header has no single cornerMOSlv.lib section to swap for its mismatch twin")
    if found[0][2]:
        return header
    return pattern.sub(r"\1\2_mismatch", header)


def _init_folder(workdir):
    """Signoff points SPICE_USERINIT_DIR at its start-up file; elsewhere we write our own."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        return given
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI if (osdi / name).is_file()]
    folder = Path(workdir).resolve() / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


def run(deck_text, workdir, name, timeout=1800):
    """Runs one deck and returns its log. Any ngspice error is raised, never passed on."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=_init_folder(workdir))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice did not finish within {timeout} s") from error
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    if done.returncode:
        raise SpiceError(f"{name}: ngspice exited with {done.returncode} (log {workdir / name}.log)")
    problems = [line for line in log.splitlines()
                if re.search(r"(?i)\berror\b|unknown model|simulation interrupted|timestep too small"
                             r"|no convergence|singular matrix|could not find", line)]
    if problems:
        raise SpiceError(f"{name}: {problems[0].strip()} (log {workdir / name}.log)")
    return log


def read_table(path, columns, rows=None):
    """Reads a wrdata file written with wr_singlescale: a scale column and then the vectors."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path.name} does not read as a table of numbers: {error}") from error
    if table.shape[1] != columns + 1:
        raise SpiceError(f"{path.name} has {table.shape[1]} columns, not {columns + 1}")
    if rows is not None and table.shape[0] != rows:
        raise SpiceError(f"{path.name} has {table.shape[0]} rows, not {rows}")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path.name} holds values that are not finite")
    return table

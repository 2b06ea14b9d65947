"""Runs a bench deck on an ideal stand-in of its block through ngspice, for the benches' known-answer tests."""

import re
import subprocess
import tempfile
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def with_parameters(model, parameters):
    """The stand-in's text with each named .param value replaced; every name must occur once."""
    for name, value in (parameters or {}).items():
        model, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", model, count=1)
        if count != 1:
            raise ValueError(f"the stand-in has no parameter {name}")
    return model


def run_deck(bench, model, file_name, preamble=(), parameters=()):
    """Run the bench with the stand-in written to file_name and included after the title, the supply and the
    preamble lines, and return every figure printed as 'name = value'. Parameters go before the final .end,
    where signoff puts those of --at, so that they win over the deck's own."""
    lines = Path(bench).read_text().splitlines()
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / file_name).write_text(model)
        end = len(lines) - 1 if lines[-1].strip().lower() == ".end" else len(lines)
        settings = [f".param {name}={value}" for name, value in parameters]
        deck = [lines[0], ".param vdd=1.2", *preamble, f".include {file_name}"] + lines[1:end] + settings + lines[end:]
        (Path(folder) / "run.sp").write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures

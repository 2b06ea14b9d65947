#!/usr/bin/env python3
"""Runs the self-checking testbench of the calibration logic in Icarus and prints its figures."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/sram_trim.sv", ROOT / "tb/sram_trim_tb.sv"]
FIGURES = ("failures", "reset_unknowns")


class BenchError(Exception):
    pass


def figures(text):
    """The bench's final counts. Each must be printed exactly once, as a whole number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"the testbench printed {name} {len(values)} times, not once")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"the testbench printed {name} = {values[0]}, not a count")
        found[name] = int(values[0])
    if "$finish called" not in text:
        raise BenchError("the testbench did not reach $finish")
    return found


def run(folder, sources=SOURCES):
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"no source {source}")
    image = folder / "sram_trim_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "sram_trim_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp exited with {done.returncode}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/fsm", help="folder for the compiled bench and its log")
    options = parser.parse_args(argv)
    try:
        text = run(Path(options.out))
        for line in text.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line)
        for name, value in figures(text).items():
            print(f"{name} = {value}")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"fsm.py: {error}")


if __name__ == "__main__":
    main()

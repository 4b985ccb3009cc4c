#!/usr/bin/env python3
"""Self-checking benches and reset tests of the single and the dual SAR logic, all in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = "benches/logic_model.params"
TIMEOUT_S = 300

SINGLE_RTL = ["rtl/sar_sequencer.sv", "rtl/sar_register.sv", "rtl/sar_logic.sv"]
DUAL_RTL = ["rtl/sar_sequencer.sv", "rtl/sar_register.sv", "rtl/sar_logic_dual.sv"]
MODEL_PLUSARGS = [f"+params={ROOT / PARAMETERS}", "+noise=0", "+seed=1"]

# Each bench's failure counts, its check count, which bounds them, and any other figure
BENCHES = {
    "logic_tb": {
        "sources": SINGLE_RTL + ["model/arorangesar_model.sv", "benches/logic_tb.sv"],
        "plusargs": MODEL_PLUSARGS,
        "failed": ("failures",),
        "checks": "checks",
    },
    "reset_tb": {
        "sources": SINGLE_RTL + ["benches/reset_tb.sv"],
        "plusargs": [],
        "failed": ("reset_unknown_outputs",),
        "checks": "reset_checks",
    },
    "logic_dual_tb": {
        "sources": SINGLE_RTL + ["rtl/sar_logic_dual.sv", "model/arorangesar_model.sv", "benches/logic_dual_tb.sv"],
        "plusargs": MODEL_PLUSARGS,
        "failed": ("dual_failures",),
        "checks": "dual_checks",
    },
    "reset_dual_tb": {
        "sources": DUAL_RTL + ["benches/reset_dual_tb.sv"],
        "plusargs": [],
        "failed": ("dual_reset_unknown_outputs", "dual_reset_failures"),
        "checks": "dual_reset_checks",
        "others": ("dual_reset_phases",),
    },
}


class BenchError(Exception):
    pass


def parse_figures(text, failed, checks, others=()):
    """The figures that a testbench printed at its end: its failure counts, its check count and any others."""
    names = (*failed, checks, *others)
    starts = re.compile(rf"^\s*({'|'.join(names)})\b")
    figures = {}
    for line in text.splitlines():
        if not starts.match(line):
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match is None or match[1] not in names:
            raise BenchError(f"garbled line {line.strip()!r}")
        if match[1] in figures:
            raise BenchError(f"{match[1]} printed twice")
        figures[match[1]] = int(match[2])

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the simulation ended without its final line ({', '.join(missing)})")
    if figures[checks] == 0:
        raise BenchError(f"{checks} = 0, nothing was checked")
    for name in failed:
        if figures[name] > figures[checks]:
            raise BenchError(f"{name} = {figures[name]} exceeds {checks} = {figures[checks]}")
    return figures


def run(command, folder, log_path, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran for more than {TIMEOUT_S} s")
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}, see {log_path}")
    return done.stdout


def simulate(name, bench, folder):
    binary = folder / f"{name}.vvp"
    sources = [str(ROOT / source) for source in bench["sources"]]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    # -I finds the testbenches' shared include, benches/logic_tb_common.svh
    compile_command = ["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(binary)] + sources
    run(compile_command, folder, folder / f"{name}.compile.log", f"iverilog of {name}")
    output = run(["vvp", "-n", str(binary)] + bench["plusargs"], folder, folder / f"{name}.log", f"vvp of {name}")
    try:
        return parse_figures(output, bench["failed"], bench["checks"], bench.get("others", ()))
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {folder / (name + '.log')}")


def main():
    given = os.environ.get("SIGNOFF_DIR")
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        folder = Path(given) if given else Path(tempfile.mkdtemp(prefix="logic_"))
        if not folder.is_dir():
            raise BenchError(f"{folder} is not a folder")
        figures = {}
        for name, bench in BENCHES.items():
            figures.update(simulate(name, bench, folder))
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    # A hand run keeps its folder only when something went wrong.
    if not given:
        shutil.rmtree(folder, ignore_errors=True)
    for bench in BENCHES.values():
        for name in (*bench["failed"], bench["checks"], *bench.get("others", ())):
            print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

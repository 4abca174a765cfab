#!/usr/bin/env python3
# BURL sequencer bench
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "burl_tt.params"
TIMEOUT_S = 300

TESTBENCHES = [
    ("burl_seq_tb", ["tb/burl_seq_tb.sv", "rtl/burl_seq.sv", "model/burl_model.sv"], "failures"),
    ("burl_seq_reset_tb", ["tb/burl_seq_reset_tb.sv", "rtl/burl_seq.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """Return the count printed as 'name = N', exactly once, in text."""
    start = re.compile(r"^\s*" + re.escape(name) + r"(?![\w.])(.*)$")
    values = []
    for line in text.splitlines():
        match = start.match(line)
        if not match:
            continue
        value = re.fullmatch(r"\s*=\s*(\d+)\s*", match.group(1))
        if not value:
            raise BenchError(f"unparsed {name} line: {line.strip()!r}")
        values.append(int(value.group(1)))
    if not values:
        raise BenchError(f"no {name} line, so the simulation ended early")
    if len(values) > 1:
        raise BenchError(f"{name} printed {len(values)} times")
    return values[0]


def judge(testbench, returncode, text, name):
    """Return the figure of one finished simulation, or raise on any sign that it did not run."""
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR", "VVP error")) or "Assertion Failed" in line:
            raise BenchError(f"{testbench} stopped: {line.strip()}")
    if returncode != 0:
        raise BenchError(f"{testbench} exited with code {returncode}")
    return parse_figure(text, name)


def show(testbench, text):
    """Echo the simulator's lines as progress, leaving the figures to the end."""
    for line in text.splitlines():
        if line.strip() and not re.match(r"^\s*[\w.]+\s*=", line):
            print(f"  {line}" if line.startswith(testbench) else f"  {testbench}: {line}", flush=True)


def run_one(testbench, sources, name, folder):
    # compile
    print(f"seq: compiling {testbench}", flush=True)
    image = folder / f"{testbench}.vvp"
    compile_log = folder / f"{testbench}.compile.log"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise BenchError(f"{testbench} does not compile: {errors[0] if errors else 'iverilog failed'}")

    # simulate
    print(f"seq: running {testbench}", flush=True)
    command = ["vvp", "-n", str(image), f"+burl_params={PARAMS}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{testbench} timed out after {TIMEOUT_S} s")
    text = result.stdout + result.stderr
    (folder / f"{testbench}.log").write_text(text)
    show(testbench, text)
    return judge(testbench, result.returncode, text, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        if not PARAMS.is_file():
            raise BenchError(f"the model's parameter file {PARAMS.relative_to(ROOT)} is missing")
        figures = [(name, run_one(testbench, sources, name, folder)) for testbench, sources, name in TESTBENCHES]
    except BenchError as error:
        print(f"seq: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

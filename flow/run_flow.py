#!/usr/bin/env python3
# Sequencer through ORFS

import json
import math
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "burl_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
LEAKAGE_CORNER = "slow"
STAGE_SECONDS = 1200

# ORFS stages in order
# The flow's own make lvs fails on this installation, so it is left out.
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


class FlowError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise FlowError(f"{path} is missing")
    except (OSError, ValueError) as error:
        raise FlowError(f"{path} cannot be read ({error})")
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {key}")
    return value


def read_power(path):
    """Return {corner: {group: [internal, switching, leakage, total]}} in watts."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing")
    except OSError as error:
        raise FlowError(f"{path} cannot be read ({error})")

    # Find the power section
    # Path reports above it carry Corner: lines of their own.
    starts = [number for number, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(starts) != 1:
        raise FlowError(f"{path} has {len(starts)} report_power sections, not one")

    tables = {}
    corner = None
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        words = line.split()
        if line.startswith("=" * 10):
            break
        if line.startswith("Corner:"):
            if len(words) != 2:
                raise FlowError(f"{path}:{number}: unparsed corner line '{line}'")
            corner = words[1]
            tables[corner] = {}
        elif corner is not None and words and words[0] == "Total":
            try:
                values = [float(word) for word in words[1:5]]
            except ValueError:
                values = []
            if len(values) != 4 or not all(math.isfinite(value) for value in values):
                raise FlowError(f"{path}:{number}: unparsed power line '{line}'")
            tables[corner]["Total"] = values
            corner = None

    for name in CORNERS:
        if "Total" not in tables.get(name, {}):
            raise FlowError(f"{path} has no power table for corner {name}")
    return tables


def collect(work):
    """Read the sign-off figures from a finished ORFS work folder."""
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)

    route_path = os.path.join(logs, "5_2_route.json")
    route = read_metrics(route_path)
    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{route_path}: router violation count {violations} is not a count")

    # Slacks are the worst over every corner loaded in the final session.
    final_path = os.path.join(logs, "6_report.json")
    final = read_metrics(final_path)
    setup = metric(final, "finish__timing__setup__ws", final_path)
    hold = metric(final, "finish__timing__hold__ws", final_path)
    area = metric(final, "finish__design__instance__area__stdcell", final_path)

    power = read_power(os.path.join(reports, "6_finish.rpt"))
    leakage = power[LEAKAGE_CORNER]["Total"][2]

    return [
        ("setup_slack_ns", setup),
        ("hold_slack_ns", hold),
        ("route_violations", int(violations)),
        ("area_um2", area),
        ("leakage_nw", leakage * 1e9),
    ]


def run_stage(stage, work, env, log):
    command = [
        "make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
        "NUM_CORES=1", stage,
    ]
    with open(log, "a") as handle:
        handle.write(f"\n#### {' '.join(command)}\n")
        handle.flush()
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=STAGE_SECONDS)
        except subprocess.TimeoutExpired:
            raise FlowError(f"ORFS stage {stage} ran past {STAGE_SECONDS} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"ORFS stage {stage} failed (exit {result.returncode}), see {log}")


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(out, "orfs")
    home = os.path.join(out, "home")
    log = os.path.join(out, "orfs.log")
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"

    # Check the tools
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no ORFS Makefile under {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # Start from an empty work folder
    # ORFS's make rules do not depend on config.mk, so an old run would be reused.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    os.makedirs(home, exist_ok=True)
    if os.path.exists(log):
        os.remove(log)

    # Keep every tool on one thread and out of the user's home
    env = dict(os.environ, FLOW_HOME=flow_home, HOME=home, NUM_CORES="1",
               OMP_NUM_THREADS="1", WORK_HOME=work, DESIGN_CONFIG=CONFIG)

    start = time.monotonic()
    for stage in STAGES:
        begin = time.monotonic()
        print(f"flow: {stage} ...", flush=True)
        run_stage(stage, work, env, log)
        print(f"flow: {stage} done in {time.monotonic() - begin:.0f} s", flush=True)
    print(f"flow: all stages done in {time.monotonic() - start:.0f} s, work folder {work}", flush=True)

    # Report the figures
    print(f"flow: leakage is the {LEAKAGE_CORNER} corner's (1.08 V, 125 C)", flush=True)
    for name, value in collect(work):
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

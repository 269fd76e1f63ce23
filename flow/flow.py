#!/usr/bin/env python3
# ======================================================================
# flow.py  Controller through the stock OpenROAD flow
# ======================================================================
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whirl.spice import report_cpu  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "whirl_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# One thread, because CI runs many benches side by side
THREADS = 1

# A worst slack this large means that no path was timed at that corner
SLACK_LIMIT_NS = 1000.0

COUNTS = ("max_slew_violations", "max_capacitance_violations",
          "max_fanout_violations", "antenna_violations", "cell_count")
LINE = re.compile(r"^(?P<name>[a-z0-9_]+(?: [a-z]+)?) = (?P<value>\S+)$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------

def parse_figures(text, corners=CORNERS):
    """Slacks by corner, rule counts and size from figures.tcl's report."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise FlowError(f"figures report line {number} not read: {line!r}")
        name = match["name"]
        if name in found:
            raise FlowError(f"figures report gives {name} twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise FlowError(f"figures report gives {name} as {match['value']!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"figures report gives {name} as {match['value']}")
        found[name] = value

    figures = {}
    for corner in corners:
        for check in ("setup", "hold"):
            key = f"{check}_slack {corner}"
            if key not in found:
                raise FlowError(f"figures report has no {key}")
            slack = found.pop(key)
            if abs(slack) >= SLACK_LIMIT_NS:
                raise FlowError(f"{key} is {slack:g} ns, so no path was timed")
            figures[f"{check}_slack_{corner}_ns"] = slack
    for name in COUNTS:
        if name not in found:
            raise FlowError(f"figures report has no {name}")
        count = found.pop(name)
        if count < 0 or count != int(count):
            raise FlowError(f"figures report gives {name} as {count:g}")
        figures[name] = int(count)
    if "core_area_um2" not in found:
        raise FlowError("figures report has no core_area_um2")
    area = found.pop("core_area_um2")
    if area <= 0:
        raise FlowError(f"figures report gives core_area_um2 as {area:g}")
    figures["core_area_um2"] = area
    if found:
        raise FlowError(f"figures report gives unknown figures: {', '.join(sorted(found))}")
    return figures


def parse_route_metrics(text):
    """Routing violations left after detailed routing, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as exc:
        raise FlowError(f"route metrics not read: {exc}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics give {key} as {count!r}")
    return count


def count_route_report(text):
    """Violations listed in the detailed router's report (empty when clean)."""
    count = sum(line.startswith("violation type:") for line in text.splitlines())
    if count == 0 and text.strip():
        raise FlowError("route violation report holds text but no violation")
    return count


def figures_from(reports_dir, logs_dir):
    """Every figure of the run, each from its own report."""
    paths = {
        "figures": reports_dir / "whirl_figures.rpt",
        "metrics": logs_dir / "5_2_route.json",
        "route": reports_dir / "5_route_drc.rpt",
    }
    for what, path in paths.items():
        if not path.is_file():
            raise FlowError(f"no {what} report at {path}")

    figures = parse_figures(paths["figures"].read_text())
    routing = parse_route_metrics(paths["metrics"].read_text())
    listed = count_route_report(paths["route"].read_text())
    if listed != routing:
        raise FlowError(f"router's metrics give {routing} violations but its report lists {listed}")
    figures["route_violations"] = routing
    return figures


def summary(figures, corners=CORNERS):
    """The bench's figures: worst slacks over the corners and all violations."""
    rules = ("route_violations", "max_slew_violations", "max_capacitance_violations",
             "max_fanout_violations", "antenna_violations")
    return {
        "setup_slack_ns": min(figures[f"setup_slack_{corner}_ns"] for corner in corners),
        "hold_slack_ns": min(figures[f"hold_slack_{corner}_ns"] for corner in corners),
        "violations": sum(figures[name] for name in rules),
    }


# ----------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------

def run_flow(workdir):
    """Synthesis to the final report, in a work folder emptied first."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    for folder in FLOW_FOLDERS:
        shutil.rmtree(workdir / folder, ignore_errors=True)

    # abc hangs in a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    target = workdir / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={workdir}", f"NUM_CORES={THREADS}", str(target)]
    log = workdir / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=workdir)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow exited with {result.returncode}, log {log}:\n" + "\n".join(tail))
    return workdir / "reports" / PLATFORM / DESIGN / "base", target.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--reports", action="store_true",
                        help="read the reports of an earlier run in --dir, run nothing")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        if args.reports:
            reports_dir = workdir / "reports" / PLATFORM / DESIGN / "base"
            logs_dir = workdir / "logs" / PLATFORM / DESIGN / "base"
        else:
            reports_dir, logs_dir = run_flow(workdir)
        figures = figures_from(reports_dir, logs_dir)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1

    for name, value in summary(figures).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        report_cpu("flow")
    sys.exit(status)

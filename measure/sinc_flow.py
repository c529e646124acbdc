"""Routed slack and route violations of the sinc3 decimator from its OpenROAD flow."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import MeasureError, environment, print_figures

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "ovedsm_sinc3"
TOOLS = ("bash", "make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (min|max)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


def worst_slacks(text, source="report"):
    """Worst setup (max) and hold (min) slack of a report_checks -path_delay min_max report."""
    if "No paths found" in text:
        raise MeasureError(f"{source}: no paths found")
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise MeasureError(f"{source}: no timing path")
    worst = {}
    for number, block in enumerate(blocks, 1):
        kinds = [m.group(1) for line in block.splitlines() if (m := PATH_TYPE.match(line))]
        slacks = [float(m.group(1)) for line in block.splitlines() if (m := SLACK.match(line))]
        if len(kinds) != 1 or len(slacks) != 1:
            raise MeasureError(f"{source}: path {number} has {len(kinds)} path types and {len(slacks)} slacks")
        kind = kinds[0]
        worst[kind] = min(worst.get(kind, slacks[0]), slacks[0])
    for kind in ("max", "min"):
        if kind not in worst:
            raise MeasureError(f"{source}: no {kind} path")
    return worst["max"], worst["min"]


def route_violations(log_text, drc_text, source="route"):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise MeasureError(f"{source}: the log gives no violation count")
    count = int(counts[-1])
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise MeasureError(f"{source}: the log ends on {count} violations and the DRC report lists {listed}")
    return count


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"missing report {path}") from None


def flow_paths(folder):
    base = ("sky130hd", DESIGN, "base")
    return {
        "results": folder.joinpath("results", *base),
        "logs": folder.joinpath("logs", *base),
        "reports": folder.joinpath("reports", *base),
    }


def check_tools():
    environment("FLOW_HOME")
    environment("PDK_ROOT")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")


def run_flow(folder):
    log = folder / "flow.log"
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT,
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise MeasureError(f"the flow exited with {result.returncode}; see {log}")
    return wall, cpu


def corner_library(corner):
    """The corner's Liberty as the flow's own configuration names it."""
    name = f"{corner.upper()}_LIB_FILES"
    command = ["make", "-s", "-f", str(Path(environment("FLOW_HOME")) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"print-{name}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(rf"^{name}: (\S+)\s*$", result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 or match is None:
        raise MeasureError(f"the flow's configuration gives no {name}: {result.stderr.strip()}")
    return match.group(1)


def run_timing(folder, results, corner):
    report = folder / f"timing_{corner}.rpt"
    log = folder / f"timing_{corner}.log"
    report.unlink(missing_ok=True)
    variables = dict(os.environ, SINC_LIB=corner_library(corner), SINC_ODB=str(results / "6_final.odb"),
                     SINC_SPEF=str(results / "6_final.spef"), SINC_SDC=str(ROOT / "flow" / "constraint.sdc"),
                     SINC_REPORT=str(report))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROOT / "flow" / "timing.tcl")]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=variables, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    error = next((line for line in text.splitlines() if line.startswith("[ERROR") or "Error:" in line), None)
    if result.returncode != 0 or error:
        raise MeasureError(f"timing at the {corner} corner failed ({error or result.returncode}); see {log}")
    return worst_slacks(read(report), report)


def measure(folder):
    check_tools()
    folder.mkdir(parents=True, exist_ok=True)
    wall, cpu = run_flow(folder)
    print(f"measure.sinc_flow: the flow took {wall:.0f} s wall and {cpu:.0f} s CPU", file=sys.stderr)

    paths = flow_paths(folder)
    for name in ("6_final.odb", "6_final.spef"):
        if not (paths["results"] / name).is_file():
            raise MeasureError(f"the flow left no {name} in {paths['results']}")

    figures = {}
    for corner in CORNERS:
        setup, hold = run_timing(folder, paths["results"], corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    log = paths["logs"] / "5_2_route.log"
    drc = paths["reports"] / "5_route_drc.rpt"
    figures["route_violations"] = route_violations(read(log), read(drc), log)
    return figures


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sinc_flow").resolve()
        figures = measure(folder)
    except MeasureError as error:
        print(f"measure.sinc_flow: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

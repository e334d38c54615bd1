"""Controller through the stock OpenROAD flow: slack at the slow and fast corners, route violations, size."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "controller.sh"
REPORT = ROOT / "flow" / "report.tcl"
SDC = ROOT / "flow" / "controller.sdc"
CORNERS = ("slow", "fast")
FLOW_NAMES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE") + tuple(
    f"{corner.upper()}_LIB_FILES" for corner in CORNERS
)

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def single_match(pattern: str, text: str, what: str) -> re.Match:
    matches = list(re.finditer(pattern, text, re.MULTILINE))
    if not matches:
        raise FlowError(f"no {what} in the report")
    if len(matches) > 1:
        raise FlowError(f"{what} given {len(matches)} times")
    return matches[0]


def parse_number(pattern: str, text: str, what: str) -> float:
    line = single_match(rf"^{pattern}\s+(\S+)\s*$", text, what)
    if not re.fullmatch(NUMBER, line.group(1)):
        raise FlowError(f"{what} is not a number: {line.group(0)!r}")
    return float(line.group(1))


def parse_timing(text: str) -> dict[str, float]:
    setup = parse_number(r"worst slack max", text, "setup slack")
    hold = parse_number(r"worst slack min", text, "hold slack")
    return {"setup": setup, "hold": hold}


def parse_layout(text: str) -> dict[str, float | int]:
    core = single_match(r"^core\s+(\S+)\s+(\S+)\s*$", text, "core size")
    if not all(re.fullmatch(NUMBER, field) for field in core.groups()):
        raise FlowError(f"core size is not two numbers: {core.group(0)!r}")
    width, height = (float(field) for field in core.groups())
    if width <= 0 or height <= 0:
        raise FlowError(f"empty core: {core.group(0)!r}")
    cells = single_match(r"^cells\s+(\S+)\s*$", text, "cell count")
    if not cells.group(1).isdigit() or int(cells.group(1)) == 0:
        raise FlowError(f"cell count is not a positive whole number: {cells.group(0)!r}")
    return {"width": width, "height": height, "cells": int(cells.group(1))}


def count_route_violations(report: str, log: str) -> int:
    # the router writes three lines a violation, and an empty file when there is none
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"route report has {len(lines)} lines, not whole violations")
    for start in range(0, len(lines), 3):
        kind, sources, box = (line.strip() for line in lines[start:start + 3])
        if not (kind.startswith("violation type:") and sources.startswith("srcs:")
                and box.startswith("bbox =") and " on Layer " in box):
            raise FlowError(f"route report line {start + 1} is not a violation: {lines[start]!r}")
    reported = len(lines) // 3

    # the last count that the router logged must agree with the file
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != reported:
        raise FlowError(f"route log counts {counts[-1]} violations, the report {reported}")
    return reported


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text()


def flow_variables(work: Path) -> dict[str, str]:
    targets = [f"print-{name}" for name in FLOW_NAMES]
    result = subprocess.run(["bash", str(SCRIPT), str(work), *targets], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the flow could not print its settings: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_NAMES:
            found[name] = value.strip()
    missing = [name for name in FLOW_NAMES if not found.get(name)]
    if missing:
        raise FlowError(f"the flow printed no {', '.join(missing)}")
    for corner in CORNERS:
        if len(found[f"{corner.upper()}_LIB_FILES"].split()) != 1:
            raise FlowError(f"the {corner} corner needs exactly one Liberty file")
    return found


def run_flow(work: Path, log: Path):
    with log.open("w") as output:
        result = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {log}")


def time_corner(settings: dict[str, str], corner: str, log: Path) -> str:
    environment = dict(os.environ, LIBERTY=settings[f"{corner.upper()}_LIB_FILES"],
                       RESULTS=settings["RESULTS_DIR"], SDC=str(SDC))
    command = [settings["OPENROAD_EXE"], "-exit", "-no_init", "-threads", "1", str(REPORT)]
    with log.open("w") as output:
        result = subprocess.run(command, cwd=log.parent, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"timing at the {corner} corner failed with exit code {result.returncode}, see {log}")
    return log.read_text()


def measure(run: Path) -> dict[str, float | int]:
    # a fresh work folder, because the flow's make would take older results as up to date
    work = run / "flow"
    shutil.rmtree(work, ignore_errors=True)
    run_flow(work, run / "flow.log")
    settings = flow_variables(work)

    figures = {}
    layout = None
    for corner in CORNERS:
        text = time_corner(settings, corner, run / f"timing_{corner}.log")
        timing = parse_timing(text)
        figures[f"setup_slack_{corner}_ns"] = timing["setup"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold"]
        corner_layout = parse_layout(text)
        if layout is not None and corner_layout != layout:
            raise FlowError("the corners read different layouts")
        layout = corner_layout

    report = read(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt")
    log = read(Path(settings["LOG_DIR"]) / "5_2_route.log")
    figures["route_violations"] = count_route_violations(report, log)

    figures["area_um2"] = layout["width"] * layout["height"]
    figures["width_um"] = layout["width"]
    figures["height_um"] = layout["height"]
    figures["cells"] = layout["cells"]
    return figures


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if args:
        run = Path(args[0])
    elif os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("flow: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 1
    run = run.resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(run)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

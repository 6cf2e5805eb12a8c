import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
SDC = ROOT / "constraint" / "krespike_sequencer.sdc"
DESIGN = "krespike_sequencer"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2
FLOW_MINUTES = 20
SLACK_MINUTES = 2

ROUTE_METRIC = "detailedroute__route__drc_errors"
DIE_METRIC = "finish__design__die__area"
CELL_METRIC = "finish__design__instance__count__stdcell"
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=(.*)$")
NO_PATH_NS = 1e6  # OpenSTA reports about 1e30 when nothing is constrained


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {kind: work / kind / tail for kind in ("logs", "objects", "reports", "results")}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an OpenROAD flow (no Makefile there)")
    return Path(home).resolve()


def make_command(work, target):
    return [
        "make", "-C", str(flow_home()),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={NUM_CORES}",
        target,
    ]


def run(command, log, minutes, environment=None):
    """Run a command into a log file, in a process group of its own so that a time-out stops all of it."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True)
        try:
            return process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{log}: timed out after {minutes} minutes")


def tail(log, lines=20):
    text = Path(log).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


# REPORTS
def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: metrics file is missing")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: not readable as JSON ({error})")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: metric {key} is not a number ({value!r})")
    return value


def read_violations(path):
    value = read_metric(path, ROUTE_METRIC)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: metric {ROUTE_METRIC} is no count ({value!r})")
    return int(value)


def read_figures(text, names, source):
    """Figures printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise FlowError(f"{source}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{source}: {name} is not a number ({value})")
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return found


def read_slack(text, source):
    figures = read_figures(text, ("setup_slack_ns", "hold_slack_ns"), source)
    for name, value in figures.items():
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{source}: {name} = {value:g} means no constrained path")
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


def read_libraries(text, source):
    """Each corner's Liberty files from the flow's own print-<VARIABLE> lines."""
    libraries = {}
    for corner in CORNERS:
        variable = f"{corner.upper()}_LIB_FILES"
        lines = [line for line in text.splitlines() if line.startswith(f"{variable}:")]
        if len(lines) != 1:
            raise FlowError(f"{source}: no single line for {variable}")
        files = lines[0].split(":", 1)[1].split()
        if not files:
            raise FlowError(f"{source}: {variable} is empty")
        for name in files:
            if not Path(name).is_file():
                raise FlowError(f"{source}: {variable} names {name}, which is missing")
        libraries[corner] = files
    return libraries


# CORNER SLACK
def corner_slack(work, results, corner, libraries):
    """Worst setup and hold slack of the final layout with one corner's Liberty loaded."""
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing after the flow")
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(SDC),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_LIBS=" ".join(libraries))
    log = work / f"slack_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)]
    code = run(command, log, SLACK_MINUTES, environment)
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*\[?error", text, re.MULTILINE | re.IGNORECASE):
        raise FlowError(f"{log}: OpenSTA failed at the {corner} corner\n{tail(log)}")
    return read_slack(text, log)


# FLOW
def run_flow(work):
    work = work.resolve()
    home = flow_home()
    if work == home or home in work.parents:
        raise FlowError(f"{work}: the run folder must lie outside FLOW_HOME")
    places = folders(work)
    for place in places.values():
        shutil.rmtree(place, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Place and route
    log = work / "flow.log"
    start = time.monotonic()
    if run(make_command(work, "finish"), log, FLOW_MINUTES) != 0:
        raise FlowError(f"{log}: the flow failed\n{tail(log)}")
    seconds = time.monotonic() - start

    # Flow figures
    logs = places["logs"]
    violations = read_violations(logs / "5_2_route.json")
    die_area = read_metric(logs / "6_report.json", DIE_METRIC)
    cells = read_metric(logs / "6_report.json", CELL_METRIC)

    # Slack, one corner at a time
    print_log = work / "libraries.log"
    if run(make_command(work, "print-SLOW_LIB_FILES") + ["print-FAST_LIB_FILES"], print_log, 1) != 0:
        raise FlowError(f"{print_log}: the flow did not print its Liberty files")
    libraries = read_libraries(print_log.read_text(), print_log)
    slack = {corner: corner_slack(work, places["results"], corner, libraries[corner]) for corner in CORNERS}

    figures = {"route_violations": violations}
    for corner in CORNERS:
        setup, hold = slack[corner]
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    figures["die_area_um2"] = die_area
    figures["cells"] = int(cells)
    figures["flow_seconds"] = round(seconds)
    return figures


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the sequencer through the stock OpenROAD flow.")
    parser.add_argument("--work", type=Path, default=None, help="run folder (default build/flow)")
    arguments = parser.parse_args(argv)
    try:
        figures = run_flow(arguments.work or default_work())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

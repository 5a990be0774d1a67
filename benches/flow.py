#!/usr/bin/env python3
"""Stock OpenROAD flow of the logic, timed after routing at one cell corner at a time."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.spicerun import BenchError, progress, report  # noqa: E402

BENCH = "flow"
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraints.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner_sta.tcl"
NUM_CORES = 2

# The flow's own 'make lvs' fails as installed, so it is not run here.
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# Time the slow cells with maximum RC and the fast cells with minimum RC, one session each
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
TOOLS = ["YOSYS_EXE", "OPENROAD_EXE"]
SETTINGS = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + TOOLS + [lib for lib, _ in CORNERS.values()]

WORST_SLACK = re.compile(r"(?m)^worst slack (max|min) (\S+)\s*$")
CHECK_SETUP = re.compile(r"(?ms)^corner_sta: check_setup begin\n(.*?)^corner_sta: check_setup end$")
SETTING_LINE = re.compile(r"^([A-Z_]+): (.*)$")
DRC_ENTRY = re.compile(r"(?m)^\s*violation type:")
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"


def say(text):
    progress(BENCH, text)


def tail(path, lines=15):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def environment():
    """The flow's home and the kit, as the flow needs them."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not point at an OpenROAD flow (no Makefile there)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / "sky130A").is_dir():
        raise BenchError("PDK_ROOT does not hold sky130A")
    if shutil.which("make") is None:
        raise BenchError("make is missing")
    return Path(home), Path(pdk)


def make_command(home, flow_work, *targets):
    return ["make", "--no-print-directory", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={flow_work}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_settings(home, flow_work):
    """The folders, tool and Liberty files that the flow resolves from the configuration."""
    command = make_command(home, flow_work, *[f"print-{name}" for name in SETTINGS])
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the flow could not read {CONFIG.relative_to(ROOT)}: {done.stderr.strip()}")
    found = {}
    for line in done.stdout.splitlines():
        match = SETTING_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise BenchError(f"the flow resolved no value for {', '.join(missing)}")
    for name, _ in CORNERS.values():
        if len(found[name].split()) != 1 or not Path(found[name]).is_file():
            raise BenchError(f"{name} must name one Liberty file that exists, not '{found[name]}'")
    for name in TOOLS:
        if not os.access(found[name], os.X_OK):
            raise BenchError(f"the flow's {name} ({found[name]}) is missing")
    return found


def run_stages(home, flow_work):
    for stage in STAGES:
        log = flow_work / f"{stage}.log"
        say(f"{stage}")
        start = time.monotonic()
        with open(log, "w") as output:
            done = subprocess.run(make_command(home, flow_work, stage), stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise BenchError(f"stage {stage} failed ({done.returncode}), see {log}:\n{tail(log)}")
        say(f"{stage} done in {time.monotonic() - start:.0f} s")


def worst_slack(text, side):
    """The worst slack that report_worst_slack printed for one side (max or min)."""
    found = [value for name, value in WORST_SLACK.findall(text) if name == side]
    if len(found) != 1:
        raise BenchError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"worst slack {side} is not a number: '{found[0]}'") from None


def check_setup_issues(text):
    """The lines that check_setup printed, which must be none."""
    sections = CHECK_SETUP.findall(text)
    if len(sections) != 1:
        raise BenchError(f"expected one check_setup section, found {len(sections)}")
    return [line for line in sections[0].splitlines() if line.strip()]


def corner_timing(corner, settings, pdk, work):
    """Time the routed block with one corner's cells and RC, and return the session's log."""
    library_key, rc = CORNERS[corner]
    rules = pdk / RCX_RULES.format(rc)
    if not rules.is_file():
        raise BenchError(f"no extraction rules at {rules}")
    odb = Path(settings["RESULTS_DIR"]) / "6_final.odb"
    if not odb.is_file():
        raise BenchError(f"the flow left no {odb}")

    log = work / f"timing_{corner}.log"
    variables = dict(os.environ, CORNER_LIB=settings[library_key], CORNER_ODB=str(odb),
                     CORNER_RCX=str(rules), CORNER_SDC=str(CONSTRAINTS))
    command = [settings["OPENROAD_EXE"], "-exit", "-no_init", "-threads", str(NUM_CORES), str(CORNER_SCRIPT)]
    done = subprocess.run(command, env=variables, cwd=work, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or "[ERROR" in text:
        raise BenchError(f"timing at the {corner} corner failed ({done.returncode}), see {log}:\n{tail(log)}")
    issues = check_setup_issues(text)
    if issues:
        raise BenchError(f"check_setup at the {corner} corner is not clean, see {log}:\n" + "\n".join(issues[:10]))
    return text


def metric(metrics, key, path):
    if key not in metrics:
        raise BenchError(f"{path} has no {key}")
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise BenchError(f"{key} in {path} is not a count: {value!r}")
    return value


def route_violations(log_dir, reports_dir):
    """Detailed-routing violations plus antenna nets after detailed routing."""
    metrics_path = Path(log_dir) / "5_2_route.json"
    drc_path = Path(reports_dir) / "5_route_drc.rpt"
    antenna_path = Path(reports_dir) / "drt_antennas.log"
    for path in (metrics_path, drc_path, antenna_path):
        if not path.is_file():
            raise BenchError(f"the flow left no {path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except ValueError as error:
        raise BenchError(f"{metrics_path} is not JSON: {error}") from None

    drc = metric(metrics, DRC_METRIC, metrics_path)
    antennas = metric(metrics, ANTENNA_METRIC, metrics_path)
    listed = len(DRC_ENTRY.findall(drc_path.read_text(errors="replace")))
    if listed != drc:
        raise BenchError(f"{drc_path} lists {listed} violations but the router counted {drc}")
    return drc, antennas


def block_size(log_dir):
    """Standard cells (taps included, fill left out), their area and the die area."""
    path = Path(log_dir) / "6_report.json"
    if not path.is_file():
        raise BenchError(f"the flow left no {path}")
    metrics = json.loads(path.read_text())
    keys = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
            "finish__design__die__area"]
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return [metrics[key] for key in keys]


def run(work, timing_only=False):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_work = work / "orfs"
    home, pdk = environment()

    # Start from an empty flow folder
    if not timing_only:
        if flow_work.exists():
            shutil.rmtree(flow_work)
        flow_work.mkdir()
    elif not flow_work.is_dir():
        raise BenchError(f"no earlier flow run in {flow_work}")

    settings = flow_settings(home, flow_work)
    say(f"running the flow in {flow_work} with {NUM_CORES} cores")
    if not timing_only:
        run_stages(home, flow_work)

    # Count routing and antenna violations
    drc, antennas = route_violations(settings["LOG_DIR"], settings["REPORTS_DIR"])
    say(f"{drc} routing and {antennas} antenna violations after detailed routing")
    cells, area, die = block_size(settings["LOG_DIR"])
    say(f"{cells} standard cells with taps, {area:.0f} um2 on a {die:.0f} um2 die")

    # Time each corner on its own
    say("timing at the slow corner (ss_100C_1v60, maximum RC)")
    setup = worst_slack(corner_timing("slow", settings, pdk, work), "max")
    say("timing at the fast corner (ff_n40C_1v95, minimum RC)")
    hold = worst_slack(corner_timing("fast", settings, pdk, work), "min")
    return setup, hold, drc + antennas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default SIGNOFF_DIR, else a new temporary one)")
    parser.add_argument("--timing-only", action="store_true",
                        help="time and count an earlier flow run in the same work folder")
    args = parser.parse_args(argv)

    work = args.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow-")
    try:
        setup, hold, violations = run(work, args.timing_only)
    except (BenchError, OSError) as error:
        say(f"failed: {error}")
        return 1
    report("setup_slack_ns", setup)
    report("hold_slack_ns", hold)
    report("violations", violations)
    return 0


if __name__ == "__main__":
    sys.exit(main())

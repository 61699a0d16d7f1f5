#!/usr/bin/env python3
"""Controller flow"""

import json
import os
import re
import shutil
import subprocess
import time
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from pllbench import cores  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
BENCH = "flow"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
DESIGN = "ihp-sg13g2/pll_ctrl/base"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STAGE = re.compile(r"^Running \S+, stage (\w+)")
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
CHECKS = {"max": "setup", "min": "hold"}
VIOLATIONS = re.compile(r"violation type:", re.IGNORECASE)


class FlowError(RuntimeError):
    pass


def say(text):
    """Report progress without a name = value pair, which signoff would read as a figure."""
    print(f"{BENCH}: {text.replace('=', ' is ')}", flush=True)


def cpu_seconds():
    """CPU time of this process and of every tool it waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def tools():
    """The kit's flow, OpenROAD and Yosys, or a FlowError naming what is missing."""
    flow_home = os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no stock flow at {flow_home}: set FLOW_HOME")
    say(f"stock flow from {flow_home}")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return Path(flow_home)


def run_flow(flow_home, folder):
    """Run the stock flow from synthesis to the final report in its own folder."""
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "flow.log"
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "WORK_HOME=."]
    say(f"running the stock flow in {folder}, log in {log_path.name}")
    seen = set()
    started = time.monotonic()
    with open(log_path, "w") as log, cores.core():
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)

            # report each stage once, as the flow starts it
            match = STAGE.match(line)
            if match and match.group(1) not in seen:
                seen.add(match.group(1))
                say(f"stage {match.group(1)} after {time.monotonic() - started:.0f} s")
        if process.wait() != 0:
            raise FlowError(f"the stock flow exited with code {process.returncode}, see {log_path}")


def route_violations(folder):
    """Violations left by the detailed router, from its report and its metrics."""
    report = folder / "reports" / DESIGN / "5_route_drc.rpt"
    metrics = folder / "logs" / DESIGN / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"missing {metrics.name}")
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if not isinstance(data.get(key), int):
        raise FlowError(f"{metrics.name} has no whole {key}")
    listed = 0
    if report.is_file():
        listed = len(VIOLATIONS.findall(report.read_text()))
    if listed != data[key]:
        raise FlowError(f"the router's metrics give {data[key]} violations and its report lists {listed}")
    return data[key]


def corner_slack(flow_home, folder, corner):
    """Worst setup and hold slack of the routed layout at one corner, in its own OpenROAD session."""
    results = folder / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {name}")
    environment = dict(
        os.environ,
        FLOW_CORNER=corner,
        FLOW_LIBERTY=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / CORNERS[corner]),
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(SDC),
        FLOW_REPORTS=str(folder / "timing"),
    )
    (folder / "timing").mkdir(exist_ok=True)
    log_path = folder / "timing" / f"{corner}.log"
    say(f"timing the routed layout at {corner}, log in timing/{log_path.name}")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(TIMING)], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"OpenROAD exited with code {result.returncode} at {corner}, see {log_path}")
    return parse_slack(result.stdout.splitlines())


def parse_slack(lines):
    """Setup and hold slack in ns, each printed exactly once."""
    found = {}
    for line in lines:
        match = SLACK.match(line.strip())
        if match:
            check = CHECKS[match.group(1)]
            if check in found:
                raise FlowError(f"{check} slack printed twice")
            found[check] = float(match.group(2))
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"no {check} slack in the timing log")
        if abs(found[check]) > 1e6:
            raise FlowError(f"{check} slack is unbounded: no path was timed")
    return found


def main():
    status = 0
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    try:
        flow_home = tools()
        run_flow(flow_home, folder)
        violations = route_violations(folder)
        slack = {corner: corner_slack(flow_home, folder, corner) for corner in CORNERS}
        say("figures from the routed layout, with parasitics extracted by OpenRCX")
        print(f"route_violations = {violations}", flush=True)
        for corner in CORNERS:
            print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}", flush=True)
            print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}", flush=True)
    except (FlowError, OSError, ValueError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr, flush=True)
        status = 1
    print(f"cpu_s = {cpu_seconds():.3g}", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()

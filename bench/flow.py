#!/usr/bin/env python3
"""Flow bench: rutil_ctrl through the kit's stock OpenROAD flow (flow/run.sh), figures from the flow's own reports."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("asap7") / "rutil_ctrl" / "base"
CORNERS = ("slow", "fast")
TIMEOUT = 1800

# The flow's metrics; its times are in ps
ROUTE_METRICS = {
    "drc_errors": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
    "antenna_pins": "detailedroute__antenna__violating__pins",
}
FINISH_METRICS = {
    "setup_ps": "finish__timing__setup__ws",
    "hold_ps": "finish__timing__hold__ws",
    "area_um2": "finish__design__instance__area",
    "core_area_um2": "finish__design__core__area",
    "repair_buffers": "finish__design__instance__count__class:timing_repair_buffer",
}
POWER_CORNER = re.compile(r"Corner: (\w+)")
POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")


class FlowError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_metrics(path, keys):
    """{name: number} of the flow's metrics file for each name: key of keys; a missing file, key or number fails."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"report {path} is not JSON: {error}") from None
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise FlowError(f"report {path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"report {path}: {key} is not a number: {value!r}")
        figures[name] = value
    return figures


def read_power(path):
    """{corner: total power in W} from the report_power tables of the flow's final report, one table per corner."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("finish report_power")
    except ValueError:
        raise FlowError(f"report {path} has no report_power section") from None
    power, corner = {}, None
    for line in lines[start + 1:]:
        if line.startswith("=" * 10) and power:
            break
        match = POWER_CORNER.fullmatch(line.strip())
        if match:
            corner = match.group(1)
            continue
        match = POWER_TOTAL.match(line.strip())
        if match:
            if corner is None or corner in power:
                raise FlowError(f"report {path}: a power total without its own corner")
            try:
                power[corner] = float(match.group(4))
            except ValueError:
                raise FlowError(f"report {path}: total power {match.group(4)!r} is not a number") from None
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"report {path} has no power total at {', '.join(missing)}")
    return power


def figures(work):
    """The bench's figures from a finished flow under work, in the rows' units."""
    logs, reports = Path(work) / "logs" / STAGE, Path(work) / "reports" / STAGE
    route = read_metrics(logs / "5_2_route.json", ROUTE_METRICS)
    finish = read_metrics(logs / "6_report.json", FINISH_METRICS)
    power = read_power(reports / "6_finish.rpt")
    result = {
        "route_violations": route["drc_errors"] + route["antenna_nets"],
        "drc_errors": route["drc_errors"],
        "antenna_nets": route["antenna_nets"],
        "antenna_pins": route["antenna_pins"],
        "setup_slack_ns": finish["setup_ps"] / 1000,
        "hold_slack_ns": finish["hold_ps"] / 1000,
        "area_um2": finish["area_um2"],
        "core_area_um2": finish["core_area_um2"],
        "repair_buffers": finish["repair_buffers"],
    }
    for corner in CORNERS:
        result[f"power_{corner}_mw"] = 1e3 * power[corner]
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build")).resolve()
    work = folder / "flow"
    start = time.monotonic()
    environment = dict(os.environ, FLOW_WORK=str(work))
    with open(folder / "flow.log", "w") as output:
        try:
            done = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=environment, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
            status = done.returncode
        except subprocess.TimeoutExpired:
            status = None
    # not "flow: ...", which is the form of the bench's own failure line
    log(f"the flow took {time.monotonic() - start:.0f} s of wall time; log in {folder / 'flow.log'}")

    error = None
    if status is None:
        error = f"the flow ran over {TIMEOUT} s"
    elif status != 0:
        error = f"the flow exited with status {status}"
    else:
        try:
            for name, value in figures(work).items():
                print(f"{name} = {value:.6g}")
        except FlowError as failure:
            error = str(failure)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")
    if error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
STAGE = Path("ihp-sg13g2") / "tr_cal" / "base"


def fail(reason):
    print(f"flow: {reason}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def section(text, title, path):
    # The final report is a run of sections, each a banner line, a title, a rule and its body.
    match = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=\n=+\n|\Z)", text, re.S | re.M)
    if not match:
        fail(f"no section '{title}' in {path}")
    return match.group(1)


def number(pattern, text, what):
    values = re.findall(pattern, text, re.M)
    if not values:
        fail(f"no {what}")
    try:
        numbers = [float(v) for v in values]
    except ValueError:
        fail(f"unparsed {what}: {values}")
    if not all(math.isfinite(v) for v in numbers):
        fail(f"{what} is not a finite number: {values}")
    return numbers


def run_flow(work, period):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    # Every run starts from an empty work folder, so no report of an earlier run can be read.
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")), "--no-print-directory",
        f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
        "NUM_CORES=2", str(work / "logs" / STAGE / "6_report.log"),
    ]
    environment = dict(os.environ, CAL_CLOCK_PERIOD_NS=f"{period:g}")
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "a") as log:
        log.write(f"\nflow: wall {time.monotonic() - start:.1f} s, "
                  f"cpu {usage.ru_utime + usage.ru_stime:.1f} s, exit {result.returncode}\n")
    if result.returncode != 0:
        fail(f"the flow stopped with exit {result.returncode}; see {work / 'flow.log'}")


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE

    # SLACK
    # OpenSTA reports the worst path over both corners when no corner is named.
    final = reports / "6_finish.rpt"
    text = read(final)
    setup = number(r"^worst slack max (\S+)", section(text, "report_worst_slack", final), "setup slack")
    hold = number(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)",
                  section(text, "report_checks -path_delay min", final), "hold slack")
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        fail(f"unreadable final metrics: {error}")
    for key, values in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if not isinstance(metrics.get(key), (int, float)):
            fail(f"no {key} in the final metrics")
        if abs(metrics[key] - min(values)) > 0.01:
            fail(f"{key} = {metrics[key]} disagrees with the final report ({min(values)})")

    # ROUTE
    # The router's last line of progress gives the count, and its report lists each violation left.
    route_log = read(logs / "5_2_route.log")
    counts = number(r"Number of violations = (\d+)", route_log, "violation count in the router's log")
    listed = read(reports / "5_route_drc.rpt").count("violation type:")
    if int(counts[-1]) != listed:
        fail(f"the router's log ends on {int(counts[-1])} violations and its report lists {listed}")
    return min(setup), min(hold), listed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, default=1000.0, help="clock period in ns")
    parser.add_argument("--work", type=Path, help="work folder (default: SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        work = ROOT / "build" / "flow"

    run_flow(work, args.period)
    setup, hold, violations = figures(work)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "test_mode" / "base"
CORNERS = ("slow", "fast")
SECTIONS = ("setup", "hold", "checks", "end")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(RuntimeError):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def split_sections(text, corner):
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"timing report does not start with 'corner {corner}'")
    sections = {}
    current = None
    for line in lines[1:]:
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise ReportError(f"timing report has two '{current}' sections")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif not line.startswith("liberty "):
            raise ReportError(f"unexpected line before the first section: {line.strip()!r}")
    if tuple(sections) != SECTIONS:
        raise ReportError(f"timing report sections are {list(sections)}, not {list(SECTIONS)}")
    return sections


def worst_slack(lines, check):
    slacks = []
    groups = 0
    for line in lines:
        if line.startswith("Path Group:"):
            groups += 1
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"unreadable {check} slack line: {line.strip()!r}")
        value = float(match.group(1))
        violated = match.group(2) == "VIOLATED"
        if violated != (value < 0):
            # a violation smaller than the report's last digit reads as zero
            raise ReportError(f"{check} slack {match.group(1)} is marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"no {check} path in the timing report")
    if len(slacks) != groups:
        raise ReportError(f"{len(slacks)} {check} slacks for {groups} path groups")
    return min(slacks)


def corner_slacks(text, corner):
    sections = split_sections(text, corner)
    # check_setup -verbose prints nothing for a fully constrained design
    checks = [line.strip() for line in sections["checks"] if line.strip()]
    if checks:
        raise ReportError(f"constraint check at the {corner} corner: {checks[0]}")
    return worst_slack(sections["setup"], "setup"), worst_slack(sections["hold"], "hold")


def route_violations(text):
    count = None
    routed = False
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise ReportError(f"unreadable violation line: {line.strip()!r}")
            count = int(match.group(1))
            routed = False
        elif line.strip() == ROUTED:
            routed = True
    if count is None:
        raise ReportError("no violation count in the detailed routing log")
    if not routed:
        raise ReportError("detailed routing did not complete after its last violation count")
    return count


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    values = {}
    for corner in CORNERS:
        setup, hold = corner_slacks(read_report(reports / f"6_timing_{corner}.rpt"), corner)
        values[f"setup_slack_{corner}_ns"] = f"{setup:.3f}"
        values[f"hold_slack_{corner}_ns"] = f"{hold:.3f}"
    values["route_violations"] = str(route_violations(read_report(logs / "5_2_route.log")))
    return values


def run_flow(work, log):
    environment = dict(os.environ, FLOW_WORK=str(work))
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise ReportError(f"{name} is not set")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(FLOW_SCRIPT)], cwd=ROOT, env=environment, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"flow exited with {done.returncode}, log in {log}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)

    try:
        if not args.reports_only:
            # the flow's own output stays out of stdout, which carries the figures
            folder = Path(os.environ.get("SIGNOFF_DIR", args.work.parent))
            run_flow(args.work, folder / "logic_flow.log")
        values = figures(args.work)
    except ReportError as error:
        print(f"error: {error}")
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

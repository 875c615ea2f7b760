"""Progress of a long transient, from the cycle counts that its deck appends to progress.txt.

Run beside `signoff sim`, which prints a bench's figures only when it ends: it waits for the run
folder's progress file, prints each new count with the time taken and an estimate of the time
left, and ends with the last cycle or when the process given by --parent has ended.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

LINE = re.compile(r"^cycle (\d+) of (\d+)$")


class ProgressError(RuntimeError):
    pass


def parse(text):
    """(cycles done, cycles in all) of each line; a line of another form raises."""
    counts = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise ProgressError(f"not a progress line: {line!r}")
        done, total = int(match[1]), int(match[2])
        if not 0 < done <= total or (counts and (total != counts[-1][1] or done <= counts[-1][0])):
            raise ProgressError(f"progress out of order: {line!r}")
        counts.append((done, total))
    return counts


def minutes_left(done, total, elapsed_s):
    """Time left at the mean rate so far, in minutes."""
    return elapsed_s * (total - done) / done / 60


def report(name, done, total, elapsed_s):
    head = f"{name}: cycle {done} of {total} after {elapsed_s / 60:.1f} min"
    if done == total:
        return f"{head}, transient done"
    return f"{head}, about {minutes_left(done, total, elapsed_s):.0f} min left"


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def watch(path, name, parent, poll_s):
    start = time.monotonic()
    shown = 0
    while parent is None or alive(parent):
        if path.exists():
            counts = parse(path.read_text())
            for done, total in counts[shown:]:
                print(report(name, done, total, time.monotonic() - start), flush=True)
            shown = len(counts)
            if counts and counts[-1][0] == counts[-1][1]:
                return 0
        time.sleep(poll_s)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the bench's run folder")
    parser.add_argument("--name", default="transient")
    parser.add_argument("--parent", type=int, help="stop when this process has ended")
    parser.add_argument("--poll", type=float, default=10.0, help="seconds between reads")
    args = parser.parse_args()
    try:
        return watch(args.folder / "progress.txt", args.name, args.parent, args.poll)
    except ProgressError as error:
        print(f"progress: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

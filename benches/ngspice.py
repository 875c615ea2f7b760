"""ngspice runs of the command benches, with the signoff header and netlist in front of each deck."""

import os
import re
import subprocess
from pathlib import Path

FS = 13e6
# CPU priority of a bench's ngspice run, as a nice increment: the whole modulator's transients and
# the test mode's chains of transients are the longest runs of a signoff run and set its wall time,
# so they run at the normal priority and every shorter run yields to them when the cores are
# oversubscribed
FOREGROUND = 0
BACKGROUND = 10


class BenchError(RuntimeError):
    pass


def ngspice(folder, name, body, nice=BACKGROUND):
    deck = folder / f"{name}.sp"
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck.write_text(f"* {name}\n{header}\n{netlist}\n{body}\n.end\n")
    try:
        done = subprocess.run(["nice", "-n", str(nice), "ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't start ngspice for {name}: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or done.returncode}")
    return log


def value(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise BenchError(f"no value of {name} in the log") from None

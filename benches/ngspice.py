"""ngspice runs of the command benches, with the signoff header and netlist in front of each deck."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

FS = 13e6

# ngspice's transient progress in batch mode, written over one line with carriage returns
PROGRESS = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


class BenchError(RuntimeError):
    pass


class Progress:
    """Prints the cycles done and an estimate of the time left, from ngspice's reference values."""

    def __init__(self, name, stop_s, every_s=60.0, stream=sys.stderr):
        self.name, self.stop_s, self.every_s, self.stream = name, stop_s, every_s, stream
        self.start = time.monotonic()
        self.shown = self.start

    def __call__(self, simulated_s):
        now = time.monotonic()
        if now - self.shown < self.every_s or simulated_s <= 0:
            return
        self.shown = now
        left = (now - self.start) * (self.stop_s / simulated_s - 1)
        print(f"{self.name}: {simulated_s * FS:.0f} of {self.stop_s * FS:.0f} cycles, "
              f"about {left / 60:.0f} min left", file=self.stream, flush=True)


def ngspice(folder, name, body, progress=None):
    deck = folder / f"{name}.sp"
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck.write_text(f"* {name}\n{header}\n{netlist}\n{body}\n.end\n")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"can't start ngspice for {name}: {error}") from None
    pieces = []
    for piece in process.stdout:
        pieces.append(piece)
        if progress is not None:
            for match in PROGRESS.finditer(piece):
                progress(float(match[1]))
    returncode = process.wait()
    log = "".join(piece for piece in pieces if not PROGRESS.fullmatch(piece.strip()))
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", line)]
    if returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or returncode}")
    return log


def value(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise BenchError(f"no value of {name} in the log") from None

"""Diagnostic run of the modulator transient, outside CI.

`prepare` writes a copy of the modulator deck under build/diag that also saves the comparator
inputs, the SR latches and dout at every timepoint, with trapezoidal integration, Gear's method or
a 0.1 ns step limit in place of the deck's ts/20, and a configuration that adds it to the project's as the bench
modulator_diag. Run as that bench's post script, it prints the modulator's figures and the count
of decisions that reached latch_q or dout with a sign other than that of y2 at the clock edge.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.decisions import check_decisions  # noqa: E402
from measure.edges import read_wrdata  # noqa: E402
from benches.modulator_post import SETTLE  # noqa: E402
from measure.spectrum import FS, MeasurementError  # noqa: E402

FOLDER = ROOT / "build" / "diag"
VECTORS = "v(clk_in) v(y2i) v(y2q) v(xdut.xquant_i.latch_q) v(xdut.xquant_q.latch_q) v(dout_i) v(dout_q)"


def prepare(method):
    deck = (ROOT / "benches" / "modulator.sp").read_text()
    deck = deck.replace(".include ../cells/modulator.spice", f".include {ROOT}/cells/modulator.spice")
    extra = {"trap": "", "gear": ".option method=gear\n", "maxstep": ""}[method]
    if method == "maxstep":
        deck = re.sub(r"(?m)^\.tran \{ts\} \{cycles\*ts\+ts/4\} 0 \{ts/20\}$", ".tran {ts} {cycles*ts+ts/4} 0 0.1n", deck)
        if "0 0.1n" not in deck:
            raise SystemExit("the deck's .tran line is not the one expected")
    deck = deck.replace(".option klu", f".option klu\n{extra}.save v(xdut.xquant_i.latch_q) v(xdut.xquant_q.latch_q)")
    deck = deck.replace("\nlinearize", f"\nwrdata diag.txt {VECTORS}\nlinearize", 1)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "modulator_diag.sp").write_text(deck)
    (FOLDER / "diag.toml").write_text(
        'include = "signoff/quadrature_modulator.toml"\n\n'
        "[[bench]]\n"
        'name = "modulator_diag"\n'
        'deck = "build/diag/modulator_diag.sp"\n'
        'post = "python3 benches/modulator_diag.py"\n'
        "minutes = 110\n")
    print(f"wrote {FOLDER / 'modulator_diag.sp'} ({method}) and {FOLDER / 'diag.toml'}")


def post(folder, vdd):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "modulator_post.py"), "--folder", str(folder),
                           "--vdd", str(vdd)], capture_output=True, text=True)
    print(done.stdout, end="")
    time, values = read_wrdata(folder / "diag.txt", 7)
    clock, y2i, y2q, latch_i, latch_q, dout_i, dout_q = values
    for name, y2, latch, dout in (("i", y2i, latch_i, dout_i), ("q", y2q, latch_q, dout_q)):
        check = check_decisions(time, clock, y2, latch, dout, vdd, start_time=SETTLE / FS)
        print(f"decisions_{name} = {check.edges}")
        print(f"latch_errors_{name} = {check.latch_errors}")
        print(f"dout_errors_{name} = {check.dout_errors}")
        print(f"worst_error_input_mv_{name} = {check.worst_error_input * 1e3:.3f}")
    return done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("action", nargs="?", choices=["prepare", "post"], default="post")
    parser.add_argument("--method", choices=["trap", "gear", "maxstep"], default="gear")
    args = parser.parse_args()
    if args.action == "prepare":
        prepare(args.method)
        return 0
    try:
        return post(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ.get("SIGNOFF_VDD", "1.8")))
    except MeasurementError as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Whole transistor modulator over 2340 cycles, and the loop model over the same record.

The transient is the deck benches/modulator.sp. Its figures are those of the bit streams and the
DAC drive edges (benches/modulator_post.py) and the deck's own measures of power and swing. The
loop model then runs with this corner's block parameters (benches/model.py), over the same tone,
level and record, 16 times from different starting states and without noise, because the
transistor transient is noiseless. Both records' in-band SNR comes from the shaped-noise fit about
the model's NTF zeros, and snr_agreement_db is the transistor's figure less the mean of the
model's 16, as a magnitude. Run by signoff as a command bench: it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop_filter  # noqa: E402
from benches.model import corner_loop  # noqa: E402
from benches.modulator_post import RECORD, SETTLE, TONE_HZ, transient_figures  # noqa: E402
from benches.ngspice import FOREGROUND, BenchError, ngspice, value  # noqa: E402
from measure.spectrum import MeasurementError, shaped_noise_estimate  # noqa: E402
from model.ctsd import FS, ntf_zeros, run, tone  # noqa: E402

DECK = ROOT / "benches" / "modulator.sp"
MEASURES = ("power_mw", "swing_y1_v", "swing_y2_v")
MODEL_RUNS = 16
MODEL_SEED = 2600
AMPLITUDE = 0.5
CYCLES = 2340
PROGRESS_CYCLES = 130
PROGRESS_FILE = "progress.txt"


def progress_run(cycles=CYCLES, step=PROGRESS_CYCLES):
    """The control block's run, paused every step cycles to append the cycle count to PROGRESS_FILE.

    Each pause falls on a rising clock edge, where the clock source already holds a breakpoint, and
    ngspice resumes from the paused state; a pause still moves the next one or two steps.
    """
    ts = 1 / FS
    lines = []
    for number, cycle in enumerate(range(step, cycles, step)):
        lines.append(f"stop when time > {cycle * ts!r}")
        lines.append("run" if number == 0 else "resume")
        lines.append(f'echo "cycle {cycle} of {cycles}" >> {PROGRESS_FILE}')
        lines.append("delete all")
    lines.append("resume")
    lines.append(f'echo "cycle {cycles} of {cycles}" >> {PROGRESS_FILE}')
    return lines


def transient_body(control=()):
    """The deck without its title and end lines, with the top level included from the project, and
    the control lines given run after the whole transient, beside the deck's own measures."""
    lines = DECK.read_text().splitlines()[1:]
    if not any(line.startswith(".param") and f"cycles={CYCLES}" in line for line in lines):
        raise BenchError(f"{DECK} no longer runs {CYCLES} cycles")
    if f".csparam record_from={{{SETTLE}*ts}}" not in lines:
        raise BenchError(f"{DECK} no longer measures from cycle {SETTLE}, where the record starts")
    # ngspice evaluates .meas lines when a run first pauses, on the cycles simulated until then
    if any(line.lower().startswith(".meas") for line in lines):
        raise BenchError(f"{DECK} has a .meas line, which the progress run's first pause would evaluate")
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if line.strip() == "run":
            body.extend(progress_run())
            body.extend(control)
            continue
        if line.startswith(".include") and "modulator.spice" in line:
            line = f'.include "{ROOT}/cells/modulator.spice"'
        body.append(line)
    if not any(line.startswith(".include") for line in body):
        raise BenchError(f"{DECK} no longer includes the top level")
    if "resume" not in body:
        raise BenchError(f"{DECK} has no run line in its control block")
    return "\n".join(body)


def measured(log):
    """The deck's power and swings, each of which must be positive: a measure over an empty window
    reads zero."""
    measures = {name: value(log, name) for name in MEASURES}
    empty = [name for name, figure in measures.items() if not figure > 0]
    if empty:
        raise BenchError(f"no positive value of {', '.join(empty)} in the log")
    return measures


def model_estimates(loop, zeros_hz):
    rng = np.random.default_rng(MODEL_SEED)
    size = len(loop.state_space()[1])
    estimates = []
    for _ in range(MODEL_RUNS):
        start = 0.1 * (rng.standard_normal(size) + 1j * rng.standard_normal(size))
        bits = run(loop, tone(AMPLITUDE, TONE_HZ), SETTLE + RECORD, start_state=start)
        estimates.append(shaped_noise_estimate(bits[SETTLE:], TONE_HZ, zeros_hz)[0])
    return np.array(estimates)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    (folder / PROGRESS_FILE).unlink(missing_ok=True)
    try:
        # the transient starts first, since it sets the bench's run time, and the loop is fitted beside it
        with ThreadPoolExecutor(max_workers=1) as pool:
            transient = pool.submit(ngspice, folder, "modulator", transient_body(), nice=FOREGROUND)
            fitted, _, _ = corner_loop(folder, vdd)
            log = transient.result()
        loop_filter.check(fitted)
        zeros_hz = np.sort(np.angle(ntf_zeros(fitted.loop)) / (2 * np.pi) * FS)

        measures = measured(log)
        record, figures = transient_figures(folder, vdd)
        transistor = shaped_noise_estimate(record, TONE_HZ, zeros_hz)[0]
        model = model_estimates(fitted.loop, zeros_hz)
    except (BenchError, MeasurementError) as error:
        print(f"error: {error}")
        return 1
    for name, figure in figures.items():
        print(f"{name} = {figure}")
    for name, figure in measures.items():
        print(f"{name} = {figure:.4g}")
    print(f"ntf_zero_low_khz = {zeros_hz[0] / 1e3:.1f}")
    print(f"ntf_zero_high_khz = {zeros_hz[1] / 1e3:.1f}")
    print(f"snr_transistor_db = {transistor:.2f}")
    print(f"snr_model_db = {model.mean():.2f}")
    print(f"snr_model_sd_db = {model.std():.2f}")
    print(f"snr_agreement_db = {abs(transistor - model.mean()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

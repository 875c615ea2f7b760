"""Loop coefficients of the modulator over the RC and excess-delay grid.

Maps second-order NTFs to CT coefficients by the impulse-invariant transform with the excess loop
delay, adds the starting point of the design review, simulates each candidate over RC 0.73 to 1.33
and delay 0.08 to 0.17 Ts with and without the compensation resistors R_S1, and picks the one with
the best worst-case ideal peak SQNR that keeps both integrators within their swing budgets.
Prints the grid's worst figures and the element values for the cells.
"""

import argparse
import concurrent.futures
import dataclasses
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spectrum import tone_figures  # noqa: E402
from model.ctsd import FS, IF_HZ, TS, Loop, map_ntf, simulate, target_ntf, tone  # noqa: E402

RC_GRID = (0.73, 0.87, 1.0, 1.16, 1.33)
DELAY_GRID = (0.08, 0.12, 0.17)
LEVELS_DBFS = (-12.0, -6.0, -3.0, -1.5)
SWING_LEVEL_DBFS = -3.0
SWING_Y1 = 0.7
SWING_Y2 = 0.8
TONE_HZ = 150e3
SETTLE = 520
RECORD = 8320
NOMINAL_DELAY = 0.12

C1 = 0.71e-12
C2 = 0.5e-12


@dataclasses.dataclass
class GridPoint:
    rc: float
    delay: float
    peak_sqnr_db: float
    swing_y1: float
    swing_y2: float


def run_point(loop, rc, delay):
    sqnr, swings = [], (0.0, 0.0)
    for level in LEVELS_DBFS:
        point = loop.scaled(rc=rc, delay=delay * TS)
        bits, y1, y2 = simulate(point, tone(10 ** (level / 20), TONE_HZ), SETTLE + RECORD)
        bounded = np.all(np.abs(y2) < 50)
        sqnr.append(tone_figures(bits[SETTLE:], TONE_HZ).sndr_db if bounded else -np.inf)
        if level == SWING_LEVEL_DBFS:
            peak = lambda values: float(max(np.abs(values.real).max(), np.abs(values.imag).max()))
            swings = (peak(y1[SETTLE:]), peak(y2[SETTLE:]))
    return GridPoint(rc, delay, float(max(sqnr)), *swings)


def sweep(loop, jobs):
    points = [(rc, delay) for rc in RC_GRID for delay in DELAY_GRID]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(run_point, [loop] * len(points), *zip(*points)))


def worst(grid):
    return (min(point.peak_sqnr_db for point in grid), max(point.swing_y1 for point in grid),
            max(point.swing_y2 for point in grid))


def candidates():
    found = {"review start": Loop(a1=0.35 / TS, a2=0.24 / TS, k1=0.71, kd=0.03)}
    for h_inf in (1.2, 1.3, 1.4):
        zeros, poles = target_ntf(h_inf)
        mapped, error = map_ntf(zeros, poles, NOMINAL_DELAY * TS, a1_ts=0.35)
        found[f"NTF Hinf {h_inf} (fit error {error:.3f})"] = mapped
    return found


def swing_scaled(loop, y1, y2, margin=0.95):
    """Rescale the integrators for their swing budgets. A 1-bit quantizer ignores the scale of Y2,
    and a1 against a2 and k1 only moves Y1, so the noise shaping is unchanged."""
    s1 = margin * SWING_Y1 / y1
    s2 = margin * SWING_Y2 / y2
    return loop.scaled(a1=loop.a1 * s1, a2=loop.a2 / s1 * s2, k1=loop.k1 / s1 * s2, kd=loop.kd * s2)


def elements(loop):
    r_in = 1 / (loop.a1 * C1)
    r2 = 1 / (loop.a2 * C2)
    r_c1 = 1 / (loop.wc * C1)
    r_c2 = 1 / (loop.wc * C2)
    return {
        "R_in = R_dac": f"{r_in / 1e3:.0f} kohm",
        "C1": f"{C1 * 1e12:.2f} pF",
        "R_C1": f"{r_c1 / 1e6:.2f} Mohm",
        "R2": f"{r2 / 1e3:.0f} kohm",
        "C2": f"{C2 * 1e12:.2f} pF",
        "Ck1 = k1 C2": f"{loop.k1 * C2 * 1e15:.0f} fF",
        "Cd = kd C2": f"{loop.kd * C2 * 1e15:.1f} fF",
        "R_C2": f"{r_c2 / 1e6:.2f} Mohm",
        "R_S1 = R_C2 / k1": f"{r_c2 / loop.k1 / 1e6:.2f} Mohm",
    }


def report(name, loop, low, y1, y2):
    print(f"{name:42s} {'yes' if loop.compensated else 'no':>4s} {loop.a1 * TS:6.3f} {loop.a2 * TS:6.3f} {loop.k1:6.3f} "
          f"{loop.kd:6.3f} {low:8.1f}  {y1:7.2f} {y2:7.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    print(f"fs {FS / 1e6:g} MHz, IF {IF_HZ / 1e3:g} kHz, tone {TONE_HZ / 1e3:g} kHz, record {RECORD} after {SETTLE}")
    print(f"grid: RC {RC_GRID}, delay {DELAY_GRID} Ts, peak over {LEVELS_DBFS} dBFS, swing at {SWING_LEVEL_DBFS} dBFS")
    print()
    print(f"{'candidate':42s} {'R_S1':>4s} {'a1Ts':>6s} {'a2Ts':>6s} {'k1':>6s} {'kd':>6s} {'SQNR min':>9s} {'Y1 max':>7s} {'Y2 max':>7s}")
    best = None
    for name, loop in candidates().items():
        for compensated in (True, False):
            trial = loop.scaled(compensated=compensated)
            low, y1, y2 = worst(sweep(trial, args.jobs))
            report(name, trial, low, y1, y2)
            if compensated:
                trial = swing_scaled(trial, y1, y2)
                low, y1, y2 = worst(sweep(trial, args.jobs))
                report(name + ", scaled", trial, low, y1, y2)
                if y1 <= SWING_Y1 and y2 <= SWING_Y2 and (best is None or low > best[1]):
                    best = (name + ", scaled", low, trial)
    print()
    if best is None:
        print("no candidate keeps both integrators within their swing budgets")
        return 1
    name, low, loop = best
    print(f"chosen: {name}, worst ideal peak SQNR {low:.1f} dB over the grid")
    for key, value in elements(loop).items():
        print(f"  {key:18s} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

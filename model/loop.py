"""Loop coefficients of the modulator over the RC and excess-delay grid.

Second-order NTFs with their zeros split about the IF are mapped to CT coefficients at the nominal
excess delay, simulated over the grid with and without R_S1, and scaled for the swing budgets at
the true peak between clock edges. The candidate with the best worst-case ideal peak SQNR is
printed with its NTF zeros. It is then run at the residual RC products that the trim leaves, once
with Cd fixed and once with Cd on the trim code's two largest bits, and printed with the element
values for the cells, the trim banks and the resistors' thermal noise.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spectrum import tone_figures  # noqa: E402
from model.ctsd import (FS, IF_HZ, SPLIT_HZ, TS, Loop, between_edges, map_ntf, ntf, ntf_zeros,  # noqa: E402
                        peak_swing, simulate, target_ntf, tone)

RC_GRID = (0.73, 0.87, 1.0, 1.16, 1.33)
DELAY_GRID = (0.45, 0.51, 0.57)
NOMINAL_DELAY = 0.513
LEVELS_DBFS = (-12.0, -6.0, -4.5, -3.0, -1.5)
H_INF = (1.3, 1.4, 1.5, 1.6)
SWING_LEVEL_DBFS = -3.0
SWING_Y1 = 0.7
SWING_Y2 = 0.8
SWING_MARGIN = 0.97
SUBSTEPS = 16
TONE_HZ = 150e3
SETTLE = 520
RECORD = 4160
RECORDS = 3
UNBOUNDED = 50.0

RESIDUAL_GRID = (0.95, 1.0, 1.05)
UNTRIMMED_RANGE = (0.70, 1.36)
UNTRIMMED_STEP = 0.01
TRIM_UNITS = 45
TRIM_FIXED = 33
TRIM_BITS = 5
POWER_UP_CODE = 12
CD_OPTIONS = {"Cd fixed": None, "Cd on trim[4:3]": 0b11000}
CD_COST_DB = 1.0

# elements at the power-up code
C1 = 0.986e-12
C2 = 0.4e-12
R_ARM = 720e3
OHM_PER_UM = 995.0
HEAD_OHM = 964.0
WIDTH_UM = 0.35

BAND_HZ = 200e3
TEMPERATURE = 300.15
BOLTZMANN = 1.380649e-23
NOISE_BUDGET_DBFS = -82.0


@dataclasses.dataclass
class GridPoint:
    rc: float
    delay: float
    peak_sqnr_db: float
    swing_y1: float
    swing_y2: float
    edge_y1: float
    edge_y2: float


def record_sqnr(bits):
    values = [tone_figures(bits[SETTLE + k * RECORD:SETTLE + (k + 1) * RECORD], TONE_HZ).sndr_db for k in range(RECORDS)]
    return float(np.mean(values))


def run_point(loop, rc, delay):
    point = loop.scaled(rc=rc, delay=delay * TS)
    length = SETTLE + RECORDS * RECORD
    sqnr, swings = [], (np.nan,) * 4
    for level in LEVELS_DBFS:
        source = tone(10 ** (level / 20), TONE_HZ)
        if level == SWING_LEVEL_DBFS:
            bits, y1, y2 = between_edges(point, source, length, SUBSTEPS)
            y1, y2 = y1[SETTLE:], y2[SETTLE:]
            swings = (peak_swing(y1), peak_swing(y2), peak_swing(y1[:, 0]), peak_swing(y2[:, 0]))
        else:
            bits, _, y2 = simulate(point, source, length)
        bounded = np.all(np.abs(y2) < UNBOUNDED)
        sqnr.append(record_sqnr(bits) if bounded else -np.inf)
    return GridPoint(rc, delay, float(max(sqnr)), *swings)


def sweep(loop, pool):
    points = [(rc, delay) for rc in RC_GRID for delay in DELAY_GRID]
    return list(pool.map(run_point, [loop] * len(points), *zip(*points)))


def sweep_trimmed(loop, pool, codes):
    """{option: {code: [GridPoint]}} over the residual RC and delay grid, with kd at each code."""
    runs = [(option, code, rho, delay) for option in CD_OPTIONS for code in codes for rho in RESIDUAL_GRID for delay in DELAY_GRID]
    loops = [loop.scaled(kd=trimmed_kd(loop.kd, code, CD_OPTIONS[option])) for option, code, _, _ in runs]
    points = pool.map(run_point, loops, [run[2] for run in runs], [run[3] for run in runs])
    grid = {option: {code: [] for code in codes} for option in CD_OPTIONS}
    for (option, code, _, _), point in zip(runs, points):
        grid[option][code].append(point)
    return grid


def worst(grid):
    return (min(point.peak_sqnr_db for point in grid), max(point.swing_y1 for point in grid),
            max(point.swing_y2 for point in grid))


def candidates():
    found = {"unsplit start": (Loop(a1=0.266 / TS, a2=0.193 / TS, k1=0.647, kd=0.090, g=0.0, delay=NOMINAL_DELAY * TS), 0.0)}
    for h_inf in H_INF:
        zeros, poles = target_ntf(h_inf, SPLIT_HZ / FS)
        found[f"split, Hinf {h_inf}"] = map_ntf(zeros, poles, NOMINAL_DELAY * TS, a1_ts=0.3)
    return found


def swing_scaled(loop, y1, y2, margin=SWING_MARGIN):
    """Rescale the integrators for their swing budgets. A 1-bit quantizer ignores the scale of Y2,
    and a1 against a2 and k1 only moves Y1, so the noise shaping is unchanged. g carries Y2 back
    into the first integrator, so it follows Y1's scale over Y2's and g a2 and g k1 stay put."""
    s1 = margin * SWING_Y1 / y1
    s2 = margin * SWING_Y2 / y2
    return loop.scaled(a1=loop.a1 * s1, a2=loop.a2 / s1 * s2, k1=loop.k1 / s1 * s2, kd=loop.kd * s2, g=loop.g * s1 / s2)


def zero_offsets(loop):
    """The NTF zeros as (offset from the loop's own IF in Hz, radius), checked against |NTF| there."""
    zeros = ntf_zeros(loop)
    frequencies = np.angle(zeros) / (2 * np.pi) * FS
    depth = np.abs(ntf(loop, frequencies / FS))
    if np.any(depth > 0.01):
        raise RuntimeError(f"|NTF| at its own zeros is {depth.max():.3g}")
    centre = loop.rates[2] / (2 * np.pi)
    return [(float(f - centre), float(abs(z))) for f, z in zip(frequencies, zeros)]


def res_length(ohms):
    """res_high_po length at w = 0.35 um for a resistance."""
    return (ohms - HEAD_OHM) / OHM_PER_UM


def t_network(r_total, arm=1e6):
    """Shunt Rm between the p and n midpoints for two arms of arm each, with
    R_T = 2 arm + arm^2 / (Rm / 2). arm defaults to the 1 MΩ of the first T networks, which the loop
    model's tests still use, so the element table and the noise estimate pass R_ARM."""
    if r_total <= 2 * arm:
        raise ValueError(f"R_T = {r_total:.3g} ohm needs no T network with {arm:.3g} ohm arms")
    return 2 * arm**2 / (r_total - 2 * arm)


def elements(loop):
    r_in = 1 / (loop.a1 * C1)
    r_c1 = 1 / (loop.wc * C1)
    r_c2 = 1 / (loop.wc * C2)
    rows = [
        ("R_in = R_dac", r_in),
        ("R2", 1 / (loop.a2 * C2)),
        ("R_C1", r_c1),
        ("R_C2", r_c2),
        ("R_S1 = R_C2 / k1", r_c2 / loop.k1),
    ]
    capacitors = [("C1", C1), ("C2", C2), ("Ck1 = k1 C2", loop.k1 * C2), ("Cd = kd C2", loop.kd * C2)]
    if loop.g > 0:
        r_total = 1 / (loop.g * C1)
        rows += [("R_T,eff = 1 / (g C1)", r_total), ("Ra, each arm", R_ARM), ("Rm, midpoint to midpoint", t_network(r_total, R_ARM))]
    return rows, capacitors


def trim_code(rc):
    """Code that the trim sets for an untrimmed RC product, rounded and clamped as the test logic does."""
    if not rc > 0:
        raise ValueError(f"untrimmed RC product {rc} is not positive")
    code = math.floor(TRIM_UNITS / rc - TRIM_FIXED + 0.5)
    return min(max(code, 0), 2**TRIM_BITS - 1)


def trim_scale(code):
    """C1, C2 and Ck1 at a code over their values at the power-up code."""
    if not 0 <= code < 2**TRIM_BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2**TRIM_BITS - 1}")
    return (TRIM_FIXED + code) / TRIM_UNITS


def trimmed_kd(kd, code, cd_bits=None):
    """kd = Cd / C2 at a code for a loop whose kd is given at the power-up code. cd_bits is the mask
    of trim bits that Cd's own bank takes (its fixed part is TRIM_FIXED units), None for a fixed Cd."""
    cd_scale = 1.0 if cd_bits is None else (TRIM_FIXED + (code & cd_bits)) / TRIM_UNITS
    return kd * cd_scale / trim_scale(code)


def trim_codes(low=UNTRIMMED_RANGE[0], high=UNTRIMMED_RANGE[1], step=UNTRIMMED_STEP):
    """{code: (lowest, highest untrimmed RC)} over a grid of RC products from low to high."""
    spans = {}
    for rc in np.round(np.arange(low, high + step / 2, step), 6):
        code = trim_code(float(rc))
        first, last = spans.get(code, (rc, rc))
        spans[code] = (float(min(first, rc)), float(max(last, rc)))
    return dict(sorted(spans.items(), reverse=True))


def keeps_cd_fixed(fixed_db, bits_db, cost_db=CD_COST_DB):
    """True when a fixed Cd loses at most cost_db of worst peak SQNR against Cd on trim bits."""
    cost = bits_db - fixed_db
    if np.isnan(cost):
        raise ValueError(f"no decision from worst SQNR {fixed_db} dB (fixed) and {bits_db} dB (on bits)")
    return bool(cost <= cost_db)


def trim_bank(capacitance, bits=2**TRIM_BITS - 1):
    """Unit, fixed part and the capacitor of each bit, trim[0] first, of a bank whose unit is
    capacitance / TRIM_UNITS. A bit outside the mask bits gets 0."""
    unit = capacitance / TRIM_UNITS
    return unit, TRIM_FIXED * unit, [unit * 2**k if bits >> k & 1 else 0.0 for k in range(TRIM_BITS)]


def t_network_noise(arm, shunt):
    """Short-circuit noise current density (A^2/Hz over 4kT) that one side of the T network
    injects into its virtual ground, with the y2 end at AC ground. shunt is Rm / 2."""
    share = (1 / arm) / (2 / arm + 1 / shunt)
    return share**2 / arm + arm / (arm + 1 / (1 / arm + 1 / shunt)) ** 2 + share**2 / shunt


def thermal_noise(loop, temperature=TEMPERATURE, band=BAND_HZ, arm=R_ARM):
    """In-band input-referred thermal noise of the first integrator's resistors in dBFS.

    Full scale is the complex tone of 1.0 V differential peak on each path (power 1 V^2 over the
    complex record, as in the spectrum code). Each path's differential noise has the one-sided
    density S, of which half lies at positive and half at negative frequencies, so the complex
    band 0 to +band holds S band from the two paths together. Returns {source: dBFS}.
    """
    four_kt = 4 * BOLTZMANN * temperature
    r_in = 1 / (loop.a1 * C1)
    r_c1 = 1 / (loop.wc * C1)

    # both sides of a path, referred to the input through R_in
    density = {
        "R_in": 2 * four_kt * r_in,
        "R_dac": 2 * four_kt * r_in,
        "R_C1": 2 * four_kt / r_c1 * r_in**2,
    }
    if loop.g > 0:
        shunt = t_network(1 / (loop.g * C1), arm) / 2
        density["T network"] = 2 * four_kt * t_network_noise(arm, shunt) * r_in**2
    figures = {name: 10 * np.log10(value * band) for name, value in density.items()}
    figures["total"] = 10 * np.log10(sum(density.values()) * band)
    return figures


def show_candidate(name, loop, low, y1, y2):
    print(f"{name:30s} {'yes' if loop.compensated else 'no':>4s} {loop.a1 * TS:6.3f} {loop.a2 * TS:6.3f} {loop.k1:6.3f} "
          f"{loop.kd:6.3f} {loop.g * TS:8.5f} {low:8.1f} {y1:7.3f} {y2:7.3f}")


def show_grid(grid):
    print(f"  {'RC':>5s} {'delay':>6s} {'SQNR':>6s} {'Y1 peak':>8s} {'Y1 edge':>8s} {'y2 peak':>8s} {'y2 edge':>8s}")
    for point in grid:
        print(f"  {point.rc:5.2f} {point.delay:6.2f} {point.peak_sqnr_db:6.1f} {point.swing_y1:8.3f} {point.edge_y1:8.3f} "
              f"{point.swing_y2:8.3f} {point.edge_y2:8.3f}")


def show_zeros(loop):
    for rc in (RC_GRID[0], 1.0, RC_GRID[-1]):
        zeros = zero_offsets(loop.scaled(rc=rc))
        text = ", ".join(f"IF {offset / 1e3:+.2f} kHz (|z| {radius:.5f})" for offset, radius in zeros)
        print(f"  RC {rc:4.2f}: IF {IF_HZ / rc / 1e3:.1f} kHz, zeros at {text}")


def show_elements(loop):
    resistors, capacitors = elements(loop)
    print(f"  {'element':28s} {'value':>12s} {'res_high_po l (um)':>19s}")
    for name, ohms in resistors:
        # R_T,eff is what the T network stands for, not a drawn resistor
        length = "" if name.startswith("R_T") else f"{res_length(ohms):.1f}"
        print(f"  {name:28s} {ohms / 1e3:9.1f} kΩ {length:>19s}")
    for name, farads in capacitors:
        print(f"  {name:28s} {farads * 1e15:9.1f} fF")
    if loop.g > 0:
        print("  split-zero feedback, crossed on each path: y2_i_n into vg_i_p and y2_i_p into vg_i_n,")
        print("  y2_q_n into vg_q_p and y2_q_p into vg_q_n, each through one T arm, midpoint, second arm")
    else:
        print("  no split-zero feedback")


def show_trimmed(loop, grid, spans):
    names = list(CD_OPTIONS)
    print(f"  {'':25s}" + "".join(f" {name:>16s}" for name in names))
    print(f"  {'code':>4s} {'untrimmed RC':>13s} {'scale':>6s}" + "".join(f" {'kd':>9s} {'SQNR':>6s}" for _ in names))
    for code, (low, high) in spans.items():
        span = f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"
        line = f"  {code:4d} {span:>13s} {trim_scale(code):6.3f}"
        for name in names:
            kd = trimmed_kd(loop.kd, code, CD_OPTIONS[name])
            line += f" {kd:9.4f} {min(point.peak_sqnr_db for point in grid[name][code]):6.1f}"
        print(line)


def worst_trimmed(grid):
    """Worst peak SQNR of one option's trimmed grid with its code and point, and the largest swings."""
    code, point = min(((code, point) for code, points in grid.items() for point in points), key=lambda item: item[1].peak_sqnr_db)
    _, y1, y2 = worst([point for points in grid.values() for point in points])
    return point.peak_sqnr_db, code, point, y1, y2


def show_bank(loop, cd_bits):
    print(f"  {'capacitor':10s} {'unit':>6s} {'fixed':>7s}" + "".join(f" {f'trim[{k}]':>7s}" for k in range(TRIM_BITS)) + "  (fF)")
    banks = [("C1", C1, None), ("C2", C2, None), ("Ck1", loop.k1 * C2, None)]
    if cd_bits is not None:
        banks.append(("Cd", loop.kd * C2, cd_bits))
    for name, farads, bits in banks:
        unit, fixed, steps = trim_bank(farads) if bits is None else trim_bank(farads, bits)
        print(f"  {name:10s} {unit * 1e15:6.2f} {fixed * 1e15:7.1f}" + "".join(f" {step * 1e15:7.1f}" if step else f" {'-':>7s}" for step in steps))
    if cd_bits is None:
        print(f"  Cd fixed at {loop.kd * C2 * 1e15:.1f} fF")


def show_noise(loop):
    figures = thermal_noise(loop)
    print(f"  {TEMPERATURE - 273.15:.0f} °C, 0 to {BAND_HZ / 1e3:.0f} kHz, full scale 1 V^2 (complex tone of 1.0 V differential peak per path)")
    for name, value in figures.items():
        print(f"  {name:12s} {value:7.1f} dBFS")
    if "T network" in figures:
        without = 10 * np.log10(sum(10 ** (figures[name] / 10) for name in ("R_in", "R_dac", "R_C1")))
        print(f"  without the T network {without:.1f} dBFS, so the T network adds {figures['total'] - without:.2f} dB")
    room = 10 ** (NOISE_BUDGET_DBFS / 10) - 10 ** (figures["total"] / 10)
    room_text = f"{10 * np.log10(room):.1f} dBFS" if room > 0 else "none"
    print(f"  left for the OTAs within {NOISE_BUDGET_DBFS:.0f} dBFS: {room_text}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    start = time.time()

    print(f"fs {FS / 1e6:g} MHz, IF {IF_HZ / 1e3:g} kHz, zeros split by ±{SPLIT_HZ / 1e3:g} kHz, tone {TONE_HZ / 1e3:g} kHz")
    print(f"grid: RC {RC_GRID}, delay {DELAY_GRID} Ts, mapped at {NOMINAL_DELAY} Ts")
    print(f"peak SQNR over {LEVELS_DBFS} dBFS, each the mean of {RECORDS} records of {RECORD} after {SETTLE}")
    print(f"swing at {SWING_LEVEL_DBFS} dBFS, true peak on {SUBSTEPS} sub-steps a cycle, budgets Y1 {SWING_Y1} V, y2 {SWING_Y2} V")
    print()
    print(f"{'candidate':30s} {'R_S1':>4s} {'a1Ts':>6s} {'a2Ts':>6s} {'k1':>6s} {'kd':>6s} {'gTs':>8s} {'SQNR min':>8s} {'Y1 max':>7s} {'y2 max':>7s}")
    best = None
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for name, (loop, error) in candidates().items():
            low, y1, y2 = worst(sweep(loop, pool))
            show_candidate(f"{name} (fit {error:.1e})", loop, low, y1, y2)
            if not np.isfinite(low):
                continue
            scaled = swing_scaled(loop, y1, y2)
            grid = sweep(scaled, pool)
            low, y1, y2 = worst(grid)
            show_candidate(f"{name}, scaled", scaled, low, y1, y2)
            show_candidate(f"{name}, scaled", scaled.scaled(compensated=False), *worst(sweep(scaled.scaled(compensated=False), pool)))
            if y1 <= SWING_Y1 and y2 <= SWING_Y2 and (best is None or low > best[1]):
                best = (name, low, scaled, grid)
    print()
    if best is None:
        print("no candidate keeps both integrators within their swing budgets")
        return 1

    name, low, loop, grid = best
    print(f"chosen: {name}, scaled, worst ideal peak SQNR {low:.1f} dB over the grid (R_S1 in place)")
    print(f"  a1 Ts {loop.a1 * TS:.4f}, a2 Ts {loop.a2 * TS:.4f}, k1 {loop.k1:.4f}, kd {loop.kd:.4f}, g Ts {loop.g * TS:.5f}")
    show_grid(grid)
    print("NTF zeros of the sampled loop at the nominal delay")
    show_zeros(loop)

    # trimmed grid
    spans = trim_codes()
    print()
    print(f"trimmed grid: residual RC {RESIDUAL_GRID}, delay {DELAY_GRID} Ts, untrimmed RC {UNTRIMMED_RANGE[0]:.2f} to "
          f"{UNTRIMMED_RANGE[1]:.2f} in steps of {UNTRIMMED_STEP} (codes {min(spans)} to {max(spans)})")
    print(f"  C1, C2 and Ck1 are {TRIM_FIXED} + code units of C/{TRIM_UNITS}, code {POWER_UP_CODE} gives C, and kd = Cd/C2 follows the code")
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        trimmed = sweep_trimmed(loop, pool, list(spans))
    show_trimmed(loop, trimmed, spans)
    print("worst ideal peak SQNR over the trimmed grid")
    figures = {}
    for option, option_grid in trimmed.items():
        sqnr, code, point, y1, y2 = worst_trimmed(option_grid)
        figures[option] = sqnr
        print(f"  {option:16s} {sqnr:5.1f} dB at code {code}, residual RC {point.rc:.2f}, delay {point.delay:.2f} Ts "
              f"(Y1 max {y1:.3f} V, y2 max {y2:.3f} V)")
    fixed_db, bits_db = figures.values()
    cost = bits_db - fixed_db
    if keeps_cd_fixed(fixed_db, bits_db):
        cd_bits = None
        print(f"decision: Cd stays fixed, at a cost of {cost:.1f} dB against Cd on the two largest bits (limit {CD_COST_DB:.0f} dB)")
    else:
        cd_bits = CD_OPTIONS["Cd on trim[4:3]"]
        print(f"decision: Cd takes the two largest bits, because a fixed Cd costs {cost:.1f} dB (limit {CD_COST_DB:.0f} dB)")

    print()
    print("elements per path")
    show_elements(loop)
    print(f"trim banks per half-path, unit C/{TRIM_UNITS} of the value at code {POWER_UP_CODE}")
    show_bank(loop, cd_bits)
    print("thermal noise, input-referred")
    show_noise(loop)
    print(f"run time {time.time() - start:.0f} s with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

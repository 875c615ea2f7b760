"""Each block's shortest bench at crossings of process, supply, temperature and passives that the locked
corners leave out, with signoff's own verdict on each row. Run outside CI by `make crossed`.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the main configuration with the trimmed modulator bench, which runs outside CI
CONFIG = "benches/trimmed.toml"
BUILD = Path("build/crossed")

# the passives are typical at the two supply crossings, so that they cross supply against process
# alone; the slow and fast ends of the passives against the transistors are the first two
CORNERS = [
    {"name": "ss_hot_rc_low", "process": "ss", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_cold_rc_high", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low_vdd", "process": "ff", "vdd": 1.62, "temp": 125},
    {"name": "ss_cold_high_vdd", "process": "ss", "vdd": 1.98, "temp": -40},
]
BLOCK_BENCHES = ["ota_gain", "ota_loops", "quantizer", "bias_startup"]
# the test-mode bench runs four transients of its own, the trim among them, one after another
TEST_MODE_BENCH = "test_mode"
# the whole modulator, untrimmed and trimmed, only where the passives cross the transistors
MODULATOR_BENCHES = ["modulator", "modulator_trimmed"]
PASSIVE_CROSSINGS = [corner["name"] for corner in CORNERS if "res" in corner]
JOBS = 2


def corner_toml(corner):
    lines = ["[[corner]]"]
    for key, setting in corner.items():
        lines.append(f'{key} = "{setting}"' if isinstance(setting, str) else f"{key} = {setting}")
    return "\n".join(lines)


def write_config(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossed.toml"
    text = [f'include = "{CONFIG}"', 'name = "crossed"', ""]
    text += [corner_toml(corner) + "\n" for corner in CORNERS]
    path.write_text("\n".join(text))
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"signoff validate {path} failed:\n{done.stdout}{done.stderr}")
    return path


def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    found, pending = [], [config]
    while pending:
        data = tomllib.loads((ROOT / pending.pop()).read_text())
        found += data.get("spec", [])
        if "include" in data:
            pending += [data["include"]] if isinstance(data["include"], str) else list(data["include"])
    return found


def figures(output, bench, corner):
    """The figures of the summary line that signoff sim prints for a bench at a corner."""
    match = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", output)
    if not match:
        return {}
    values = {}
    for item in match[1].split(", "):
        name, _, text = item.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            values[name.strip()] = text.strip()
    return values


def verdicts(output):
    """signoff's own verdict on each row it judged, by row name."""
    return dict(re.findall(r"(?m)^row (\S+), (.+)$", output))


def simulate(config, bench, corner, folder):
    out = folder / corner / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (ROOT / folder / corner / f"{bench}.log").write_text(f"$ {' '.join(command)}\n{log}")
    return figures(log, bench, corner), verdicts(log)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{row['name']} {' and '.join(parts)}{unit}"


def table(results, judged_rows, benches, corners, spec_rows):
    """Markdown of every figure at every crossing, with the rows on it and signoff's verdict where it
    missed one; returns it and the misses."""
    lines = ["# Crossed corners", "",
             "| crossing | process | vdd (V) | temperature (°C) | res and cap |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner["name"] in corners:
            passives = corner.get("res", "typical")
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    misses = []
    for bench in benches:
        lines += ["", f"## {bench}", "",
                  "| figure | row | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        names = []
        for corner in corners:
            names += [name for name in results.get((bench, corner), {}) if name not in names]
        for corner in corners:
            if (bench, corner) not in results:
                continue
            if not results[bench, corner]:
                misses.append(f"{bench} at {corner}: no figures (see {BUILD / corner / bench}.log)")
        for name in names:
            judged = [row for row in spec_rows if row.get("figure") == f"{bench}.{name}"]
            cells = []
            for corner in corners:
                if (bench, corner) not in results:
                    cells.append("not run")
                    continue
                number = results[bench, corner].get(name)
                if number is None:
                    cells.append("none")
                    continue
                text = f"{number:.5g}" if isinstance(number, float) else str(number)
                said = judged_rows.get((bench, corner), {})
                failed = [row["name"] for row in judged
                          if row["name"] in said and not said[row["name"]].startswith("met")]
                if failed:
                    misses.append(f"{bench}.{name} = {text} at {corner} misses {', '.join(failed)}")
                    text = f"**{text} (misses)**"
                cells.append(text)
            row_text = "; ".join(limit_text(row) for row in judged) or ""
            lines.append(f"| {name} | {row_text} | " + " | ".join(cells) + " |")
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["none"]
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="this bench only (repeatable)")
    parser.add_argument("--corner", action="append", help="this crossing only (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="benches run at once")
    args = parser.parse_args()
    known = [corner["name"] for corner in CORNERS]
    corners = args.corner or known
    benches = args.bench or BLOCK_BENCHES + MODULATOR_BENCHES + [TEST_MODE_BENCH]
    unknown = [name for name in corners if name not in known]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}; the crossings are {', '.join(known)}")

    config = write_config(ROOT / BUILD)
    config = config.relative_to(ROOT)
    for corner in corners:
        (ROOT / BUILD / corner).mkdir(parents=True, exist_ok=True)

    # the longest runs first (the whole modulator, then the test mode), so that the block benches fill
    # the cores beside them; --jobs sets how many run at once
    order = [bench for bench in MODULATOR_BENCHES + [TEST_MODE_BENCH] if bench in benches]
    order += [bench for bench in benches if bench not in order]
    pairs = [(bench, corner) for bench in order for corner in corners
             if bench not in MODULATOR_BENCHES or corner in PASSIVE_CROSSINGS]
    results, judged = {}, {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for pair, (found, said) in zip(pairs, pool.map(lambda pair: simulate(config, *pair, BUILD), pairs)):
            results[pair], judged[pair] = found, said
            print(f"{pair[0]} at {pair[1]}: {len(found)} figures", flush=True)

    text, misses = table(results, judged, benches, corners, rows())
    (ROOT / BUILD / "table.md").write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

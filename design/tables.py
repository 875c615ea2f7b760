"""Build the gm/ID and delay tables of the kit's 1.8 V devices from ngspice sweeps.

Writes tables/gmid_<device>_<corner>.csv and tables/delay_<corner>.csv, which are generated files
(committed with this generator). Run with `make tables`.
"""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -40), "ff_hot": ("ff", 1.98, 125)}
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.3, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.3, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 10.0
VDS = 0.45
FIELDS = ["id", "gm", "gds", "cgg", "vth", "vdsat"]

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def run_ngspice(deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=900)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "Error" in log:
        bad = [line for line in log.splitlines() if "rror" in line][:3]
        raise RuntimeError(f"ngspice failed in {folder}: {bad}")
    return log


def gmid_deck(corner, device, kind, length):
    process, vdd, temp = CORNERS[corner]
    sign = 1 if kind == "n" else -1
    inst = f"m.xm1.msky130_fd_pr__{device}"
    saves = " ".join(f"@{inst}[{field}]" for field in FIELDS)
    columns = " ".join(f"@{inst}[{field}]" for field in FIELDS)
    return f"""* gm/ID sweep of {device} L={length} at {corner}
.lib {LIB} {process}
.temp {temp}
vg g 0 0
vd d 0 {sign * VDS}
xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length}
.control
save v(g) {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata sweep.txt v(g) {columns}
.endc
.end
"""


def gmid_table(corner, device, work):
    kind, lengths = DEVICES[device]
    sign = 1 if kind == "n" else -1
    rows = []
    for length in lengths:
        folder = work / f"{device}_{corner}_{length}"
        run_ngspice(gmid_deck(corner, device, kind, length), folder)
        data = np.loadtxt(folder / "sweep.txt")
        vgs = data[:, 1] * sign
        values = {field: data[:, 3 + 2 * index] for index, field in enumerate(FIELDS)}
        current = np.abs(values["id"])
        keep = current > 1e-10
        for index in np.flatnonzero(keep):
            i = np.abs(values["id"][index])
            rows.append({
                "l_um": length,
                "vgs": round(float(vgs[index]), 4),
                "id_per_w": float(i / WIDTH),
                "gm_id": float(np.abs(values["gm"][index]) / i),
                "ft_hz": float(np.abs(values["gm"][index]) / (2 * np.pi * abs(values["cgg"][index]))),
                "gds_id": float(np.abs(values["gds"][index]) / i),
                "vth": float(abs(values["vth"][index])),
                "vdsat": float(abs(values["vdsat"][index])),
            })
    path = ROOT / "tables" / f"gmid_{device}_{corner}.csv"
    write_csv(path, rows, f"gm/ID table of {device} at {corner}, W = {WIDTH} um, |Vds| = {VDS} V, Vsb = 0")
    return path


def delay_deck(corner):
    process, vdd, temp = CORNERS[corner]
    return f"""* inverter and flip-flop delays at {corner}
.lib {LIB} {process}
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 2n 50p 50p 10n 20n)
.subckt inv a y vdd wn=0.42 wp=1.0
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l=0.15 ad={{wp*0.29}} as={{wp*0.29}} pd={{2*wp+0.58}} ps={{2*wp+0.58}}
xn y a 0 0 sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15 ad={{wn*0.29}} as={{wn*0.29}} pd={{2*wn+0.58}} ps={{2*wn+0.58}}
.ends
.subckt tgate a y c cb vdd
xn a c y 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a cb y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
xs in a vdd inv
xu1 a b1 vdd inv
xl1a b1 l1a vdd inv
xl1b b1 l1b vdd inv
xl1c b1 l1c vdd inv
xl1d b1 l1d vdd inv
xu4 a b4 vdd inv
xl4a b4 l4a vdd inv
xl4b b4 l4b vdd inv
xl4c b4 l4c vdd inv
xl4d b4 l4d vdd inv
xl4e b4 l4e vdd inv
xl4f b4 l4f vdd inv
xl4g b4 l4g vdd inv
xl4h b4 l4h vdd inv
xl4i b4 l4i vdd inv
xl4j b4 l4j vdd inv
xl4k b4 l4k vdd inv
xl4l b4 l4l vdd inv
xl4m b4 l4m vdd inv
xl4n b4 l4n vdd inv
xl4o b4 l4o vdd inv
xl4p b4 l4p vdd inv
xu0 a b0 vdd inv
xcw b0 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vd dd 0 pulse(0 {{vdd}} 0 50p 50p 30n 60n)
vc ck 0 pulse(0 {{vdd}} 8n 50p 50p 10n 20n)
xcb ck ckb vdd inv
xm1 dd m1 ckb ck vdd tgate
xmi m1 m1b vdd inv
xmf m1b m1f vdd inv wn=0.42 wp=0.42
xm2 m1f m1 ck ckb vdd tgate
xs1 m1b s1 ck ckb vdd tgate
xsi s1 q vdd inv
xsf q s1f vdd inv wn=0.42 wp=0.42
xs2 s1f s1 ckb ck vdd tgate
xq q qb vdd inv
.control
tran 5p 22n
meas tran inv_fo4_rise_ps trig v(a) val={vdd/2} fall=1 targ v(b4) val={vdd/2} rise=1
meas tran inv_fo4_fall_ps trig v(a) val={vdd/2} rise=1 targ v(b4) val={vdd/2} fall=1
meas tran inv_fo1_rise_ps trig v(a) val={vdd/2} fall=1 targ v(b1) val={vdd/2} rise=1
meas tran inv_fo1_fall_ps trig v(a) val={vdd/2} rise=1 targ v(b1) val={vdd/2} fall=1
meas tran inv_200ff_rise_ps trig v(a) val={vdd/2} fall=1 targ v(b0) val={vdd/2} rise=1
meas tran inv_200ff_fall_ps trig v(a) val={vdd/2} rise=1 targ v(b0) val={vdd/2} fall=1
meas tran dff_clk_q_rise_ps trig v(ck) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.endc
.end
"""


def delay_table(corner, work):
    folder = work / f"delay_{corner}"
    log = run_ngspice(delay_deck(corner), folder)
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].endswith("_ps"):
            rows.append({"figure": words[0], "value_ps": round(float(words[2]) * 1e12, 1)})
    if len(rows) != 7:
        raise RuntimeError(f"delay table at {corner}: expected 7 measures, read {len(rows)}")
    path = ROOT / "tables" / f"delay_{corner}.csv"
    write_csv(path, rows, f"delays at {corner}: inverter wn=0.42 wp=1.0 l=0.15 at FO1, FO4 and a 200 fF MIM; "
                          "transmission-gate master-slave flip-flop")
    return path


def write_csv(path, rows, title):
    path.parent.mkdir(exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {title}\n# generated by design/tables.py from ngspice sweeps; do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def lookup(device, corner, l_um, gm_id):
    """Interpolate one row of a table at a given gm/ID (the sizing helper the cell comments quote)."""
    path = ROOT / "tables" / f"gmid_{device}_{corner}.csv"
    rows = [row for row in csv.DictReader(line for line in open(path) if not line.startswith("#"))
            if abs(float(row["l_um"]) - l_um) < 1e-6]
    if not rows:
        raise ValueError(f"no length {l_um} um in {path.name}")
    rows.sort(key=lambda row: float(row["gm_id"]))
    ratio = [float(row["gm_id"]) for row in rows]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {ratio[0]:.1f} to {ratio[-1]:.1f} for {device} L={l_um}")
    return {key: float(np.interp(gm_id, ratio, [float(row[key]) for row in rows]))
            for key in ("vgs", "id_per_w", "ft_hz", "gds_id", "vth", "vdsat")}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"))
    args = parser.parse_args()
    if args.lookup:
        device, corner, length, ratio = args.lookup
        for key, value in lookup(device, corner, float(length), float(ratio)).items():
            print(f"{key} = {value:.4g}")
        return 0
    with tempfile.TemporaryDirectory(prefix="tables_") as work:
        work = Path(work)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(gmid_table, corner, device, work) for corner in CORNERS for device in DEVICES]
            jobs += [pool.submit(delay_table, corner, work) for corner in CORNERS]
            for job in jobs:
                print(job.result().relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())

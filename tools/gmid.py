#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

VDS = 0.6          # |VDS| of every table, saturated for all devices listed
DELTA_VDS = 0.05   # drain step for gds, centred on VDS
VGS_STEP = 0.002   # fine enough that gm from the log slope is exact to 1e-4
CURRENTS = np.append(10.0 ** (np.arange(-80, -45) / 10), 30e-6)  # 10 nA to 30 uA, 10 points a decade
SUMMARY_CURRENTS = (1e-6, 10e-6)
DIFFUSION = 0.29   # source and drain extension beyond the gate, um


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str  # nom, high or low


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    role: str

    @property
    def polarity(self):
        return -1 if "pfet" in self.model else 1

    @property
    def name(self):
        short = self.model.replace("sky130_fd_pr__", "")
        return f"{short}_w{self.w:g}_l{self.l:g}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27, "nom"),
    "ss_cold": Corner("ss_cold", "ss", 1.71, 0, "high"),
    "ff_hot": Corner("ff_hot", "ff", 1.89, 85, "low"),
}

LOOP = "sky130_fd_pr__pfet_01v8_lvt"
DEVICES = [
    *(Device(LOOP, w, l, "loop") for w, l in [(4, 4), (6, 8), (8, 8), (10, 8), (8, 12), (12, 12), (16, 16)]),
    *(Device("sky130_fd_pr__nfet_01v8", 2, l, "mirror") for l in (1, 2, 4)),
    *(Device("sky130_fd_pr__pfet_01v8", 4, l, "mirror") for l in (1, 2, 4)),
]


class TableError(RuntimeError):
    pass


# MODEL INCLUDES

def model_lines(corner):
    rescap = {"nom": "typical", "high": "high", "low": "low"}[corner.passives]
    continuous = KIT / "continuous"
    files = [
        continuous / f"parameters_fet_{corner.process}.spice",
        continuous / f"parameters_res_{corner.passives}.spice",
        continuous / f"parameters_cap_{corner.passives}.spice",
        *(continuous / f"models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        KIT / "corners" / f"{corner.process}.spice",
        KIT / "corners" / corner.process / "specialized_cells.spice",
        KIT / "rescap" / f"res_{rescap}__cap_{rescap}.spice",
        KIT / "rescap" / f"res_{rescap}__cap_{rescap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TableError(f"kit model files missing: {', '.join(missing)}")
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return [f".param {item}" for item in switches] + [f".include {path}" for path in files]


# DECK

def drain_voltages():
    return (VDS - DELTA_VDS / 2, VDS, VDS + DELTA_VDS / 2)


def deck(corner, devices, data_file):
    lines = [f"gm/ID sweep at {corner.name}"]
    lines += model_lines(corner)
    lines += [f".temp {corner.temp:g}", "", "* GATE DRIVES", "vg gn 0 0", "egp gp 0 gn 0 -1", ""]
    vectors = []
    for index, device in enumerate(devices):
        gate = "gn" if device.polarity > 0 else "gp"
        area = device.w * DIFFUSION
        perimeter = 2 * (device.w + DIFFUSION)
        lines.append(f"* {device.name.upper()}")
        for step, vds in enumerate(drain_voltages()):
            node = f"d{index}_{step}"
            lines.append(f"vd{index}_{step} {node} 0 {device.polarity * vds:g}")
            lines.append(f"x{index}_{step} {node} {gate} 0 0 {device.model} w={device.w:g} l={device.l:g} "
                         f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
            vectors.append(f"i(vd{index}_{step})")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc vg 0 {corner.vdd:g} {VGS_STEP:g}",
        f"wrdata {data_file} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                       r"too (few|many) parameters|no such command", re.I | re.M)


def run_corner(corner, devices, work):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    data = work / "sweep.txt"
    if data.exists():
        data.unlink()
    (work / "sweep.sp").write_text(deck(corner, devices, data.name))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "sweep.log").write_text(log)
    errors = LOG_ERROR.findall(log)
    if result.returncode != 0 or errors:
        raise TableError(f"ngspice failed at {corner.name} (exit {result.returncode}), see {work / 'sweep.log'}")
    return read_sweep(data, len(devices))


# TABLE ARITHMETIC

def read_sweep(path, device_count):
    """Gate voltage and the three drain currents of each device, from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no sweep output at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: too few lines")
    header, rows = lines[0], lines[1:]
    expected = 1 + 3 * device_count
    if len(header) != expected:
        raise TableError(f"{path}: {len(header)} columns in the header, expected {expected}")
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise TableError(f"{path}: unreadable number ({error})") from None
    if values.ndim != 2 or values.shape[1] != expected:
        raise TableError(f"{path}: ragged rows")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: non-finite values")
    vgs = values[:, 0]
    currents = values[:, 1:].reshape(len(rows), device_count, 3).transpose(1, 2, 0)
    return vgs, currents


def table(vgs, currents, delta_vds=DELTA_VDS, grid=CURRENTS):
    """Rows of (ID, |VGS|, gm/ID, gds/ID) on the current grid, from one device's sweep.

    currents holds the drain currents at VDS - delta/2, VDS and VDS + delta/2, in either sign.
    """
    vgs = np.abs(np.asarray(vgs, dtype=float))
    low, mid, high = (np.abs(np.asarray(row, dtype=float)) for row in currents)
    if not (len(vgs) == len(low) == len(mid) == len(high)) or len(vgs) < 5:
        raise TableError("sweep vectors of unequal or too short length")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("gate voltage is not increasing")

    # Keep the monotonic top of the sweep, above leakage and noise floor.
    floor = grid[0] / 10
    usable = mid > floor
    start = np.argmax(usable)
    if not usable[start]:
        raise TableError("device never reaches the bottom of the current grid")
    vgs, low, mid, high = vgs[start:], low[start:], mid[start:], high[start:]
    if np.any(np.diff(mid) <= 0):
        raise TableError("drain current is not increasing with gate voltage")

    log_id = np.log(mid)
    gm_id = np.gradient(log_id, vgs, edge_order=2)
    gds_id = (high - low) / delta_vds / mid

    reach = grid[(grid >= mid[0]) & (grid <= mid[-1])]
    if len(reach) == 0:
        raise TableError("no grid current inside the sweep")
    target = np.log(reach)
    return np.column_stack([
        reach,
        np.interp(target, log_id, vgs),
        np.interp(target, log_id, gm_id),
        np.interp(target, log_id, gds_id),
    ])


def at_current(rows, current):
    """|VGS| and gm/ID at one current, interpolated in log ID; a current outside the table raises."""
    ids = rows[:, 0]
    if not ids[0] <= current <= ids[-1]:
        raise TableError(f"{current:g} A is outside the table ({ids[0]:g} to {ids[-1]:g} A)")
    target = math.log(current)
    return float(np.interp(target, np.log(ids), rows[:, 1])), float(np.interp(target, np.log(ids), rows[:, 2]))


# OUTPUT

def write_csv(path, device, corner, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["id_a,vgs_v,gm_id_per_v,gds_id_per_v"]
    lines += [f"{i:.6e},{v:.5f},{g:.4f},{d:.5f}" for i, v, g, d in rows]
    path.write_text("\n".join(lines) + "\n")


def summary(results):
    lines = [
        "Generated by `tools/gmid.py` from ngspice sweeps of the kit models. Do not edit by hand.",
        "",
        "# gm/ID of the loop device",
        "",
        f"pfet_01v8_lvt with source tied to bulk, |VDS| = {VDS:g} V. VSG in V, gm/ID in 1/V.",
        "",
        "| W/L (um) | corner | VSG at 1 uA | gm/ID at 1 uA | VSG at 10 uA | gm/ID at 10 uA |",
        "|---|---|---|---|---|---|",
    ]
    for (device, corner), rows in results.items():
        if device.role != "loop":
            continue
        (v1, g1), (v10, g10) = (at_current(rows, current) for current in SUMMARY_CURRENTS)
        lines.append(f"| {device.w:g}/{device.l:g} | {corner.name} | {v1:.3f} | {g1:.2f} | {v10:.3f} | {g10:.2f} |")
    lines += [
        "",
        "# Mirror devices",
        "",
        f"Source tied to bulk, |VDS| = {VDS:g} V. A dash marks a current that needs |VGS| above the corner's VDD.",
        "",
        "| device | W/L (um) | corner | VGS at 1 uA | gm/ID at 1 uA | VGS at 10 uA | gm/ID at 10 uA |",
        "|---|---|---|---|---|---|---|",
    ]
    for (device, corner), rows in results.items():
        if device.role != "mirror":
            continue
        cells = []
        for current in SUMMARY_CURRENTS:
            if current <= rows[-1, 0]:
                vgs, gm_id = at_current(rows, current)
                cells += [f"{vgs:.3f}", f"{gm_id:.2f}"]
            else:
                cells += ["-", "-"]
        model = device.model.replace("sky130_fd_pr__", "")
        lines.append(f"| {model} | {device.w:g}/{device.l:g} | {corner.name} | {' | '.join(cells)} |")
    corners = ", ".join(f"{c.name} ({c.process}, {c.vdd:.2f} V, {c.temp:g} C)" for c in CORNERS.values())
    lines += ["", f"Corners: {corners}. The full tables are CSV files written by `make gmid`.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the loop and mirror devices at the sign-off corners")
    parser.add_argument("outdir", nargs="?", default="build/gmid", help="folder for the CSV tables and the runs")
    parser.add_argument("--summary", default=str(ROOT / "doc" / "gmid_summary.md"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args(argv)

    outdir = Path(args.outdir)
    results = {}
    for name in args.corners:
        corner = CORNERS[name]
        vgs, currents = run_corner(corner, DEVICES, outdir / "runs" / name)
        for device, sweep in zip(DEVICES, currents):
            try:
                rows = table(vgs, sweep)
            except TableError as error:
                raise TableError(f"{device.name} at {name}: {error}") from None
            write_csv(outdir / name / f"{device.name}.csv", device, corner, rows)
            results[device, corner] = rows
            top = rows[-1, 0]
            if top < CURRENTS[-1]:
                print(f"note: {device.name} at {name} reaches {top * 1e6:.1f} uA at VGS = VDD")
        print(f"{name}: {len(DEVICES)} tables in {outdir / name}")

    if set(args.corners) == set(CORNERS):
        Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(args.summary).write_text(summary(results))
        print(f"summary in {args.summary}")
    else:
        print("summary not written: it needs every corner")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)

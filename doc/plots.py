import argparse
import csv
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, dead_zone, settle_time, transfer_curves  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "putratio.toml")
CORNERS = ["tt", "ss_cold", "ff_hot"]
GRID_UA = [1, 2, 5, 10]
SUPPLY_HEADER = "supply rejection, frequency in Hz against uA/V"
NUMERIC = re.compile(r"[-+]?(\d|\.\d|nan|inf)", re.IGNORECASE)
SUPPLY_BAND_HZ = (1e3, 2e6)
STEP_AT = 2e-6
SETTLE_BAND = 0.01
TRANSFER_RANGE_UA = (0.1, 20)
TRANSFER_FLOOR_UA = 0.01  # log axes; outputs below it are drawn on it
SIZE = (6, 4)
DPI = 100

MODEL = "Python model"
EXTRACTED = "transistor runs, extracted core"


class PlotError(Exception):
    pass


# PARSERS
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_lines(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing file {path}")
    with open(path) as handle:
        return handle.read().splitlines()


def in_series(fields):
    """Whether a line after the supply header still belongs to its series."""
    return len(fields) == 2 or bool(fields and NUMERIC.match(fields[0]))


def read_supply_log(path):
    """Frequency (Hz) and |dIout/dVDD| (uA/V) from the series that follows the header line."""
    lines = read_lines(path)
    starts = [index for index, line in enumerate(lines) if line.strip() == SUPPLY_HEADER]
    if not starts:
        raise PlotError(f"{path}: no line '{SUPPLY_HEADER}'")
    frequency, rejection = [], []
    for number_of_line, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        fields = line.split()
        if not in_series(fields):
            break
        where = f"{path}:{number_of_line}"
        if len(fields) != 2:
            raise PlotError(f"{where}: expected frequency and value, found {line.strip()!r}")
        frequency.append(number(fields[0], where))
        rejection.append(abs(number(fields[1], where)))
    else:
        raise PlotError(f"{path}: the supply rejection series runs to the end of the file, so the log may be cut short")
    if not frequency:
        raise PlotError(f"{path}: empty supply rejection series")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise PlotError(f"{path}: frequency does not increase")
    return frequency, rejection


def read_step(path):
    """Time (s) and output current (A) of the step bench's wrdata table."""
    lines = [line for line in read_lines(path) if line.strip()]
    if not lines or [name.lower() for name in lines[0].split()] != ["time", "iout"]:
        raise PlotError(f"{path}: first line must be the header 'time iout'")
    time, iout = [], []
    for number_of_line, line in enumerate(lines[1:], start=2):
        fields = line.split()
        where = f"{path}:{number_of_line}"
        if len(fields) != 2:
            raise PlotError(f"{where}: expected time and iout, found {line.strip()!r}")
        time.append(number(fields[0], where))
        iout.append(number(fields[1], where))
    if not time:
        raise PlotError(f"{path}: empty step series")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path}: time does not increase")
    return time, iout


def read_csv(path, columns):
    """Rows of a linearity table, with every column but the corner as a number."""
    if not os.path.isfile(path):
        raise PlotError(f"missing file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number_of_line, row in enumerate(reader, start=2):
            where = f"{path}:{number_of_line}"
            rows.append({name: row[name] if name == "corner" else number(row[name] or "", where) for name in columns})
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def limit(name, config=CONFIG):
    """The max of a spec row, looked up in the sign-off file and the file it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    for row in data.get("spec", []):
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    if "include" in data:
        return limit(name, os.path.join(ROOT, data["include"]))
    raise PlotError(f"no spec row {name} with a max in {config}")


def corner_rank(corner):
    return (CORNERS.index(corner), corner) if corner in CORNERS else (len(CORNERS), corner)


# FIGURES
def figure():
    return plt.figure(figsize=SIZE, dpi=DPI)


def save(fig, folder, file_name, name, source):
    fig.text(0.01, 0.01, f"{name}. Data: {source}.", fontsize=7, color="0.3")
    fig.savefig(os.path.join(folder, file_name), dpi=DPI)
    plt.close(fig)


def grid_error(rows, folder, name):
    static_limit = limit("static_error")
    at_iw = [row for row in rows if math.isclose(row["iw_ua"], 5.0)]
    fig = figure()
    axes = fig.subplots(1, len(CORNERS), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for index, iy in enumerate(GRID_UA):
            series = sorted((row["ix_ua"], row["before_fs_pct"], row["after_fs_pct"]) for row in at_iw
                            if row["corner"] == corner and math.isclose(row["iy_ua"], iy))
            if not series:
                raise PlotError(f"linearity table has no {corner} rows at Iy = {iy} uA, Iw = 5 uA")
            ix, before, after = zip(*series)
            color = f"C{index}"
            axis.plot(ix, before, "--", color=color, linewidth=1)
            axis.plot(ix, after, "-", color=color, linewidth=1.5, label=f"Iy = {iy} uA")
        for level in (static_limit, -static_limit):
            axis.axhline(level, color="red", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_xlim(1, 10)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Ix (uA)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("error (% of 20 uA)", fontsize=8)
    fig.suptitle(f"Error at Iw = 5 uA, after trim solid, before trim dashed, limit ±{static_limit:g} %", fontsize=9)
    fig.legend(*axes[0].get_legend_handles_labels(), loc="upper center", bbox_to_anchor=(0.5, 0.94), ncol=len(GRID_UA), fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.04, 1, 0.93))
    save(fig, folder, "grid_error.png", name, MODEL)


def error_vs_iw(rows, folder, name):
    static_limit = limit("static_error")
    corners = sorted({row["corner"] for row in rows}, key=corner_rank)
    fig = figure()
    axis = fig.subplots()
    for index, corner in enumerate(corners):
        series = sorted((row["iw_ua"], row["worst_before_fs_pct"], row["worst_after_fs_pct"]) for row in rows if row["corner"] == corner)
        iw, before, after = zip(*series)
        axis.plot(iw, after, "o-", color=f"C{index}", label=f"{corner}")
        axis.plot(iw, before, "s--", color=f"C{index}", markersize=4, linewidth=1)
    axis.axhline(static_limit, color="red", linewidth=0.8, label=f"limit {static_limit:g} %")
    axis.set_xlabel("Iw (uA)")
    axis.set_ylabel("worst |error| over Ix, Iy (% of 20 uA)")
    axis.set_title("Worst error against Iw, after trim solid, before trim dashed", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, folder, "error_vs_iw.png", name, MODEL)


def supply_rejection(run, folder, name):
    rejection_limit = limit("supply_rejection")
    root = os.path.join(run, "spec", "supply")
    corners = sorted((entry for entry in os.listdir(root) if os.path.isdir(os.path.join(root, entry))), key=corner_rank) if os.path.isdir(root) else []
    if not corners:
        raise PlotError(f"no supply runs below {root}")
    fig = figure()
    axis = fig.subplots()
    for index, corner in enumerate(corners):
        frequency, rejection = read_supply_log(os.path.join(root, corner, "run.log"))
        axis.plot(frequency, rejection, color=f"C{index}", label=corner)
    axis.hlines(rejection_limit, *SUPPLY_BAND_HZ, color="red", linewidth=0.8, label=f"limit {rejection_limit:g} uA/V")
    axis.set_xscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|dIout/dVDD| (uA/V)")
    axis.set_title("Supply rejection at (10, 5, 5) uA, code 16", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, folder, "supply_rejection.png", name, EXTRACTED)


def ix_step(run, folder, name):
    settle_limit = limit("settle")
    time, iout = read_step(os.path.join(run, "spec", "step", "ss_cold", "step.dat"))
    final = iout[-1] * 1e6
    settled = settle_time(time, iout, STEP_AT, SETTLE_BAND)
    fig = figure()
    axis = fig.subplots()
    axis.plot([t * 1e6 for t in time], [i * 1e6 for i in iout], color="C0", label="Iout")
    for level in (final * (1 - SETTLE_BAND), final * (1 + SETTLE_BAND)):
        axis.axhline(level, color="0.4", linestyle=":", linewidth=0.8)
    axis.axvline(STEP_AT * 1e6, color="0.6", linewidth=0.8, label="Ix step")
    axis.axvline((STEP_AT + settle_limit * 1e-6) * 1e6, color="red", linewidth=0.8, label=f"limit {settle_limit:g} us after the step")
    axis.axvline((STEP_AT + settled) * 1e6, color="C1", linestyle="--", linewidth=0.8, label=f"within ±1 % after {settled * 1e6:.2f} us")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("Iout (uA)")
    axis.set_title("Ix step from 1 to 10 uA at Iy = Iw = 5 uA, ss_cold, ±1 % band dotted", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, folder, "ix_step.png", name, EXTRACTED)


def transfer(run, folder, name):
    root = os.path.join(run, "spec", "transfer")
    corners = sorted((entry for entry in os.listdir(root) if os.path.isdir(os.path.join(root, entry))), key=corner_rank) if os.path.isdir(root) else []
    if not corners:
        raise PlotError(f"no transfer runs below {root}")
    low, high = TRANSFER_RANGE_UA
    fig = figure()
    axes = fig.subplots(1, len(corners), sharey=True, squeeze=False)[0]
    for axis, corner in zip(axes, corners):
        curves = transfer_curves(os.path.join(root, corner))
        for index, (label, ideal, iout) in enumerate(curves):
            axis.plot([value * 1e6 for value in ideal], [max(value * 1e6, TRANSFER_FLOOR_UA) for value in iout],
                      color=f"C{index}", linewidth=1.2, label=label)
        axis.plot([low, high], [low, high], color="0.4", linestyle=":", linewidth=0.8, label="ideal")
        zone = max(dead_zone(ideal, iout) for _, ideal, iout in curves) * 1e6
        if zone > 0:
            axis.axvline(zone, color="red", linewidth=0.8, label="Iout below half of ideal to the left")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlim(low, high)
        axis.set_ylim(TRANSFER_FLOOR_UA, 2 * high)
        axis.set_title(f"{corner}\nhalf of ideal at {zone:.2f} uA", fontsize=8)
        axis.set_xlabel("Ix·Iy/Iw (uA)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("Iout (uA)", fontsize=8)
    fig.suptitle(f"Iout against its ideal, code 16, outputs under {TRANSFER_FLOOR_UA:g} uA drawn on the axis", fontsize=9)
    fig.legend(*axes[0].get_legend_handles_labels(), loc="upper center", bbox_to_anchor=(0.5, 0.94), ncol=4, fontsize=6, frameon=False)
    fig.tight_layout(rect=(0, 0.04, 1, 0.88))
    save(fig, folder, "transfer.png", name, EXTRACTED)


def drawn_core(picture, folder, name):
    if not os.path.isfile(picture):
        raise PlotError(f"no layout picture {picture}; run make layout-picture")
    image = plt.imread(picture)
    fig = plt.figure(figsize=(6, 6.8), dpi=DPI)
    axis = fig.add_axes((0, 0.04, 1, 0.92))
    axis.imshow(image)
    axis.set_axis_off()
    fig.suptitle("Drawn core from layout/core.py", fontsize=9)
    path = os.path.join(folder, "drawn_core.png")
    save(fig, folder, "drawn_core.png", name, "core layout of the same revision, checked by signoff/core.toml")

    # a layout is mostly flat colour, so a 64-colour palette keeps the file small
    with Image.open(path) as drawn:
        drawn.convert("RGB").quantize(64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from a sign-off run and the model sweep.")
    parser.add_argument("--run", default="build/signoff/putratio")
    parser.add_argument("--linearity", default="build/linearity")
    parser.add_argument("--name", required=True)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--layout", default=os.path.join(ROOT, "doc", "core_layout.png"))
    args = parser.parse_args(argv)
    if not args.name.strip():
        parser.error("--name must not be empty")
    try:
        linearity = read_csv(os.path.join(args.linearity, "linearity.csv"), ["corner", "iw_ua", "ix_ua", "iy_ua", "before_fs_pct", "after_fs_pct"])
        summary = read_csv(os.path.join(args.linearity, "summary.csv"), ["corner", "iw_ua", "worst_before_fs_pct", "worst_after_fs_pct"])
        os.makedirs(args.out, exist_ok=True)
        grid_error(linearity, args.out, args.name)
        error_vs_iw(summary, args.out, args.name)
        supply_rejection(args.run, args.out, args.name)
        ix_step(args.run, args.out, args.name)
        transfer(args.run, args.out, args.name)
        drawn_core(args.layout, args.out, args.name)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

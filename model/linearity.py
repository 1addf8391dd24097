import argparse
import csv
import glob
import math
import os
import sys
from multiprocessing import Pool

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from putratio_model import FULL_SCALE, GRID, MID_CODE, ModelError, load_chain  # noqa: E402

# SWEEP
CURRENTS_UA = sorted({round(float(value), 6) for value in np.concatenate([np.geomspace(1, 10, 10), np.array(GRID) * 1e6])})
IW_UA = [5.0, 6.25, 7.5, 8.75, 10.0]
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
PROCESSES = 3

READING_FLOOR_UA = 2.0  # 10 % of full scale; below it the output diode can cut off

COLUMNS = ["corner", "iw_ua", "ix_ua", "iy_ua", "code", "before_fs_pct", "after_fs_pct", "before_reading_pct", "after_reading_pct"]
ERRORS = COLUMNS[5:]
SUMMARY_COLUMNS = ["corner", "iw_ua", "code", *(f"worst_{name}" for name in ERRORS),
                   "worst_before_reading_above_floor_pct", "worst_after_reading_above_floor_pct", "largest_cut_off_ua"]


class LinearityError(Exception):
    pass


def errors(output, ix, iy, iw):
    """Error of one reading in % of full scale and in % of the ideal reading."""
    ideal = ix * iy / iw
    return (output - ideal) / FULL_SCALE * 100, (output / ideal - 1) * 100


def sweep(chain, corner, iw_values=IW_UA, currents=CURRENTS_UA):
    rows = []
    for iw_ua in iw_values:
        iw = iw_ua * 1e-6
        code = chain.calibrate(iw)
        for ix_ua in currents:
            for iy_ua in currents:
                ix, iy = ix_ua * 1e-6, iy_ua * 1e-6
                before_fs, before_reading = errors(chain.output(ix, iy, iw, MID_CODE), ix, iy, iw)
                after_fs, after_reading = errors(chain.output(ix, iy, iw, code), ix, iy, iw)
                row = {"corner": corner, "iw_ua": iw_ua, "ix_ua": ix_ua, "iy_ua": iy_ua, "code": int(code),
                       "before_fs_pct": float(before_fs), "after_fs_pct": float(after_fs),
                       "before_reading_pct": float(before_reading), "after_reading_pct": float(after_reading)}
                for name in ERRORS:
                    if not math.isfinite(row[name]):
                        raise LinearityError(f"{corner}: {name} is not finite at Ix = {ix_ua:g}, Iy = {iy_ua:g}, Iw = {iw_ua:g} uA")
                rows.append(row)
    return rows


def summarize(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["iw_ua"]), []).append(row)
    summary = []
    for (corner, iw_ua), group in groups.items():
        codes = {row["code"] for row in group}
        if len(codes) != 1:
            raise LinearityError(f"{corner}: more than one code at Iw = {iw_ua:g} uA")
        entry = {"corner": corner, "iw_ua": iw_ua, "code": codes.pop()}
        for name in ERRORS:
            entry[f"worst_{name}"] = max(abs(row[name]) for row in group)
        above = [row for row in group if row["ix_ua"] * row["iy_ua"] / iw_ua >= READING_FLOOR_UA]
        for name in ("before_reading_pct", "after_reading_pct"):
            entry[f"worst_{name[:-4]}_above_floor_pct"] = max((abs(row[name]) for row in above), default=0.0)
        # an output of exactly zero reads -100 % of reading
        cut = [row["ix_ua"] * row["iy_ua"] / iw_ua for row in group if row["after_reading_pct"] <= -100 + 1e-9]
        entry["largest_cut_off_ua"] = max(cut, default=0.0)
        summary.append(entry)
    return summary


# MODEL FILES
def find_models(folder):
    paths = sorted(glob.glob(os.path.join(folder, "*", "spec", "model", "*", "model.json")))
    if not paths:
        raise LinearityError(f"no */spec/model/*/model.json below {folder}")
    return paths


def corner_rank(corner):
    return (CORNER_ORDER.index(corner), corner) if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def run_model_file(path):
    try:
        chain, extra = load_chain(path)
        corner = extra["corner"]
    except (OSError, ValueError, KeyError, TypeError, ModelError) as error:
        raise LinearityError(f"cannot read {path}: {error!r}") from None
    if not corner:
        raise LinearityError(f"{path} names no corner")
    try:
        return sweep(chain, corner)
    except (ModelError, ValueError, ArithmeticError) as error:
        raise LinearityError(f"{path}: {error}") from None


# REPORT
def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def table(summary):
    header = ["corner", "Iw uA", "code", "before % FS", "after % FS", "before % rdg", "after % rdg",
              f"before % rdg >= {READING_FLOOR_UA:g} uA", f"after % rdg >= {READING_FLOOR_UA:g} uA", "cut off to uA"]
    lines = [header, *[[entry["corner"], f"{entry['iw_ua']:g}", str(entry["code"]),
                        *(f"{entry[name]:.3f}" for name in SUMMARY_COLUMNS[3:])] for entry in summary]]
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    rows = ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(["worst |error| over Ix and Iy from 1 to 10 uA", *rows])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model error over Ix, Iy and Iw, before and after trim, at every corner found.")
    parser.add_argument("folder", nargs="?", default="build/linearity")
    args = parser.parse_args(argv)
    try:
        paths = find_models(args.folder)
        with Pool(min(PROCESSES, len(paths))) as pool:
            results = pool.map(run_model_file, paths)
        corners = [rows[0]["corner"] for rows in results]
        if len(set(corners)) != len(corners):
            raise LinearityError(f"a corner appears twice among {', '.join(paths)}")
        rows = [row for rows in sorted(results, key=lambda rows: corner_rank(rows[0]["corner"])) for row in rows]
        summary = summarize(rows)
        write_csv(os.path.join(args.folder, "linearity.csv"), COLUMNS, rows)
        write_csv(os.path.join(args.folder, "summary.csv"), SUMMARY_COLUMNS, summary)
    except (LinearityError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(table(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())

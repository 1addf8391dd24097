import argparse
import math
import os
import re
import sys

FULL_SCALE = 20e-6
GRID = [1e-6, 2e-6, 5e-6, 10e-6]

# CHAIN SCHEDULE
# The chain deck's IX and IY PWLs are checked against this table on every run.
# Points at low current keep a slow tail past 3 us, so they dwell longer.
CHAIN_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "chain.sp")
CHAIN_START = 15e-6
CHAIN_EDGE = 10e-9
CHAIN_IDLE = 10e-6  # Ix and Iy during calibration
CHAIN_WINDOW = 1e-6  # read at the end of each dwell
CHAIN_IW = 5e-6
LOW_END = 1e-6  # ideal outputs up to this form the low end of the grid
DWELL = 3e-6
LONGER_DWELLS = {(1, 1): 5.5e-6, (1, 5): 4e-6, (1, 10): 3.5e-6, (2, 1): 6e-6, (2, 2): 4e-6, (2, 5): 4e-6, (5, 1): 4e-6, (5, 2): 3.5e-6, (10, 1): 4.5e-6}  # (Ix, Iy) in uA

# STEPS
STEP_AT = 2e-6  # Ix steps in the step and fall decks

# TRANSFER CURVE
# file, label, Iw and the fixed Iy (None where Iy follows Ix); Ix runs from 1 to 10 uA
TRANSFER_SERIES = [
    ("transfer_iw10.dat", "Ix = Iy, Iw = 10 uA", 10e-6, None),
    ("transfer_iw5.dat", "Ix = Iy, Iw = 5 uA", 5e-6, None),
    ("transfer_ix.dat", "Iy = 1 uA, Iw = 10 uA", 10e-6, 1e-6),
]
TRANSFER_SPAN = (1e-6, 10e-6)

# RECOVERY
RECOVERY_POINTS = [2, 10]  # Ix in uA at Iy = 10, Iw = 5 uA
RELEASE = 1e-6


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}") from None


def average(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    # a window may end on the last sample up to rounding of the printed time
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    area = 0.0
    for index in range(len(time) - 1):
        t0, t1 = time[index], time[index + 1]
        lo, hi = max(t0, start), min(t1, stop)
        if hi <= lo:
            continue
        slope = (values[index + 1] - values[index]) / (t1 - t0)
        v_lo = values[index] + slope * (lo - t0)
        v_hi = values[index] + slope * (hi - t0)
        area += 0.5 * (v_lo + v_hi) * (hi - lo)
    return area / (stop - start)


def first_rise(time, values, threshold, after=0.0):
    """Time at which values first cross threshold upwards after a given time."""
    for index in range(len(time) - 1):
        if time[index + 1] < after:
            continue
        v0, v1 = values[index], values[index + 1]
        if v0 < threshold <= v1:
            return time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index])
    raise MeasureError(f"no rising crossing of {threshold:g} after {after:g} s")


def product_error(iout, ix, iy, iw):
    """Output error against Ix*Iy/Iw from the currents measured at the pins."""
    if iw <= 0:
        raise MeasureError("Iw is not positive")
    return iout - ix * iy / iw


def chain_schedule():
    """Ix, Iy, start and end of each grid point, in the order that the chain deck applies them."""
    points = []
    begin = CHAIN_START
    for ix in GRID:
        for iy in GRID:
            end = round(begin + LONGER_DWELLS.get((round(ix * 1e6), round(iy * 1e6)), DWELL), 12)
            points.append((ix, iy, begin, end))
            begin = end
    return points


def chain_pwl(schedule, axis):
    """Breakpoints of the Ix (axis 0) or Iy (axis 1) PWL that a schedule needs."""
    breakpoints = [(0.0, CHAIN_IDLE), (schedule[0][2], CHAIN_IDLE)]
    for point in schedule:
        breakpoints += [(point[2] + CHAIN_EDGE, point[axis]), (point[3], point[axis])]
    return breakpoints


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_pwl(text, source):
    """Breakpoints of the PWL of one source in a deck, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line for line in lines if line.split() and line.split()[0].lower() == source.lower()]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines define source {source}")
    match = re.search(r"pwl\s*\(([^)]*)\)", found[0], re.IGNORECASE)
    if not match:
        raise MeasureError(f"source {source} has no PWL")
    values = [spice_number(field) for field in match.group(1).replace(",", " ").split()]
    if len(values) < 2 or len(values) % 2:
        raise MeasureError(f"the PWL of {source} has {len(values)} values")
    return list(zip(values[::2], values[1::2]))


def check_pwl(found, expected, source):
    if len(found) != len(expected):
        raise MeasureError(f"the PWL of {source} has {len(found)} breakpoints, the schedule {len(expected)}")
    for (t, value), (t_expected, value_expected) in zip(found, expected):
        if abs(t - t_expected) > 1e-12 or abs(value - value_expected) > 1e-12:
            raise MeasureError(
                f"the PWL of {source} has {value:g} A at {t:g} s, the schedule {value_expected:g} A at {t_expected:g} s"
            )


def point_errors(table, schedule, window):
    """Product error of each grid point, read over the end of its dwell, as a percentage of full scale."""
    time = column(table, "time")
    errors = []
    for ix, iy, begin, end in schedule:
        currents = [average(time, column(table, name), end - window, end) for name in ("iout", "ix", "iy", "iw")]
        for name, measured, applied in (("Ix", currents[1], ix), ("Iy", currents[2], iy)):
            if abs(measured / applied - 1) > 0.02:
                raise MeasureError(f"{name} reads {measured:g} A where the schedule applies {applied:g} A at {end:g} s")
        errors.append(product_error(*currents) / FULL_SCALE * 100)
    return errors


def grid_error(table, schedule, window):
    """Worst product error over the grid, as a percentage of full scale."""
    return max(abs(error) for error in point_errors(table, schedule, window))


def low_end_error(table, schedule, window, iw=CHAIN_IW, ceiling=LOW_END):
    """Worst product error over the grid points whose ideal output is at most ceiling, and that point."""
    low = [index for index, (ix, iy, _, _) in enumerate(schedule) if ix * iy / iw <= ceiling * (1 + 1e-9)]
    if not low:
        raise MeasureError(f"no grid point has an ideal output of {ceiling:g} A or less")
    time, measured = column(table, "time"), column(table, "iw")
    for index in low:
        end = schedule[index][3]
        level = average(time, measured, end - window, end)
        if abs(level / iw - 1) > 0.02:
            raise MeasureError(f"Iw reads {level:g} A where the low end is taken at {iw:g} A, at {end:g} s")
    errors = point_errors(table, schedule, window)
    worst = max(low, key=lambda index: abs(errors[index]))
    return abs(errors[worst]), schedule[worst][:2]


def grid_drift(table, schedule, span=1e-6, window=0.2e-6):
    """Largest change of the output over the last span of a dwell, as a percentage of full scale, and its point."""
    time = column(table, "time")
    iout = column(table, "iout")
    worst, where = -1.0, None
    for ix, iy, begin, end in schedule:
        if end - span < begin:
            raise MeasureError(f"the dwell at {end:g} s is shorter than {span:g} s")
        late = average(time, iout, end - window, end)
        early = average(time, iout, end - span, end - span + window)
        drift = abs(late - early) / FULL_SCALE * 100
        if drift > worst:
            worst, where = drift, (ix, iy)
    return worst, where


def settle_time(time, values, step_at, band, final=None):
    """Time from step_at until values stay within band (relative) of their final value, or of a given one."""
    if final is None:
        final = values[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    limit = abs(final) * band
    last_outside = None
    for t, v in zip(time, values):
        if t >= step_at and abs(v - final) > limit:
            last_outside = t
    if last_outside is None:
        return 0.0
    if last_outside > step_at + 0.8 * (time[-1] - step_at):
        raise MeasureError("does not stay settled for the last fifth of the run")
    return last_outside - step_at


def wrong_way(time, values, step_at, window=0.2e-6):
    """Largest excursion after a step against the direction of its final move, as a percentage of the level before it."""
    before = average(time, values, step_at - window, step_at)
    after = average(time, values, time[-1] - window, time[-1])
    if before <= 0:
        raise MeasureError(f"the output before the step reads {before:g}")
    if abs(after - before) < 1e-3 * before:
        raise MeasureError("the output does not move with the step")
    direction = 1.0 if after > before else -1.0
    excursion = max((direction * (before - v) for t, v in zip(time, values) if t > step_at), default=None)
    if excursion is None:
        raise MeasureError("no point after the step")
    return max(excursion, 0.0) / before * 100


def transfer_curve(path, iw, iy=None, span=TRANSFER_SPAN):
    """Ideal output and Iout of one sweep, after checking the pin currents against what the sweep should apply."""
    table = read_table(path)
    ix_pin, iy_pin, iw_pin, iout = (column(table, name) for name in ("ix", "iy", "iw", "iout"))
    if abs(ix_pin[0] / span[0] - 1) > 0.02 or abs(ix_pin[-1] / span[1] - 1) > 0.02:
        raise MeasureError(f"{path}: Ix runs from {ix_pin[0]:g} to {ix_pin[-1]:g} A, not from {span[0]:g} to {span[1]:g} A")
    for index, (x, y, w) in enumerate(zip(ix_pin, iy_pin, iw_pin)):
        expected = x if iy is None else iy
        if abs(y / expected - 1) > 0.02 or abs(w / iw - 1) > 0.02:
            raise MeasureError(f"{path}: point {index + 1} has Iy = {y:g} A and Iw = {w:g} A, expected {expected:g} and {iw:g} A")
    return [x * y / w for x, y, w in zip(ix_pin, iy_pin, iw_pin)], iout


def transfer_curves(folder):
    """Label, ideal output and Iout of each sweep of the transfer testbench."""
    return [(label, *transfer_curve(os.path.join(folder, name), iw, iy)) for name, label, iw, iy in TRANSFER_SERIES]


def dead_zone(ideal, iout):
    """Largest ideal output at which Iout is below half of it, interpolated to where it reaches half; 0 if never."""
    if len(ideal) < 2 or len(iout) != len(ideal):
        raise MeasureError("the transfer curve is too short")
    if any(value <= 0 for value in ideal):
        raise MeasureError("an ideal output is not positive")
    points = sorted(zip(ideal, iout))
    ratios = [out / value for value, out in points]
    below = [index for index, ratio in enumerate(ratios) if ratio < 0.5]
    if not below:
        return 0.0
    last = below[-1]
    if last == len(points) - 1:
        return points[last][0]
    (i0, _), (i1, _) = points[last], points[last + 1]
    r0, r1 = ratios[last], ratios[last + 1]
    return i0 + (0.5 - r0) / (r1 - r0) * (i1 - i0)


def transfer(folder):
    worst = 0.0
    for (name, _, _, _), (_, ideal, iout) in zip(TRANSFER_SERIES, transfer_curves(folder)):
        zone = dead_zone(ideal, iout)
        series = name[len("transfer_"):-len(".dat")]
        print(f"dead_zone_{series}_ua = {zone * 1e6:.4f}")
        worst = max(worst, zone)
    print(f"dead_zone_ua = {worst * 1e6:.4f}")


def hysteresis(forced, values):
    """Largest difference of values between the way up and the way down of a sweep, at equal forced values.

    The forced values must rise to one peak and fall back to where they started, and the
    peak must raise the values, or else the forced current is not reaching its node.
    """
    if len(forced) < 3 or len(values) != len(forced):
        raise MeasureError("the sweep is too short")
    peak = max(range(len(forced)), key=lambda index: forced[index])
    if peak == 0 or peak == len(forced) - 1:
        raise MeasureError("the sweep does not go up and back")
    up, down = forced[: peak + 1], forced[peak:]
    if any(b <= a for a, b in zip(up, up[1:])) or any(b >= a for a, b in zip(down, down[1:])):
        raise MeasureError("the sweep is not monotonic on each way")
    if abs(forced[-1] - forced[0]) > 1e-3 * abs(forced[peak]):
        raise MeasureError("the sweep does not return to its start")
    if values[peak] <= values[0]:
        raise MeasureError("the output does not rise with the forced current")
    worst = 0.0
    for index in range(peak):
        target = forced[index]
        for later in range(peak, len(forced) - 1):
            f0, f1 = forced[later], forced[later + 1]
            if f1 <= target <= f0:
                v0, v1 = values[later], values[later + 1]
                back = v0 + (target - f0) / (f1 - f0) * (v1 - v0)
                break
        else:
            raise MeasureError(f"the way down never reaches {target:g}")
        worst = max(worst, abs(values[index] - back))
    return worst


def peak_to_peak(time, values, start, stop):
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    if len(inside) < 10:
        raise MeasureError("too few points in the ripple window")
    return max(inside) - min(inside)


def code_at(table, at):
    time = column(table, "time")
    vdd = max(column(table, "vdd"))
    code = 0
    for bit in range(5):
        values = column(table, f"t{bit}")
        level = average(time, values, at - 50e-9, at)
        code |= (level > vdd / 2) << bit
    return code


def held_level(forced, values, target):
    """Forced current at which the way up of a sweep first takes the output to target."""
    peak = max(range(len(forced)), key=lambda index: forced[index])
    for index in range(1, peak + 1):
        if values[index] >= target > values[index - 1]:
            f0, f1 = forced[index - 1], forced[index]
            return f0 + (target - values[index - 1]) * (f1 - f0) / (values[index] - values[index - 1])
    raise MeasureError(f"the way up never takes the output to {target:g} A")


def release_time(folder, name, level, normal):
    """Time from the release until the output stays within 1 % of its normal value."""
    table = read_table(os.path.join(folder, name))
    time, iout, forced = column(table, "time"), column(table, "iout"), column(table, "forced")
    held = average(time, forced, 0.0, RELEASE)
    after = average(time, forced, RELEASE + 20e-9, time[-1])
    if abs(held - level) > 0.01 * level or abs(after) > 1e-3 * level:
        raise MeasureError(f"{name} is not released from {level:g} A at {RELEASE:g} s")
    return settle_time(time, iout, RELEASE, 0.01, final=normal), average(time, iout, 0.5 * RELEASE, RELEASE)


def recovery(folder):
    worst = {"hysteresis": 0.0, "return": 0.0, "return_top": 0.0}
    latched = 2 * FULL_SCALE
    for point in RECOVERY_POINTS:
        sweep = read_table(os.path.join(folder, f"recovery_dc_{point}.dat"))
        forced, iout = column(sweep, "forced"), column(sweep, "iout")
        normal = iout[0]
        if normal <= 0:
            raise MeasureError(f"no output at Ix = {point} uA")
        spread = hysteresis(forced, iout) / normal * 100

        level = held_level(forced, iout, latched)
        back, start = release_time(folder, f"recovery_tran_{point}.dat", level, normal)
        if abs(start - latched) > 0.02 * latched:
            raise MeasureError(f"the transient at Ix = {point} uA starts at {start:g} A, not at {latched:g} A")
        back_top, _ = release_time(folder, f"recovery_top_{point}.dat", max(forced), normal)

        print(f"normal_ix{point}_ua = {normal * 1e6:.4f}")
        print(f"returned_ix{point}_ua = {iout[-1] * 1e6:.4f}")
        print(f"hysteresis_ix{point}_pct = {spread:.4f}")
        print(f"held_ix{point}_ua = {level * 1e6:.4f}")
        print(f"return_ix{point}_us = {back * 1e6:.4f}")
        print(f"return_top_ix{point}_us = {back_top * 1e6:.4f}")
        worst["hysteresis"] = max(worst["hysteresis"], spread)
        worst["return"] = max(worst["return"], back)
        worst["return_top"] = max(worst["return_top"], back_top)
    print(f"hysteresis_pct = {worst['hysteresis']:.4f}")
    print(f"return_us = {worst['return'] * 1e6:.4f}")
    print(f"return_top_us = {worst['return_top'] * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the waveforms that the testbenches write with wrdata.")
    parser.add_argument("figure", choices=["chain", "mismatch", "step", "fall", "ripple", "recal", "recovery", "transfer"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.figure == "recovery":
            recovery(args.dir)
            return 0
        if args.figure == "transfer":
            transfer(args.dir)
            return 0
        table = read_table(os.path.join(args.dir, f"{args.figure}.dat"))
        time = column(table, "time")
        if args.figure == "chain":
            schedule = chain_schedule()
            if not os.path.isfile(CHAIN_DECK):
                raise MeasureError(f"missing deck {CHAIN_DECK}")
            with open(CHAIN_DECK) as handle:
                deck = handle.read()
            for axis, source in enumerate(("ix", "iy")):
                check_pwl(deck_pwl(deck, source), chain_pwl(schedule, axis), source)
            pg = column(table, "pg_in")
            done = column(table, "done")
            vdd = max(column(table, "vdd"))
            t_pg = first_rise(time, pg, vdd / 2)
            t_done = first_rise(time, done, vdd / 2, after=t_pg)
            print(f"cal_time_us = {(t_done - t_pg) * 1e6:.4f}")
            print(f"trim_code = {code_at(table, time[-1])}")
            print(f"grid_error_fs_pct = {grid_error(table, schedule, CHAIN_WINDOW):.4f}")
            low, (ix, iy) = low_end_error(table, schedule, CHAIN_WINDOW)
            print(f"low_end_error_fs_pct = {low:.4f}")
            print(f"low_end_ix_ua = {ix * 1e6:g}")
            print(f"low_end_iy_ua = {iy * 1e6:g}")
            drift, (ix, iy) = grid_drift(table, schedule)
            print(f"grid_drift_fs_pct = {drift:.4f}")
            print(f"grid_drift_ix_ua = {ix * 1e6:g}")
            print(f"grid_drift_iy_ua = {iy * 1e6:g}")
        elif args.figure == "mismatch":
            for name, (begin, end) in {"before": (0.2e-6, 0.9e-6), "after": (time[-1] - 0.4e-6, time[-1])}.items():
                currents = [average(time, column(table, n), begin, end) for n in ("iout", "ix", "iy", "iw")]
                ideal = currents[1] * currents[2] / currents[3]
                print(f"error_{name}_pct = {product_error(*currents) / ideal * 100:.4f}")
            print(f"trim_code = {code_at(table, time[-1])}")
        elif args.figure == "recal":
            done = column(table, "done")
            vdd = max(column(table, "vdd"))
            codes = []
            for name, (pg_at, read_at) in {"first": (4e-6, 13.9e-6), "second": (15e-6, 24.9e-6), "late_iw": (26e-6, 39.9e-6)}.items():
                t_done = first_rise(time, done, vdd / 2, after=pg_at)
                if t_done > read_at:
                    raise MeasureError(f"{name} calibration not done by {read_at * 1e6:g} us")
                codes.append(code_at(table, read_at))
                print(f"code_{name} = {codes[-1]}")
                print(f"cal_time_{name}_us = {(t_done - pg_at) * 1e6:.4f}")
            print(f"code_spread = {max(codes) - min(codes)}")
        elif args.figure in ("step", "fall"):
            iout = column(table, "iout")
            print(f"settle_us = {settle_time(time, iout, STEP_AT, 0.01) * 1e6:.4f}")
            print(f"wrong_way_pct = {wrong_way(time, iout, STEP_AT):.4f}")
        elif args.figure == "ripple":
            iout = column(table, "iout")
            reading = average(time, iout, 5e-6, 10e-6)
            print(f"ripple_pp_pct = {peak_to_peak(time, iout, 5e-6, 10e-6) / reading * 100:.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

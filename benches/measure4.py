import argparse
import os
import sys

from measure import (
    CHAIN_EDGE, CHAIN_IDLE, CHAIN_START, CHAIN_WINDOW, FULL_SCALE, MeasureError,
    average, chain_schedule, check_pwl, column, deck_pwl, first_rise, product_error, read_table,
)

CHANNELS = 4
BENCH_DIR = os.path.dirname(os.path.abspath(__file__))

# CROSSTALK
CROSS_STEP = 4e-6    # channel 0's Ix step
CROSS_SETTLED = 1e-6  # the other channels are judged from here on after the step
CROSS_BEFORE = 1e-6   # their reading is the average over this span before the step


# FOUR-CHANNEL GRID SCHEDULE
# Channel k reads the single chain's point i + 4k (mod 16) in slot i, so channel 0 follows
# the single chain's order and the others read the same Iy at a different Ix. A slot lasts
# as long as the longest dwell among its four points.
def chain4_schedule():
    """Per slot: begin, end and the (Ix, Iy) of each channel."""
    single = chain_schedule()
    count = len(single)
    slots = []
    begin = CHAIN_START
    for slot in range(count):
        points = [single[(slot + CHANNELS * k) % count] for k in range(CHANNELS)]
        dwell = max(end - start for _, _, start, end in points)
        end = round(begin + dwell, 12)
        slots.append((begin, end, [(ix, iy) for ix, iy, _, _ in points]))
        begin = end
    return slots


def chain4_pwl(slots, channel, axis):
    """Breakpoints of one channel's Ix (axis 0) or Iy (axis 1) PWL."""
    breakpoints = [(0.0, CHAIN_IDLE), (slots[0][0], CHAIN_IDLE)]
    for begin, end, points in slots:
        breakpoints += [(begin + CHAIN_EDGE, points[channel][axis]), (end, points[channel][axis])]
    return breakpoints


def pwl_line(source, node, breakpoints):
    fields = " ".join(f"{t * 1e6:.12g}u {value * 1e6:.12g}u" for t, value in breakpoints)
    return f"{source} 0 {node} pwl({fields})"


def channel_code(table, channel, at):
    time = column(table, "time")
    vdd = max(column(table, "vdd"))
    code = 0
    for bit in range(5):
        level = average(time, column(table, f"t{bit}_{channel}"), at - 50e-9, at)
        code |= (level > vdd / 2) << bit
    return code


def channel_grid_error(table, slots, channel, window=CHAIN_WINDOW):
    """Worst product error of one channel over its 16 points, in % of full scale, and its point."""
    time = column(table, "time")
    worst, where = 0.0, None
    for begin, end, points in slots:
        ix, iy = points[channel]
        currents = [average(time, column(table, f"{name}{channel}"), end - window, end) for name in ("iout", "ix", "iy")]
        iw = average(time, column(table, "iw"), end - window, end)
        for name, measured, applied in (("Ix", currents[1], ix), ("Iy", currents[2], iy)):
            if abs(measured / applied - 1) > 0.02:
                raise MeasureError(f"channel {channel} {name} reads {measured:g} A where the schedule applies {applied:g} A at {end:g} s")
        error = product_error(currents[0], currents[1], currents[2], iw) / FULL_SCALE * 100
        if where is None or abs(error) > abs(worst):
            worst, where = error, (ix, iy)
    return abs(worst), where


def crosstalk(table, step_at=CROSS_STEP, settled=CROSS_SETTLED, before=CROSS_BEFORE):
    """Largest move of channels 1 to 3 after channel 0's step, in % of each one's reading before it."""
    time = column(table, "time")
    if time[-1] <= step_at + settled:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {step_at + settled:g} s")
    worst, where = -1.0, None
    for channel in range(1, CHANNELS):
        iout = column(table, f"iout{channel}")
        reading = average(time, iout, step_at - before, step_at)
        if reading <= 0:
            raise MeasureError(f"channel {channel} reads {reading:g} A before the step")
        late = [value for t, value in zip(time, iout) if t >= step_at + settled]
        move = max(abs(value - reading) for value in late) / reading * 100
        if move > worst:
            worst, where = move, channel
    return worst, where


def pair_errors(table, window=0.4e-6):
    """Each channel's error in % of reading over the last window of the run."""
    time = column(table, "time")
    iw = average(time, column(table, "iw"), time[-1] - window, time[-1])
    errors = []
    for channel in range(CHANNELS):
        iout, ix, iy = (average(time, column(table, f"{name}{channel}"), time[-1] - window, time[-1]) for name in ("iout", "ix", "iy"))
        errors.append(product_error(iout, ix, iy, iw) / (ix * iy / iw) * 100)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the four-channel testbenches, from their wrdata files.")
    parser.add_argument("figure", choices=["chain4", "cross4", "mismatch4", "pwl"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        slots = chain4_schedule()
        if args.figure == "pwl":
            for channel in range(CHANNELS):
                for axis, name in enumerate(("ix", "iy")):
                    print(pwl_line(f"{name}{channel}", f"n{name[1]}{channel}", chain4_pwl(slots, channel, axis)))
            print(f"* the last slot ends at {slots[-1][1] * 1e6:g} us")
            return 0

        table = read_table(os.path.join(args.dir, f"{args.figure}.dat"))
        time = column(table, "time")
        if args.figure == "chain4":
            deck_path = os.path.join(BENCH_DIR, "chain4.sp")
            if not os.path.isfile(deck_path):
                raise MeasureError(f"missing deck {deck_path}")
            with open(deck_path) as handle:
                deck = handle.read()
            for channel in range(CHANNELS):
                for axis, name in enumerate(("ix", "iy")):
                    source = f"{name}{channel}"
                    check_pwl(deck_pwl(deck, source), chain4_pwl(slots, channel, axis), source)
            vdd = max(column(table, "vdd"))
            t_pg = first_rise(time, column(table, "pg_in"), vdd / 2)
            t_done = first_rise(time, column(table, "done"), vdd / 2, after=t_pg)
            print(f"cal_time_us = {(t_done - t_pg) * 1e6:.4f}")
            worst = 0.0
            for channel in range(CHANNELS):
                error, (ix, iy) = channel_grid_error(table, slots, channel)
                print(f"trim_code_{channel} = {channel_code(table, channel, time[-1])}")
                print(f"grid_error_{channel}_fs_pct = {error:.4f}")
                print(f"grid_error_{channel}_ix_ua = {ix * 1e6:g}")
                print(f"grid_error_{channel}_iy_ua = {iy * 1e6:g}")
                worst = max(worst, error)
            print(f"grid_error_fs_pct = {worst:.4f}")
        elif args.figure == "cross4":
            move, channel = crosstalk(table)
            print(f"crosstalk_pct = {move:.4f}")
            print(f"crosstalk_channel = {channel}")
        elif args.figure == "mismatch4":
            errors = pair_errors(table)
            for channel, error in enumerate(errors):
                print(f"error_{channel}_pct = {error:.4f}")
                print(f"trim_code_{channel} = {channel_code(table, channel, time[-1])}")
            print(f"difference_01_pct = {errors[0] - errors[1]:.4f}")
            print(f"difference_23_pct = {errors[2] - errors[3]:.4f}")
    except MeasureError as error:
        print(f"measure4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

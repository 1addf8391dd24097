import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


# KNOWN ANSWERS
def test_average_of_a_ramp_is_its_midpoint():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert measure.average(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.average(time, values, 0.0, 1.0) == pytest.approx(0.5)


def test_product_error_uses_the_measured_pin_currents():
    # unequal pin currents: 2.2 * 9.9 / 4.95 = 4.4
    assert measure.product_error(4.5e-6, 2.2e-6, 9.9e-6, 4.95e-6) == pytest.approx(0.1e-6)
    assert measure.product_error(4.3e-6, 9.9e-6, 2.2e-6, 4.95e-6) == pytest.approx(-0.1e-6)


def grid_table(tmp_path, errors, drifts=None, schedule=None):
    """A chain waveform that holds each grid point, with an output error and a drift over its dwell."""
    schedule = schedule or measure.chain_schedule()
    drifts = drifts or {}
    names = ["time", "iout", "ix", "iy", "iw"]
    rows = [[0.0, 0.0, 10e-6, 10e-6, 5e-6]]
    for index, (ix, iy, begin, end) in enumerate(schedule):
        iout = ix * iy / 5e-6 + errors.get(index, 0.0)
        slope = drifts.get(index, 0.0)
        for t in (begin + 1e-9, end - 1e-6, end):
            rows.append([t, iout + slope * (t - end), ix, iy, 5e-6])
    return measure.read_table(write(tmp_path / "chain.dat", names, rows))


def test_grid_error_finds_the_worst_point_as_percent_of_full_scale(tmp_path):
    table = grid_table(tmp_path, {3: 0.2e-6, 12: -0.4e-6})
    assert measure.grid_error(table, measure.chain_schedule(), 1e-6) == pytest.approx(2.0, rel=1e-6)


def test_grid_error_picks_the_worst_in_either_order(tmp_path):
    table = grid_table(tmp_path, {3: -0.4e-6, 12: 0.2e-6})
    assert measure.grid_error(table, measure.chain_schedule(), 1e-6) == pytest.approx(2.0, rel=1e-6)


def test_grid_error_reads_the_end_of_each_dwell(tmp_path):
    # a ramp of 1 uA/us over the last microsecond averages to -0.5 uA, 2.5 % of full scale
    table = grid_table(tmp_path, {}, drifts={5: 1.0})
    assert measure.grid_error(table, measure.chain_schedule(), 1e-6) == pytest.approx(2.5, rel=1e-6)


def test_grid_error_refuses_inputs_off_the_schedule(tmp_path):
    schedule = measure.chain_schedule()
    shifted = [(iy, ix, begin, end) for ix, iy, begin, end in schedule]
    table = grid_table(tmp_path, {}, schedule=shifted)
    with pytest.raises(measure.MeasureError):
        measure.grid_error(table, schedule, 1e-6)


def test_grid_drift_of_a_ramp_is_its_slope_over_the_gap_between_windows(tmp_path):
    # 0.01 uA/us over the 0.8 us between window starts is 8 nA, 0.04 % of full scale
    for slope in (0.01, -0.01):
        drift, point = measure.grid_drift(grid_table(tmp_path, {}, drifts={6: slope}), measure.chain_schedule())
        assert drift == pytest.approx(0.04, rel=1e-6)
        assert point == (2e-6, 5e-6)


def test_grid_drift_picks_the_larger_point_in_either_order(tmp_path):
    schedule = measure.chain_schedule()
    for drifts, point in (({0: 0.02, 15: -0.05}, (10e-6, 10e-6)), ({0: -0.05, 15: 0.02}, (1e-6, 1e-6))):
        drift, where = measure.grid_drift(grid_table(tmp_path, {}, drifts=drifts), schedule)
        assert drift == pytest.approx(0.2, rel=1e-6)
        assert where == point


def test_grid_drift_ignores_a_step_settled_before_the_last_microsecond(tmp_path):
    table = grid_table(tmp_path, {})
    schedule = measure.chain_schedule()
    ix, iy, begin, end = schedule[4]
    time, iout = table["time"], table["iout"]
    for index, t in enumerate(time):
        if begin < t < end - 1.05e-6:
            iout[index] += 1e-6
    drift, _ = measure.grid_drift(table, schedule)
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_grid_drift_refuses_a_dwell_shorter_than_its_span(tmp_path):
    table = grid_table(tmp_path, {})
    schedule = measure.chain_schedule()
    ix, iy, begin, end = schedule[2]
    schedule[2] = (ix, iy, end - 0.5e-6, end)
    with pytest.raises(measure.MeasureError):
        measure.grid_drift(table, schedule)


LOW_END = [(1, 1), (1, 2), (1, 5), (2, 1), (2, 2), (5, 1)]


def grid_index(ix, iy):
    return [(round(a * 1e6), round(b * 1e6)) for a, b, _, _ in measure.chain_schedule()].index((ix, iy))


def test_low_end_takes_the_points_of_1_ua_or_less():
    schedule = measure.chain_schedule()
    low = [(round(ix * 1e6), round(iy * 1e6)) for ix, iy, _, _ in schedule if ix * iy / 5e-6 <= 1e-6 * (1 + 1e-9)]
    assert sorted(low) == LOW_END


def test_low_end_error_ignores_the_points_above_1_ua(tmp_path):
    # (1, 2) reads 0.008 uA for 0.4 uA, 1.96 % of 20 uA; (2, 5) is 3 % off but above the low end
    table = grid_table(tmp_path, {grid_index(1, 2): -0.392e-6, grid_index(2, 5): 0.6e-6})
    error, point = measure.low_end_error(table, measure.chain_schedule(), 1e-6)
    assert error == pytest.approx(1.96, rel=1e-6)
    assert point == (1e-6, 2e-6)
    assert measure.grid_error(table, measure.chain_schedule(), 1e-6) == pytest.approx(3.0, rel=1e-6)


def test_low_end_error_picks_the_worst_in_either_order(tmp_path):
    for errors, point in (({grid_index(1, 1): -0.04e-6, grid_index(5, 1): 0.1e-6}, (5e-6, 1e-6)),
                          ({grid_index(1, 1): -0.1e-6, grid_index(5, 1): 0.04e-6}, (1e-6, 1e-6))):
        error, where = measure.low_end_error(grid_table(tmp_path, errors), measure.chain_schedule(), 1e-6)
        assert error == pytest.approx(0.5, rel=1e-6)
        assert where == point


def test_low_end_error_refuses_another_iw(tmp_path):
    table = grid_table(tmp_path, {})
    table["iw"] = [value * 2 for value in table["iw"]]
    with pytest.raises(measure.MeasureError):
        measure.low_end_error(table, measure.chain_schedule(), 1e-6)


def test_low_end_error_refuses_a_grid_without_a_low_end(tmp_path):
    table = grid_table(tmp_path, {})
    upper = [point for point in measure.chain_schedule() if point[0] * point[1] / 5e-6 > 1e-6]
    with pytest.raises(measure.MeasureError):
        measure.low_end_error(table, upper, 1e-6)


def test_low_end_error_fails_without_its_currents(tmp_path):
    table = grid_table(tmp_path, {})
    del table["iout"]
    with pytest.raises(measure.MeasureError):
        measure.low_end_error(table, measure.chain_schedule(), 1e-6)


def test_schedule_follows_the_grid_with_the_longer_dwells():
    schedule = measure.chain_schedule()
    assert [(ix, iy) for ix, iy, _, _ in schedule] == [(ix, iy) for ix in measure.GRID for iy in measure.GRID]
    assert schedule[0][2] == pytest.approx(measure.CHAIN_START)
    for (_, _, _, end), (_, _, begin, _) in zip(schedule, schedule[1:]):
        assert begin == end
    dwells = {(round(ix * 1e6), round(iy * 1e6)): end - begin for ix, iy, begin, end in schedule}
    for point, dwell in dwells.items():
        assert dwell == pytest.approx(measure.LONGER_DWELLS.get(point, measure.DWELL))


def test_chain_deck_follows_the_schedule():
    with open(measure.CHAIN_DECK) as handle:
        deck = handle.read()
    schedule = measure.chain_schedule()
    for axis, source in enumerate(("ix", "iy")):
        measure.check_pwl(measure.deck_pwl(deck, source), measure.chain_pwl(schedule, axis), source)
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.MULTILINE)
    assert measure.spice_number(stop.group(1)) == pytest.approx(schedule[-1][3])


def test_pwl_check_sees_a_moved_breakpoint():
    deck = "t\nix 0 nx pwl(0 10u 15u 10u 15.01u 1u\n+ 18u 1u)\n.end\n"
    found = measure.deck_pwl(deck, "ix")
    assert [value for pair in found for value in pair] == pytest.approx([0.0, 10e-6, 15e-6, 10e-6, 15.01e-6, 1e-6, 18e-6, 1e-6])
    measure.check_pwl(found, [(0.0, 10e-6), (15e-6, 10e-6), (15.01e-6, 1e-6), (18e-6, 1e-6)], "ix")
    for expected in ([(0.0, 10e-6), (15e-6, 10e-6), (15.01e-6, 1e-6), (19e-6, 1e-6)],
                     [(0.0, 10e-6), (15e-6, 10e-6), (15.01e-6, 2e-6), (18e-6, 2e-6)],
                     [(0.0, 10e-6), (15e-6, 10e-6), (15.01e-6, 1e-6)]):
        with pytest.raises(measure.MeasureError):
            measure.check_pwl(found, expected, "ix")


def test_spice_numbers_take_their_suffixes():
    assert measure.spice_number("15.01u") == pytest.approx(15.01e-6)
    assert measure.spice_number("2.5n") == pytest.approx(2.5e-9)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("3m") == pytest.approx(3e-3)
    assert measure.spice_number("1e-6") == pytest.approx(1e-6)
    assert measure.spice_number("10uA") == pytest.approx(10e-6)


def test_garbled_pwl_fails():
    for deck in ("ix 0 nx pwl(0 10u 15u)\n", "ix 0 nx pwl(0 10u 15u x)\n", "ix 0 nx dc 10u\n", "iy 0 ny pwl(0 1u 1u 1u)\n"):
        with pytest.raises(measure.MeasureError):
            measure.deck_pwl(deck, "ix")


def test_settle_time_of_a_first_order_step():
    tau = 0.1e-6
    time = [i * 1e-9 for i in range(3000)]
    values = [1.0 if t < 1e-6 else 10.0 - 9.0 * math.exp(-(t - 1e-6) / tau) for t in time]
    # 1 % of 10 is reached when 9 exp(-t/tau) = 0.1, t = tau ln 90
    assert measure.settle_time(time, values, 1e-6, 0.01) == pytest.approx(tau * math.log(90), abs=2e-9)


def test_settle_time_sees_a_late_excursion_either_way():
    time = [i * 1e-8 for i in range(400)]
    up = [10.0] * 400
    up[200] = 10.5
    down = [10.0] * 400
    down[200] = 9.5
    for values in (up, down):
        assert measure.settle_time(time, values, 0.0, 0.01) == pytest.approx(2e-6)


def test_settle_time_to_a_given_value():
    tau = 0.2e-6
    time = [i * 1e-9 for i in range(6000)]
    values = [40.0 if t < 1e-6 else 4.0 + 36.0 * math.exp(-(t - 1e-6) / tau) for t in time]
    # 1 % of 4 is reached when 36 exp(-t/tau) = 0.04, t = tau ln 900
    assert measure.settle_time(time, values, 1e-6, 0.01, final=4.0) == pytest.approx(tau * math.log(900), abs=2e-9)
    # a band about 3.98 is entered at 36 exp(-t/tau) = 0.0198, t = tau ln 1818
    assert measure.settle_time(time, values, 1e-6, 0.01, final=3.98) == pytest.approx(tau * math.log(36 / 0.0198), abs=2e-9)


def test_settle_time_refuses_an_output_held_away_from_the_given_value():
    time = [i * 1e-8 for i in range(500)]
    values = [40.0] * 100 + [36.0] * 400
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 1e-6, 0.01, final=4.0)


def sweep_up_and_back(up, down):
    forced = [0.0, 10.0, 20.0, 30.0, 40.0, 30.0, 20.0, 10.0, 0.0]
    return forced, up + down


def test_hysteresis_is_the_largest_gap_between_the_ways():
    forced, values = sweep_up_and_back([4.0, 30.0, 60.0, 90.0, 119.0], [90.0, 60.5, 30.0, 4.2])
    assert measure.hysteresis(forced, values) == pytest.approx(0.5)
    # a latched way down sits above the way up, a lost one below
    forced, values = sweep_up_and_back([4.0, 30.0, 60.0, 90.0, 119.0], [90.0, 60.0, 30.0, 36.0])
    assert measure.hysteresis(forced, values) == pytest.approx(32.0)
    forced, values = sweep_up_and_back([4.0, 30.0, 60.0, 90.0, 119.0], [90.0, 60.0, 28.0, 4.0])
    assert measure.hysteresis(forced, values) == pytest.approx(2.0)


def test_hysteresis_picks_the_larger_gap_in_either_order():
    for down in ([89.0, 60.0, 27.0, 4.0], [87.0, 60.0, 29.0, 4.0]):
        forced, values = sweep_up_and_back([4.0, 30.0, 60.0, 90.0, 119.0], down)
        assert measure.hysteresis(forced, values) == pytest.approx(3.0)


def test_hysteresis_interpolates_the_way_down():
    forced = [0.0, 10.0, 20.0, 40.0, 25.0, 5.0, 0.0]
    values = [0.0, 10.0, 20.0, 40.0, 25.0, 5.0, 0.0]
    assert measure.hysteresis(forced, values) == pytest.approx(0.0, abs=1e-12)
    values[4] = 28.0
    # at 20 the way down reads 5 + (20 - 5) / 20 * 23 = 22.25
    assert measure.hysteresis(forced, values) == pytest.approx(2.25)


def test_hysteresis_refuses_a_broken_sweep():
    up = [4.0, 30.0, 60.0, 90.0, 119.0]
    for forced, values in (
        ([0.0, 10.0, 20.0, 30.0, 40.0], up),
        ([0.0, 10.0, 20.0, 30.0, 40.0, 30.0, 20.0, 10.0, 5.0], up + [90.0, 60.0, 30.0, 10.0]),
        ([0.0, 10.0, 10.0, 30.0, 40.0, 30.0, 20.0, 10.0, 0.0], up + [90.0, 60.0, 30.0, 4.0]),
        ([0.0, 10.0, 20.0, 30.0, 40.0, 30.0, 20.0, 10.0, 0.0], [4.0, 3.0, 2.0, 1.0, 0.5, 1.0, 2.0, 3.0, 4.0]),
        ([0.0, 10.0, 20.0], [4.0, 30.0]),
    ):
        with pytest.raises(measure.MeasureError):
            measure.hysteresis(forced, values)


def recovery_files(folder, gaps, returns, tops=None):
    """Sweeps with a gap on the way down, and releases that relax with a given time constant."""
    for point, gap in gaps.items():
        normal = point * 2e-6
        forced = [step * 1e-6 for step in range(0, 41, 5)] + [step * 1e-6 for step in range(35, -1, -5)]
        up = [normal + 2.5 * f for f in forced[:9]]
        down = [normal + 2.5 * f for f in forced[9:]]
        down[-2] += gap * normal
        write(folder / f"recovery_dc_{point}.dat", ["v-sweep", "iout", "forced"],
              [[index, value, f] for index, (value, f) in enumerate(zip(up + down, forced))])
        level = (40e-6 - normal) / 2.5
        for name, held_current, tau in (("tran", level, returns[point]), ("top", 40e-6, (tops or returns)[point])):
            start = normal + 2.5 * held_current
            rows = []
            for step in range(8001):
                t = step * 1e-9
                held = t < measure.RELEASE
                iout = normal + (start - normal) * (1.0 if held else math.exp(-(t - measure.RELEASE) / tau))
                rows.append([t, iout, held_current if held else 0.0])
            write(folder / f"recovery_{name}_{point}.dat", ["time", "iout", "forced"], rows)


def test_recovery_reports_the_worse_point_in_either_order(tmp_path, capsys):
    # from 40 uA the output relaxes into 1 % of 4 uA after tau ln 900, and into 1 % of 20 uA after tau ln 100;
    # from the top (104 and 120 uA) after tau ln 2500 and tau ln 500
    cases = (
        ({2: 0.01, 10: 0.03}, {2: 0.5e-6, 10: 0.2e-6}, 0.5 * math.log(900), 0.5 * math.log(2500)),
        ({2: 0.03, 10: 0.01}, {2: 0.2e-6, 10: 0.5e-6}, 0.5 * math.log(100), 0.5 * math.log(500)),
    )
    for gaps, returns, slowest, slowest_top in cases:
        recovery_files(tmp_path, gaps, returns)
        assert measure.main(["recovery", "--dir", str(tmp_path)]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["hysteresis_pct"]) == pytest.approx(3.0, rel=1e-3)
        assert float(lines["return_us"]) == pytest.approx(slowest, abs=2e-3)
        assert float(lines["return_top_us"]) == pytest.approx(slowest_top, abs=2e-3)
        assert float(lines["held_ix2_ua"]) == pytest.approx(14.4, rel=1e-6)
        assert float(lines["normal_ix10_ua"]) == pytest.approx(20.0)
        assert float(lines["returned_ix2_ua"]) == pytest.approx(4.0)


def test_recovery_fails_when_the_output_never_reaches_twice_full_scale(tmp_path, capsys):
    recovery_files(tmp_path, {2: 0.0, 10: 0.0}, {2: 0.2e-6, 10: 0.2e-6})
    path = tmp_path / "recovery_dc_2.dat"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = f"{4e-6 + 0.5 * float(row[2]):.6e}"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    assert measure.main(["recovery", "--dir", str(tmp_path)]) == 1
    assert "never takes the output" in capsys.readouterr().err


def test_recovery_fails_without_a_release(tmp_path, capsys):
    recovery_files(tmp_path, {2: 0.0, 10: 0.0}, {2: 0.2e-6, 10: 0.2e-6})
    os.remove(tmp_path / "recovery_tran_10.dat")
    assert measure.main(["recovery", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_recovery_fails_when_the_forced_current_is_not_released(tmp_path, capsys):
    recovery_files(tmp_path, {2: 0.0, 10: 0.0}, {2: 0.2e-6, 10: 0.2e-6})
    path = tmp_path / "recovery_tran_2.dat"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = "1.44e-05"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    assert measure.main(["recovery", "--dir", str(tmp_path)]) == 1
    assert "released" in capsys.readouterr().err


def test_fall_reads_the_settling_of_a_falling_step(tmp_path, capsys):
    tau = 0.3e-6
    rows = []
    for step in range(10001):
        t = step * 1e-9
        rows.append([t, 10e-6 if t < 2e-6 else 1e-6 + 9e-6 * math.exp(-(t - 2e-6) / tau)])
    write(tmp_path / "fall.dat", ["time", "iout"], rows)
    assert measure.main(["fall", "--dir", str(tmp_path)]) == 0
    # 1 % of 1 uA is reached when 9 exp(-t/tau) = 0.01, t = tau ln 900
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_us"]) == pytest.approx(tau * math.log(900) * 1e6, abs=2e-3)
    assert float(lines["wrong_way_pct"]) == 0.0


def step_response(start, final, dip, tau=0.2e-6):
    """A step at STEP_AT that first swings by dip (a fraction of start) against its final move for tau, then settles."""
    time = [i * 1e-9 for i in range(6001)]
    direction = 1.0 if final > start else -1.0
    values = []
    for t in time:
        x = (t - measure.STEP_AT) / tau
        if x <= 0:
            values.append(start)
        elif x < 1:
            values.append(start - direction * dip * start * math.sin(math.pi * x))
        else:
            values.append(final + (start - final) * math.exp(-(x - 1)))
    return time, values


def test_wrong_way_of_a_rising_and_a_falling_step():
    time, values = step_response(1e-6, 10e-6, 0.0)
    assert measure.wrong_way(time, values, measure.STEP_AT) == 0.0
    time, values = step_response(1e-6, 10e-6, 0.2)
    assert measure.wrong_way(time, values, measure.STEP_AT) == pytest.approx(20.0)
    time, values = step_response(10e-6, 1e-6, 0.12)
    assert measure.wrong_way(time, values, measure.STEP_AT) == pytest.approx(12.0)


def test_wrong_way_reads_a_pure_excursion_exactly():
    time = [i * 1e-8 for i in range(600)]
    for start, final, peak in ((2.0, 8.0, 1.6), (8.0, 2.0, 9.0)):
        values = [start if t <= measure.STEP_AT else final for t in time]
        values[250] = peak
        # 0.4 below 2 is 20 %, 1 above 8 is 12.5 %
        assert measure.wrong_way(time, values, measure.STEP_AT) == pytest.approx(abs(peak - start) / start * 100)


def test_wrong_way_ignores_an_overshoot_in_the_final_direction():
    time = [i * 1e-8 for i in range(600)]
    values = [2.0 if t <= measure.STEP_AT else 8.0 for t in time]
    values[250] = 9.5
    values[260] = 1.9
    assert measure.wrong_way(time, values, measure.STEP_AT) == pytest.approx(5.0)


def test_wrong_way_picks_the_larger_excursion_in_either_order():
    time = [i * 1e-8 for i in range(600)]
    for first, second in ((1.8, 1.5), (1.5, 1.8)):
        values = [2.0 if t <= measure.STEP_AT else 8.0 for t in time]
        values[210], values[230] = first, second
        assert measure.wrong_way(time, values, measure.STEP_AT) == pytest.approx(25.0)


def test_wrong_way_refuses_a_step_that_does_not_move_or_has_no_level_before_it():
    time = [i * 1e-8 for i in range(600)]
    with pytest.raises(measure.MeasureError):
        measure.wrong_way(time, [2.0] * 600, measure.STEP_AT)
    with pytest.raises(measure.MeasureError):
        measure.wrong_way(time, [0.0 if t <= measure.STEP_AT else 8.0 for t in time], measure.STEP_AT)
    with pytest.raises(measure.MeasureError):
        measure.wrong_way(time[250:], [8.0] * 350, measure.STEP_AT)


def test_step_prints_the_wrong_way_excursion(tmp_path, capsys):
    time = [i * 1e-8 for i in range(600)]
    values = [1e-6 if t <= measure.STEP_AT else 10e-6 for t in time]
    values[205] = 0.8e-6
    write(tmp_path / "step.dat", ["time", "iout"], list(zip(time, values)))
    assert measure.main(["step", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["wrong_way_pct"]) == pytest.approx(20.0)
    assert float(lines["settle_us"]) == pytest.approx(0.05, abs=1e-6)


def test_step_fails_on_a_garbled_waveform(tmp_path, capsys):
    (tmp_path / "fall.dat").write_text("time iout\n0 1e-5\n1e-6 1e-5\n2e-6 x\n3e-6 1e-6\n")
    assert measure.main(["fall", "--dir", str(tmp_path)]) == 1
    assert "fall.dat:4" in capsys.readouterr().err


# TRANSFER CURVE
def transfer_files(folder, output, series=None):
    """The three sweeps of the transfer testbench, Iout from a function of the ideal output."""
    for name, _, iw, iy in series or measure.TRANSFER_SERIES:
        rows = []
        for step in range(181):
            level = 1.0 + 0.05 * step
            ix = level * 1e-6
            y = ix if iy is None else iy
            rows.append([level, output(ix * y / iw), ix, y, iw])
        write(folder / name, ["v-sweep", "iout", "ix", "iy", "iw"], rows)


def test_dead_zone_of_an_offset_output():
    # Iout = ideal - 0.3 uA reaches half the ideal at 0.6 uA
    ideal = [0.1e-6 * step for step in range(1, 21)]
    iout = [max(value - 0.3e-6, 0.0) for value in ideal]
    assert measure.dead_zone(ideal, iout) == pytest.approx(0.6e-6)
    assert measure.dead_zone(list(reversed(ideal)), list(reversed(iout))) == pytest.approx(0.6e-6)


def test_dead_zone_interpolates_between_points():
    # ratios 0.4 at 1 uA and 0.6 at 2 uA reach 0.5 half way
    assert measure.dead_zone([1e-6, 2e-6, 3e-6], [0.4e-6, 1.2e-6, 3e-6]) == pytest.approx(1.5e-6)


def test_dead_zone_is_zero_when_the_output_follows():
    ideal = [0.1e-6 * step for step in range(1, 21)]
    assert measure.dead_zone(ideal, [0.9 * value for value in ideal]) == 0.0


def test_dead_zone_takes_the_largest_ideal_below_half():
    # a dip below half at 1.5 uA lies above the cut-off at 0.3 uA
    ideal = [0.1e-6 * step for step in range(1, 21)]
    iout = [0.0 if value < 0.35e-6 else value for value in ideal]
    assert measure.dead_zone(ideal, iout) == pytest.approx(0.3e-6 + 0.1e-6 * 0.5 / 1.0)
    iout[14] = 0.2 * ideal[14]
    assert measure.dead_zone(ideal, iout) > 1.5e-6


def test_dead_zone_refuses_a_short_or_broken_curve():
    for ideal, iout in (([1e-6], [1e-6]), ([1e-6, 2e-6], [1e-6]), ([0.0, 1e-6], [0.0, 1e-6])):
        with pytest.raises(measure.MeasureError):
            measure.dead_zone(ideal, iout)


def test_transfer_reports_the_worst_series_in_either_order(tmp_path, capsys):
    # a fixed 0.3 uA offset gives 0.6 uA in every series
    transfer_files(tmp_path, lambda ideal: max(ideal - 0.3e-6, 0.0))
    assert measure.main(["transfer", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["dead_zone_ua"]) == pytest.approx(0.6, abs=2e-3)
    for first, second in ((0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)):
        transfer_files(tmp_path, lambda ideal: max(ideal - first, 0.0), measure.TRANSFER_SERIES[:1])
        transfer_files(tmp_path, lambda ideal: max(ideal - second, 0.0), measure.TRANSFER_SERIES[1:])
        assert measure.main(["transfer", "--dir", str(tmp_path)]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["dead_zone_ua"]) == pytest.approx(0.8, abs=2e-3)
        assert float(lines["dead_zone_iw10_ua"]) == pytest.approx(2e6 * first, abs=2e-3)


def test_transfer_curve_spans_0p1_to_20_ua(tmp_path):
    transfer_files(tmp_path, lambda ideal: ideal)
    ideals = [value for _, ideal, _ in measure.transfer_curves(str(tmp_path)) for value in ideal]
    assert min(ideals) == pytest.approx(0.1e-6)
    assert max(ideals) == pytest.approx(20e-6)


def test_transfer_fails_without_a_sweep(tmp_path, capsys):
    transfer_files(tmp_path, lambda ideal: ideal)
    os.remove(tmp_path / "transfer_ix.dat")
    assert measure.main(["transfer", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_transfer_fails_on_a_sweep_cut_short_or_fed_wrongly(tmp_path):
    transfer_files(tmp_path, lambda ideal: ideal)
    path = tmp_path / "transfer_iw5.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.transfer_curves(str(tmp_path))
    transfer_files(tmp_path, lambda ideal: ideal)
    series = [(name, label, 2 * iw, iy) for name, label, iw, iy in measure.TRANSFER_SERIES]
    with pytest.raises(measure.MeasureError):
        measure.transfer_curve(str(tmp_path / series[0][0]), series[0][2], series[0][3])
    with pytest.raises(measure.MeasureError):
        measure.transfer_curve(str(tmp_path / "transfer_ix.dat"), 10e-6, None)


def test_transfer_fails_on_a_garbled_line(tmp_path, capsys):
    transfer_files(tmp_path, lambda ideal: ideal)
    path = tmp_path / "transfer_iw10.dat"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["transfer", "--dir", str(tmp_path)]) == 1
    assert "transfer_iw10.dat:8" in capsys.readouterr().err


def test_peak_to_peak_of_a_sine():
    time = [i * 1e-9 for i in range(5000)]
    values = [10e-6 + 0.1e-6 * math.sin(2 * math.pi * 1e6 * t) for t in time]
    assert measure.peak_to_peak(time, values, 0.0, 5e-6) == pytest.approx(0.2e-6, rel=1e-3)


def test_first_rise_interpolates():
    assert measure.first_rise([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], 0.9) == pytest.approx(1.5)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time iout\n0 1\n1e-9 nonsense\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time iout ix\n0 1 2\n1e-9 1\n2e-9 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 1.001)


def test_window_may_end_on_the_last_sample_up_to_rounding():
    assert measure.average([0.0, 7e-5], [1.0, 1.0], 6.9e-5, 7e-5 + 1e-18) == pytest.approx(1.0)


def test_never_settling_fails():
    time = [i * 1e-9 for i in range(100)]
    values = [1.0 if i % 2 else 2.0 for i in range(100)]
    values[-1] = 1.5
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 0.0, 0.01)


def test_command_fails_without_its_waveform(tmp_path, capsys):
    assert measure.main(["step", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def logic_table(tmp_path, code, done_at):
    names = ["time", "vdd", "done"] + [f"t{bit}" for bit in range(5)]
    rows = []
    for t in (0.0, done_at - 1e-9, done_at + 1e-9, 2 * done_at):
        level = 1.8 if t > done_at else 0.0
        rows.append([t, 1.8, level] + [1.8 * ((code >> bit) & 1) for bit in range(5)])
    return measure.read_table(write(tmp_path / "logic.dat", names, rows))


def test_code_reads_each_bit_with_t0_as_lsb(tmp_path):
    assert measure.code_at(logic_table(tmp_path, 13, 1e-6), 1.5e-6) == 13
    assert measure.code_at(logic_table(tmp_path, 22, 1e-6), 1.5e-6) == 22


def test_first_rise_after_a_given_time_skips_earlier_edges():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.8, 0.0, 0.0, 1.8, 1.8]
    assert measure.first_rise(time, values, 0.9, after=2.0) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, values, 0.9, after=4.5)

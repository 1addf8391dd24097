import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import measure4  # noqa: E402


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


# SCHEDULE
def test_every_channel_reads_every_grid_point_once():
    slots = measure4.chain4_schedule()
    assert len(slots) == 16
    grid = {(ix, iy) for ix in measure.GRID for iy in measure.GRID}
    for channel in range(4):
        assert {points[channel] for _, _, points in slots} == grid


def test_channels_read_different_points_in_every_slot():
    for _, _, points in measure4.chain4_schedule():
        assert len(set(points)) == 4


def test_channel_zero_follows_the_single_chain():
    single = measure.chain_schedule()
    slots = measure4.chain4_schedule()
    assert [points[0] for _, _, points in slots] == [(ix, iy) for ix, iy, _, _ in single]


def test_a_slot_lasts_as_long_as_its_longest_dwell():
    single = {(ix, iy): end - begin for ix, iy, begin, end in measure.chain_schedule()}
    for begin, end, points in measure4.chain4_schedule():
        assert end - begin == pytest.approx(max(single[point] for point in points))


def test_the_deck_holds_the_schedule():
    with open(os.path.join(measure4.BENCH_DIR, "chain4.sp")) as handle:
        deck = handle.read()
    slots = measure4.chain4_schedule()
    for channel in range(4):
        for axis, name in enumerate(("ix", "iy")):
            measure.check_pwl(measure.deck_pwl(deck, f"{name}{channel}"), measure4.chain4_pwl(slots, channel, axis), name)


# GRID ERROR PER CHANNEL
def chain4_table(tmp_path, errors):
    """A four-channel chain waveform with an output error per (channel, slot)."""
    slots = measure4.chain4_schedule()
    names = ["time", "iw"] + [f"{name}{channel}" for channel in range(4) for name in ("iout", "ix", "iy")]
    rows = []
    for slot, (begin, end, points) in enumerate(slots):
        for t in (begin + 1e-9, end - 1e-6, end):
            row = [t, 5e-6]
            for channel, (ix, iy) in enumerate(points):
                row += [ix * iy / 5e-6 + errors.get((channel, slot), 0.0), ix, iy]
            rows.append(row)
    return measure.read_table(write(tmp_path / "chain4.dat", names, rows)), slots


def test_grid_error_is_taken_per_channel(tmp_path):
    table, slots = chain4_table(tmp_path, {(1, 3): 0.2e-6, (2, 7): -0.4e-6})
    assert measure4.channel_grid_error(table, slots, 0)[0] == pytest.approx(0.0, abs=1e-9)
    assert measure4.channel_grid_error(table, slots, 1)[0] == pytest.approx(1.0, rel=1e-6)
    error, where = measure4.channel_grid_error(table, slots, 2)
    assert error == pytest.approx(2.0, rel=1e-6)
    assert where == slots[7][2][2]


def test_grid_error_picks_the_worst_in_either_order(tmp_path):
    table, slots = chain4_table(tmp_path, {(3, 2): -0.1e-6, (3, 9): 0.3e-6})
    assert measure4.channel_grid_error(table, slots, 3)[0] == pytest.approx(1.5, rel=1e-6)
    table, slots = chain4_table(tmp_path, {(3, 2): 0.3e-6, (3, 9): -0.1e-6})
    assert measure4.channel_grid_error(table, slots, 3)[0] == pytest.approx(1.5, rel=1e-6)


def test_grid_error_fails_when_an_input_misses_its_schedule(tmp_path):
    table, slots = chain4_table(tmp_path, {})
    table["ix2"] = [value * 1.1 for value in table["ix2"]]
    with pytest.raises(measure.MeasureError):
        measure4.channel_grid_error(table, slots, 2)


# CROSSTALK
def cross_table(tmp_path, moves):
    """Channels 1 to 3 at 5, 4 and 20 uA, each moved by a given current between 5 and 6 us."""
    readings = [1e-6, 5e-6, 4e-6, 20e-6]
    rows = []
    for t in [i * 0.1e-6 for i in range(81)]:
        row = [t]
        for channel, reading in enumerate(readings):
            late = 5e-6 <= t <= 6e-6
            row.append(reading + (moves.get(channel, 0.0) if late else 0.0))
        rows.append(row)
    return measure.read_table(write(tmp_path / "cross4.dat", ["time", "iout0", "iout1", "iout2", "iout3"], rows))


def test_crosstalk_is_in_percent_of_each_channels_own_reading(tmp_path):
    move, channel = measure4.crosstalk(cross_table(tmp_path, {1: 0.02e-6, 2: -0.04e-6}))
    assert move == pytest.approx(1.0, rel=1e-6)
    assert channel == 2


def test_crosstalk_picks_the_worst_in_either_order(tmp_path):
    assert measure4.crosstalk(cross_table(tmp_path, {1: -0.04e-6, 2: 0.02e-6}))[0] == pytest.approx(0.8, rel=1e-6)
    assert measure4.crosstalk(cross_table(tmp_path, {1: 0.02e-6, 2: -0.04e-6}))[1] == 2


def test_crosstalk_ignores_the_driven_channel(tmp_path):
    assert measure4.crosstalk(cross_table(tmp_path, {0: 5e-6}))[0] == pytest.approx(0.0, abs=1e-9)


def test_crosstalk_fails_on_a_run_that_ends_too_early(tmp_path):
    rows = [[t * 1e-6, 1e-6, 5e-6, 4e-6, 20e-6] for t in range(5)]
    table = measure.read_table(write(tmp_path / "cross4.dat", ["time", "iout0", "iout1", "iout2", "iout3"], rows))
    with pytest.raises(measure.MeasureError):
        measure4.crosstalk(table)


# PAIR ERRORS
def test_pair_errors_are_signed_percent_of_each_reading(tmp_path):
    names = ["time", "iw"] + [f"{name}{channel}" for channel in range(4) for name in ("iout", "ix", "iy")]
    rows = []
    for t in (0.0, 1e-6, 2e-6):
        rows.append([t, 5e-6, 4.04e-6, 10e-6, 2e-6, 3.96e-6, 10e-6, 2e-6, 4e-6, 10e-6, 2e-6, 4.08e-6, 10e-6, 2e-6])
    errors = measure4.pair_errors(measure.read_table(write(tmp_path / "mismatch4.dat", names, rows)))
    assert errors == pytest.approx([1.0, -1.0, 0.0, 2.0], abs=1e-9)


def test_missing_waveform_fails(tmp_path):
    assert measure4.main(["cross4", "--dir", str(tmp_path)]) == 1


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "mismatch4.dat").write_text("time iw\n0 5e-6\n1e-6 garbage\n2e-6 5e-6\n")
    assert measure4.main(["mismatch4", "--dir", str(tmp_path)]) == 1

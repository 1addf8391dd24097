import math
import os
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


def grid_table(tmp_path, errors):
    names = ["time", "iout", "ix", "iy", "iw"]
    rows = []
    start, dwell = 15e-6, 3e-6
    rows.append([0.0, 0.0, 10e-6, 10e-6, 5e-6])
    for index in range(16):
        ix = measure.GRID[index // 4]
        iy = measure.GRID[index % 4]
        iout = ix * iy / 5e-6 + errors.get(index, 0.0)
        for t in (start + index * dwell + 1e-9, start + (index + 1) * dwell):
            rows.append([t, iout, ix, iy, 5e-6])
    return measure.read_table(write(tmp_path / "chain.dat", names, rows))


def test_grid_error_finds_the_worst_point_as_percent_of_full_scale(tmp_path):
    table = grid_table(tmp_path, {3: 0.2e-6, 12: -0.4e-6})
    assert measure.grid_error(table, 15e-6, 3e-6, 2e-6) == pytest.approx(2.0, rel=1e-6)


def test_grid_error_picks_the_worst_in_either_order(tmp_path):
    table = grid_table(tmp_path, {3: -0.4e-6, 12: 0.2e-6})
    assert measure.grid_error(table, 15e-6, 3e-6, 2e-6) == pytest.approx(2.0, rel=1e-6)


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

import csv
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import linearity  # noqa: E402
import plots  # noqa: E402
from measure import TRANSFER_SERIES, MeasureError  # noqa: E402

SUPPLY_LOG = """
No. of Data Rows : 3
supply rejection, frequency in Hz against uA/V
  100 2.70038
  1000 2.70042
  1E+06 1.5
 floor               =  2.700386e+00
 worst_ua_per_v = 2.70042
"""

STEP_DAT = """ time              iout
 0.0000000000e+00  9.7033082922e-07
 2.0000000000e-06  9.7033082922e-07
 4.0000000000e-06  9.7400000000e-06
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# SUPPLY LOG
def test_supply_log_gives_the_series(tmp_path):
    frequency, rejection = plots.read_supply_log(write(tmp_path, "run.log", SUPPLY_LOG))
    assert frequency == [100, 1000, 1e6]
    assert rejection == [2.70038, 2.70042, 1.5]


@pytest.mark.parametrize("text", [
    SUPPLY_LOG.replace("supply rejection, frequency in Hz against uA/V", "supply rejection"),
    SUPPLY_LOG.replace("2.70042", "2.7x042"),
    SUPPLY_LOG.replace("  1000 2.70042", "  10O0 2.70042"),
    SUPPLY_LOG.replace("  1E+06 1.5", "  1E+06"),
    SUPPLY_LOG.replace("  100 2.70038", "  100 nan"),
    "supply rejection, frequency in Hz against uA/V\n floor = 2.7\n",
    "supply rejection, frequency in Hz against uA/V\n  100 2.7\n  1000 2.7\n",
], ids=["header", "garbled_value", "garbled_frequency", "one_field", "not_finite", "empty", "cut_short"])
def test_supply_log_faults_raise(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_supply_log(write(tmp_path, "run.log", text))


def test_missing_supply_log_raises(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_supply_log(str(tmp_path / "run.log"))


# STEP TABLE
def test_step_table_gives_the_series(tmp_path):
    time, iout = plots.read_step(write(tmp_path, "step.dat", STEP_DAT))
    assert time == [0.0, 2e-6, 4e-6]
    assert iout == [9.7033082922e-07, 9.7033082922e-07, 9.74e-06]


@pytest.mark.parametrize("text", [
    STEP_DAT.split("\n", 1)[1],
    STEP_DAT.replace("9.7400000000e-06", "9.74OOe-06"),
    STEP_DAT.replace(" 4.0000000000e-06  9.7400000000e-06", " 4.0000000000e-06"),
    " time              iout\n",
    "",
], ids=["header", "garbled", "one_field", "empty", "blank"])
def test_step_table_faults_raise(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_step(write(tmp_path, "step.dat", text))


def test_missing_step_table_raises(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_step(str(tmp_path / "step.dat"))


# TRANSFER CURVE
def transfer_run(tmp_path, corners, offset=0.3e-6):
    """A run folder whose transfer sweeps read their ideal output less a fixed offset."""
    for corner in corners:
        folder = tmp_path / "spec" / "transfer" / corner
        folder.mkdir(parents=True)
        for name, _, iw, iy in TRANSFER_SERIES:
            lines = ["v-sweep iout ix iy iw"]
            for step in range(181):
                ix = (1.0 + 0.05 * step) * 1e-6
                y = ix if iy is None else iy
                lines.append(f"{ix * 1e6:.4e} {max(ix * y / iw - offset, 0.0):.6e} {ix:.6e} {y:.6e} {iw:.6e}")
            (folder / name).write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def test_transfer_plot_is_drawn_for_every_corner(tmp_path):
    run = transfer_run(tmp_path / "run", ["ff_hot", "tt", "ss_cold"])
    out = tmp_path / "plots"
    out.mkdir()
    plots.transfer(run, str(out), "run")
    assert (out / "transfer.png").stat().st_size > 0


def test_transfer_plot_without_runs_raises(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.transfer(str(tmp_path), str(tmp_path), "run")


def test_transfer_plot_with_a_garbled_sweep_raises(tmp_path):
    run = transfer_run(tmp_path / "run", ["tt"])
    path = tmp_path / "run" / "spec" / "transfer" / "tt" / TRANSFER_SERIES[1][0]
    path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    with pytest.raises(MeasureError):
        plots.transfer(run, str(tmp_path), "run")


# LINEARITY ARITHMETIC
class StubChain:
    """2 % high at the mid code, exact at the calibrated code."""

    code = 21

    def calibrate(self, iw):
        return self.code

    def output(self, ix, iy, iw, code):
        return ix * iy / iw * (1.02 if code == linearity.MID_CODE else 1.0)


def test_errors_keep_full_scale_and_reading_apart():
    # 4 uA ideal, 5 uA out: 5 % of 20 uA, 25 % of reading
    full_scale, reading = linearity.errors(5e-6, 2e-6, 10e-6, 5e-6)
    assert full_scale == pytest.approx(5.0)
    assert reading == pytest.approx(25.0)

    # 50 uA ideal, 51 uA out: 5 % of 20 uA, 2 % of reading
    full_scale, reading = linearity.errors(51e-6, 10e-6, 10e-6, 2e-6)
    assert full_scale == pytest.approx(5.0)
    assert reading == pytest.approx(2.0)


def test_sweep_on_stub_chain():
    rows = linearity.sweep(StubChain(), "tt", iw_values=[5.0], currents=[1.0, 10.0])
    assert len(rows) == 4
    for row in rows:
        ideal = row["ix_ua"] * row["iy_ua"] / row["iw_ua"]
        assert row["code"] == StubChain.code
        assert row["before_reading_pct"] == pytest.approx(2.0)
        assert row["before_fs_pct"] == pytest.approx(0.02 * ideal / 20 * 100)
        assert row["after_fs_pct"] == pytest.approx(0.0, abs=1e-9)
        assert row["after_reading_pct"] == pytest.approx(0.0, abs=1e-9)

    summary = linearity.summarize(rows)
    assert summary == [pytest.approx({"corner": "tt", "iw_ua": 5.0, "code": 21, "worst_before_fs_pct": 2.0,
                                      "worst_after_fs_pct": 0.0, "worst_before_reading_pct": 2.0,
                                      "worst_after_reading_pct": 0.0, "worst_before_reading_above_floor_pct": 2.0,
                                      "worst_after_reading_above_floor_pct": 0.0, "largest_cut_off_ua": 0.0}, abs=1e-9)]


def test_reading_floor_and_cut_off_in_both_orders():
    rows = [{"corner": "tt", "iw_ua": 5.0, "ix_ua": ix, "iy_ua": iy, "code": 3, "before_fs_pct": 0.0, "after_fs_pct": 0.0,
             "before_reading_pct": before, "after_reading_pct": after}
            for ix, iy, before, after in [(1.0, 1.0, 50.0, -100.0), (10.0, 2.0, -4.0, 3.0), (2.0, 10.0, 1.0, -5.0), (1.0, 2.0, 0.0, -100.0)]]
    entry = linearity.summarize(rows)[0]
    assert entry["worst_after_reading_pct"] == pytest.approx(100.0)
    assert entry["worst_before_reading_above_floor_pct"] == pytest.approx(4.0)
    assert entry["worst_after_reading_above_floor_pct"] == pytest.approx(5.0)
    assert entry["largest_cut_off_ua"] == pytest.approx(0.4)


def model_folder(tmp_path, text="{}"):
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(text)
    return str(tmp_path)


def test_main_writes_both_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(linearity, "load_chain", lambda path: (StubChain(), {"corner": "tt", "code": 21}))
    folder = model_folder(tmp_path)
    assert linearity.main([folder]) == 0
    with open(os.path.join(folder, "linearity.csv")) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(linearity.IW_UA) * len(linearity.CURRENTS_UA) ** 2
    row = next(row for row in rows if (row["iw_ua"], row["ix_ua"], row["iy_ua"]) == ("10", "10", "10"))
    assert float(row["before_fs_pct"]) == pytest.approx(1.0)
    assert float(row["before_reading_pct"]) == pytest.approx(2.0)
    with open(os.path.join(folder, "summary.csv")) as handle:
        assert len(list(csv.DictReader(handle))) == len(linearity.IW_UA)
    assert "tt" in capsys.readouterr().out


def test_folder_without_model_fails(tmp_path, capsys):
    assert linearity.main([str(tmp_path)]) == 1
    assert "model.json" in capsys.readouterr().err


def test_unreadable_model_fails(tmp_path, capsys):
    assert linearity.main([model_folder(tmp_path, "{not json")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_non_finite_output_fails(tmp_path, monkeypatch, capsys):
    class Broken(StubChain):
        def output(self, ix, iy, iw, code):
            return float("nan")

    monkeypatch.setattr(linearity, "load_chain", lambda path: (Broken(), {"corner": "tt", "code": 21}))
    assert linearity.main([model_folder(tmp_path)]) == 1
    assert "not finite" in capsys.readouterr().err


def test_missing_layout_picture_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.drawn_core(str(tmp_path / "core_layout.png"), str(tmp_path), "run")

import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import variation  # noqa: E402
from putratio_model import ModelError  # noqa: E402


def geometries():
    sizes = {"loop": ("pfet_01v8_lvt", 20, 8)}
    names = {source.geometry for source in variation.sources()}
    return {name: variation.Geometry(*sizes.get(name, ("nfet_01v8", 16, 8)), None, None, None, None, None)
            for name in names}


def parts(value=(0.0, 0.0)):
    return {source.name: value for source in variation.sources() if not source.feeder}


# MODEL GROUPS
def test_groups_add_their_sources_in_quadrature():
    shares = parts()
    shares["w_replica_x"] = (0.0, 0.3)
    shares["w_replica_y"] = (0.0, -0.4)
    shares["gm_loop_x"] = (1.2, 0.0)
    rows = {group: (devices, before, after) for group, devices, before, after in variation.budget(shares, geometries())}
    assert rows["W replica legs to the folds"][2] == pytest.approx(0.5)
    assert rows["geometric-mean loop devices"][1] == pytest.approx(1.2)
    assert rows["X diode"][1:] == (0.0, 0.0)


def test_group_sizes_count_the_units_of_each_size():
    rows = {group: devices for group, devices, _, _ in variation.budget(parts(), geometries())}
    assert rows["X quarter legs into the sums"] == "2 x nfet_01v8 16/8"
    assert rows["W diode"] == "8 x nfet_01v8 16/8"
    assert rows["geometric-mean loop devices"] == "4 x pfet_01v8_lvt 20/8"


def test_budget_refuses_a_source_outside_the_groups():
    shares = parts()
    shares["stray"] = (0.1, 0.1)
    with pytest.raises(ModelError):
        variation.budget(shares, geometries())
    del shares["stray"]
    del shares["w_diode"]
    with pytest.raises(ModelError):
        variation.budget(shares, geometries())


# CORNER TABLE
def write(path, rows):
    with open(path, "w") as handle:
        handle.write("group,devices,before_sigma_pct,after_sigma_pct\n")
        for row in rows:
            handle.write(",".join(str(field) for field in row) + "\n")
    return str(path)


def test_table_puts_each_corner_in_its_column(tmp_path):
    tt = budget.read_budget(write(tmp_path / "tt.csv", [("W diode", "8 x nfet_01v8 16/8", 0.3, 0.4), ("PMOS folds", "6 x pfet_01v8 32/16", 0, 1.2)]))
    hot = budget.read_budget(write(tmp_path / "ff.csv", [("W diode", "8 x nfet_01v8 16/8", 0.5, 0.1), ("PMOS folds", "6 x pfet_01v8 32/16", 0, 0.3)]))
    lines = budget.table([("tt", tt), ("ff_hot", hot)]).splitlines()
    assert lines[0] == "| Group | Devices | before, tt | before, ff_hot | after, tt | after, ff_hot |"
    assert lines[2] == "| W diode | 8 x nfet_01v8 16/8 | 0.30 | 0.50 | 0.40 | 0.10 |"
    assert lines[3] == "| PMOS folds | 6 x pfet_01v8 32/16 | 0.00 | 0.00 | 1.20 | 0.30 |"
    assert lines[4] == f"| root sum of squares | | 0.30 | 0.50 | {math.hypot(0.4, 1.2):.2f} | {math.hypot(0.1, 0.3):.2f} |"


def test_table_refuses_corners_with_other_sizes(tmp_path):
    tt = budget.read_budget(write(tmp_path / "tt.csv", [("W diode", "8 x nfet_01v8 16/8", 0.3, 0.4)]))
    other = budget.read_budget(write(tmp_path / "ss.csv", [("W diode", "8 x nfet_01v8 8/4", 0.3, 0.4)]))
    with pytest.raises(budget.BudgetError):
        budget.table([("tt", tt), ("ss_cold", other)])


def test_missing_or_garbled_budget_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_budget(str(tmp_path / "none.csv"))
    with pytest.raises(budget.BudgetError):
        budget.read_budget(write(tmp_path / "bad.csv", [("W diode", "8 x nfet_01v8 16/8", "0.3x", 0.4)]))
    with pytest.raises(budget.BudgetError):
        budget.read_budget(write(tmp_path / "empty.csv", []))
    (tmp_path / "columns.csv").write_text("group,before\nW diode,0.3\n")
    with pytest.raises(budget.BudgetError):
        budget.read_budget(str(tmp_path / "columns.csv"))
    assert budget.main(["--run", str(tmp_path)]) == 1

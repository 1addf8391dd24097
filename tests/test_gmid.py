import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", TOOL)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

K = 50e-6     # A/V2
VT = 0.45     # V
LAMBDA = 0.08  # 1/V


def square_law(sign=1, vds=gmid.VDS, delta=gmid.DELTA_VDS):
    vgs = np.arange(0.0, 1.8 + 1e-9, gmid.VGS_STEP)
    overdrive = np.clip(vgs - VT, 0, None)
    # a tiny exponential tail keeps the curve positive and rising below VT
    floor = 1e-15 * np.exp(np.minimum(vgs, VT) / 0.05)
    currents = [sign * (K * overdrive ** 2 * (1 + LAMBDA * v) + floor) for v in (vds - delta / 2, vds, vds + delta / 2)]
    return sign * vgs, currents


# SQUARE LAW KNOWN ANSWER

@pytest.mark.parametrize("sign", [1, -1])
def test_square_law_gm_over_id(sign):
    vgs, currents = square_law(sign)
    rows = gmid.table(vgs, currents)
    strong = rows[rows[:, 0] >= 1e-6]
    assert len(strong) > 5
    for current, vg, gm_id, gds_id in strong:
        overdrive = math.sqrt(current / (K * (1 + LAMBDA * gmid.VDS)))
        assert vg == pytest.approx(VT + overdrive, rel=1e-4)
        assert gm_id == pytest.approx(2 / overdrive, rel=2e-3)
        assert gds_id == pytest.approx(LAMBDA / (1 + LAMBDA * gmid.VDS), rel=1e-3)


def test_summary_point_at_ten_microamps():
    rows = gmid.table(*square_law())
    vg, gm_id = gmid.at_current(rows, 10e-6)
    overdrive = math.sqrt(10e-6 / (K * (1 + LAMBDA * gmid.VDS)))
    assert vg == pytest.approx(VT + overdrive, rel=1e-4)
    assert gm_id == pytest.approx(2 / overdrive, rel=2e-3)


def test_current_outside_table_raises():
    vgs, currents = square_law()
    rows = gmid.table(vgs[:300], [row[:300] for row in currents])  # stops near 1.3 uA
    with pytest.raises(gmid.TableError):
        gmid.at_current(rows, 10e-6)


def test_falling_current_raises():
    vgs, currents = square_law()
    currents[1][600] *= 0.5
    with pytest.raises(gmid.TableError):
        gmid.table(vgs, currents)


# NGSPICE OUTPUT

def write_sweep(path, devices=1, rows=5):
    header = ["v(v-sweep)"] + [f"i(vd{d}_{s})" for d in range(devices) for s in range(3)]
    lines = [" ".join(header)]
    for row in range(rows):
        lines.append(" ".join(f"{(row + 1) * 1e-6 * (col + 1):.6e}" for col in range(len(header))))
    path.write_text("\n".join(lines) + "\n")


def test_read_sweep_shapes(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, devices=2)
    vgs, currents = gmid.read_sweep(path, 2)
    assert vgs.shape == (5,)
    assert currents.shape == (2, 3, 5)
    assert currents[1, 2, 0] == pytest.approx(7e-6)


def test_missing_output_raises(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(tmp_path / "sweep.txt", 1)


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path)
    text = path.read_text().splitlines()
    text[3] = text[3].replace("e-06", "e-0x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, 1)


def test_truncated_row_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path)
    text = path.read_text().splitlines()
    text[-1] = " ".join(text[-1].split()[:-1])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, 1)


def test_wrong_device_count_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, devices=2)
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, 3)


def test_nan_in_output_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path)
    text = path.read_text().replace("4.000000e-06", "nan", 1)
    path.write_text(text)
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, 1)

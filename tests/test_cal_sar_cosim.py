import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.dirname(__file__))
import cosim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cal_sar_cosim.sp"
WRAPPER = ROOT / "cells" / "cal_sar.spice"
LOGIC = ROOT / "build" / "cal_sar.vvp"
RUNS = ROOT / "build" / "tests" / "cal_sar_cosim"

FIGURES = ("final_code", "final_rail", "final_cal", "done_delay_us", "done_after_iw_us")
VDD = 1.8
PERIOD_US = 0.1


def read_figures(text):
    return cosim.read_figures(text, FIGURES)


def simulate(name, target, iw_time="200n"):
    return cosim.simulate(DECK, WRAPPER, LOGIC, RUNS / name, {"target": target, "iw_time": iw_time}, FIGURES)


# CO-SIMULATION
@pytest.mark.parametrize("target", [0, 9, 16, 22, 31])
def test_search_ends_on_target(target):
    figures = simulate(f"target_{target}", target)
    assert figures["final_code"] == target
    assert figures["final_cal"] < 0.1 * VDD
    rail = figures["final_rail"] > 0.9 * VDD
    assert rail == (target in (0, 31))
    assert 9.0 <= figures["done_delay_us"] < 9.0 + PERIOD_US


def test_late_iw_delays_the_search():
    figures = simulate("late_iw", 5, iw_time="3.2123u")
    assert figures["final_code"] == 5
    assert 9.0 <= figures["done_after_iw_us"] < 9.0 + PERIOD_US


# PARSER
GOOD = """final_code          =  2.200000e+01
final_code = 2.200000e+01
final_rail = 0.000000e+00
final_cal = 0.000000e+00
done_delay_us = 9.028636e+00
done_after_iw_us = 9.347136e+00
"""


def test_parser_reads_known_values():
    figures = read_figures(GOOD)
    assert figures["final_code"] == 22
    assert figures["done_delay_us"] == pytest.approx(9.028636)
    assert figures["done_after_iw_us"] == pytest.approx(9.347136)


def test_parser_rejects_a_missing_figure():
    with pytest.raises(ValueError, match="done_delay_us"):
        read_figures(GOOD.replace("done_delay_us = 9.028636e+00\n", ""))


def test_parser_rejects_a_garbled_value():
    with pytest.raises(ValueError, match="not a number"):
        read_figures(GOOD.replace("final_rail = 0.000000e+00", "final_rail = 0.0.0"))


def test_parser_rejects_a_logic_that_never_loaded():
    log = "./build/cal_sar.vvp: Unable to open input file.\n" + GOOD
    with pytest.raises(ValueError, match="Unable to open"):
        read_figures(log)


def test_parser_rejects_a_failed_measure():
    log = "Error: measure  done_rise  when(WHEN) : out of interval\n" + GOOD
    with pytest.raises(ValueError, match="measure"):
        read_figures(log)

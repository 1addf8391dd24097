import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.dirname(__file__))
import cosim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cal_sar4_cosim.sp"
WRAPPER = ROOT / "cells" / "cal_sar4.spice"
LOGIC = ROOT / "build" / "cal_sar4.vvp"
RUNS = ROOT / "build" / "tests" / "cal_sar4_cosim"

CHANNELS = 4
PER_CHANNEL = ("final_code", "final_rail", "final_cal", "search_cal")
FIGURES = tuple(f"{name}{k}" for name in PER_CHANNEL for k in range(CHANNELS)) + ("done_delay_us", "done_after_iw_us")
VDD = 1.8
PERIOD_US = 0.1


def read_figures(text):
    return cosim.read_figures(text, FIGURES)


def simulate(name, targets, iw_time="200n"):
    parameters = {f"target{k}": target for k, target in enumerate(targets)}
    parameters["iw_time"] = iw_time
    return cosim.simulate(DECK, WRAPPER, LOGIC, RUNS / name, parameters, FIGURES)


# CO-SIMULATION
@pytest.mark.parametrize("targets", [(0, 9, 22, 31), (27, 31, 0, 12)])
def test_each_channel_ends_on_its_own_target(targets):
    figures = simulate("targets_" + "_".join(map(str, targets)), targets)
    for k, target in enumerate(targets):
        assert figures[f"final_code{k}"] == target, f"channel {k}"
        assert figures[f"search_cal{k}"] > 0.9 * VDD, f"channel {k}"
        assert figures[f"final_cal{k}"] < 0.1 * VDD, f"channel {k}"
        rail = figures[f"final_rail{k}"] > 0.9 * VDD
        assert rail == (target in (0, 31)), f"channel {k}"
    assert 9.0 <= figures["done_delay_us"] < 9.0 + PERIOD_US


def test_late_iw_delays_every_search():
    targets = (5, 18, 30, 1)
    figures = simulate("late_iw", targets, iw_time="3.2123u")
    for k, target in enumerate(targets):
        assert figures[f"final_code{k}"] == target, f"channel {k}"
    assert 9.0 <= figures["done_after_iw_us"] < 9.0 + PERIOD_US


# PARSER
GOOD = "".join(f"{name}{k} = {value(k)}\n"
               for name, value in (("final_code", lambda k: f"{9 * k}.000000e+00"),
                                   ("final_rail", lambda k: "0.000000e+00"),
                                   ("final_cal", lambda k: "0.000000e+00"),
                                   ("search_cal", lambda k: "1.800000e+00"))
               for k in range(CHANNELS))
GOOD += "done_delay_us = 9.028953e+00\ndone_after_iw_us = 9.347453e+00\n"


def test_parser_reads_known_values():
    figures = read_figures(GOOD)
    assert figures["final_code3"] == 27
    assert figures["search_cal2"] == pytest.approx(1.8)
    assert figures["done_delay_us"] == pytest.approx(9.028953)


def test_parser_rejects_a_missing_channel():
    with pytest.raises(ValueError, match="final_code2"):
        read_figures(GOOD.replace("final_code2 = 18.000000e+00\n", ""))


def test_parser_rejects_a_logic_that_never_loaded():
    log = "./build/cal_sar4.vvp: Unable to open input file.\n" + GOOD
    with pytest.raises(ValueError, match="Unable to open"):
        read_figures(log)

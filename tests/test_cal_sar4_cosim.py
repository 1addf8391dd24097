import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cal_sar4_cosim.sp"
WRAPPER = ROOT / "cells" / "cal_sar4.spice"
LOGIC = ROOT / "build" / "cal_sar4.vvp"
RUNS = ROOT / "build" / "tests" / "cal_sar4_cosim"

CHANNELS = 4
PER_CHANNEL = ("final_code", "final_rail", "final_cal", "search_cal")
FIGURES = tuple(f"{name}{k}" for name in PER_CHANNEL for k in range(CHANNELS)) + ("done_delay_us", "done_after_iw_us")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"(?im)^.*(error|unable to open|mismatched xspice|failed).*$")
VDD = 1.8
PERIOD_US = 0.1


# PARSING
def read_figures(text):
    """The last value printed under each name, or an error when one is missing, garbled or the run complained."""
    if trouble := TROUBLE.search(text):
        raise ValueError(f"ngspice complained: {trouble[0].strip()}")
    figures = {}
    for name in FIGURES:
        printed = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not printed:
            raise ValueError(f"{name} was not printed")
        if not re.fullmatch(NUMBER, printed[-1]):
            raise ValueError(f"{name} = {printed[-1]} is not a number")
        figures[name] = float(printed[-1])
    return figures


# RUNNING
def with_root(text):
    # ngspice lowers the case of sim_args, so the logic is named relative to the project root.
    return text.replace("$ROOT", ".")


def set_parameter(deck, name, value):
    deck, count = re.subn(rf"(?m)^\.param {name} = \S+$", f".param {name} = {value}", deck)
    assert count == 1, f"the deck has no single .param {name}"
    return deck


def simulate(name, targets, iw_time="200n"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    if not LOGIC.is_file():
        pytest.fail(f"{LOGIC.relative_to(ROOT)} is missing: run make rtl")

    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "cal_sar4.spice"
    wrapper.write_text(with_root(WRAPPER.read_text()))

    deck = DECK.read_text()
    deck, count = re.subn(r"(?m)^\.include cells/cal_sar4\.spice$", f".include {wrapper.relative_to(ROOT)}", deck)
    assert count == 1, "the deck does not include the wrapper"
    for k, target in enumerate(targets):
        deck = set_parameter(deck, f"target{k}", target)
    deck = set_parameter(deck, "iw_time", iw_time)
    run = folder / "run.sp"
    run.write_text(with_root(deck))

    done = subprocess.run(["ngspice", "-b", str(run.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}"
    return read_figures(done.stdout + done.stderr)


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

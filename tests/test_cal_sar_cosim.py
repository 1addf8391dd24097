import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cal_sar_cosim.sp"
WRAPPER = ROOT / "cells" / "cal_sar.spice"
LOGIC = ROOT / "build" / "cal_sar.vvp"
RUNS = ROOT / "build" / "tests" / "cal_sar_cosim"

FIGURES = ("final_code", "final_rail", "final_cal", "done_delay_us", "done_after_iw_us")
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
    # signoff puts the project root in place of $ROOT. ngspice lowers the case of sim_args,
    # so the plain run names the logic relative to the project root, where ngspice starts.
    return text.replace("$ROOT", ".")


def set_parameter(deck, name, value):
    deck, count = re.subn(rf"(?m)^\.param {name} = \S+$", f".param {name} = {value}", deck)
    assert count == 1, f"the deck has no single .param {name}"
    return deck


def simulate(name, target, iw_time="200n"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    if not LOGIC.is_file():
        pytest.fail(f"{LOGIC.relative_to(ROOT)} is missing: run make rtl")

    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "cal_sar.spice"
    wrapper.write_text(with_root(WRAPPER.read_text()))

    deck = DECK.read_text()
    deck, count = re.subn(r"(?m)^\.include cells/cal_sar\.spice$", f".include {wrapper.relative_to(ROOT)}", deck)
    assert count == 1, "the deck does not include the wrapper"
    deck = set_parameter(deck, "target", target)
    deck = set_parameter(deck, "iw_time", iw_time)
    run = folder / "run.sp"
    run.write_text(with_root(deck))

    done = subprocess.run(["ngspice", "-b", str(run.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}"
    return read_figures(done.stdout + done.stderr)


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

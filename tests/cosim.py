import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"(?im)^.*(error|unable to open|mismatched xspice|failed).*$")


# PARSING
def read_figures(text, names):
    """The last value printed under each name, or an error when one is missing, garbled or the run complained."""
    if trouble := TROUBLE.search(text):
        raise ValueError(f"ngspice complained: {trouble[0].strip()}")
    figures = {}
    for name in names:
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


def simulate(deck_path, wrapper_path, logic_path, folder, parameters, names):
    """Run a co-simulation deck with its wrapper copied beside it and the given .param values."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    if not logic_path.is_file():
        pytest.fail(f"{logic_path.relative_to(ROOT)} is missing: run make rtl")

    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / wrapper_path.name
    wrapper.write_text(with_root(wrapper_path.read_text()))

    deck = deck_path.read_text()
    include = re.escape(f"cells/{wrapper_path.name}")
    deck, count = re.subn(rf"(?m)^\.include {include}$", f".include {wrapper.relative_to(ROOT)}", deck)
    assert count == 1, "the deck does not include the wrapper"
    for name, value in parameters.items():
        deck = set_parameter(deck, name, value)
    run = folder / "run.sp"
    run.write_text(with_root(deck))

    done = subprocess.run(["ngspice", "-b", str(run.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}"
    return read_figures(done.stdout + done.stderr, names)

"""Each command of the README works as the first one on a fresh clone.

The tracked files are copied into an empty folder, as a clone would hold them, and `make -n` of each
README command must list the recipes that make what the command reads (the project's virtual
environment, the controller's netlists, the bank's GDS and its extraction) before the command that
simulates. `make -n` only prints, so this takes a second or two.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

VENV = "-m venv --system-site-packages build/venv"
PIP = "-m pip install"
SYNTH = "yosys -q -c rtl/synth.tcl"
COSIM = "-o build/controller.vvp"
GDS = "layout/comparator_bank.py build/gds/comparator_bank.gds"
IMPLANTS = "-m jerrail.implants build/gds/comparator_bank.gds"
EXTRACT = "signoff extract signoff/comparator_bank.toml comparator_bank"

# README command -> (what it needs first, in order; the line that does its job)
NEEDS = {
    "typ": ([VENV, PIP, SYNTH, COSIM, GDS, IMPLANTS], "signoff sim signoff/jerrail.toml half --corner tt"),
    "trim SAMPLE=3": ([VENV, PIP, SYNTH, COSIM, GDS, IMPLANTS, EXTRACT], "-m jerrail.trim --sample 3"),
    "corners": ([VENV, PIP, SYNTH, COSIM, GDS, IMPLANTS], "signoff sim signoff/jerrail.toml half third"),
    # the crossings run block schematics only (benches/crossings.toml names no layout)
    "crossings": ([VENV, PIP, SYNTH, COSIM], "signoff sim benches/crossings.toml"),
    "layout": ([VENV, PIP, GDS, IMPLANTS, EXTRACT], "layout/plot_layout.py build/gds/comparator_bank.gds"),
    "tables": ([VENV, PIP], "-m jerrail.tables --out build/tables"),
    "venv": ([VENV], PIP),
    "flow": ([VENV, PIP], "sh flow/run.sh"),
    "datasheet": ([VENV, PIP, SYNTH, COSIM, GDS, IMPLANTS, EXTRACT], "-m jerrail.datasheet trips"),
    "check": ([VENV, PIP, SYNTH, COSIM, GDS, IMPLANTS], "signoff run -j 7 signoff/jerrail.toml"),
    # the model runs from the committed parameter file (make model-params writes it) and
    # model/run.sh compiles the model and the controller's RTL itself
    "model": ([VENV, PIP], "-m jerrail.model_records --params model/params_fitted_tt.txt"),
    "model-params": ([VENV, PIP, SYNTH, COSIM, GDS, IMPLANTS], "signoff sim signoff/jerrail.toml model_fit --corner tt"),
    # the sweep runs the model from the three committed parameter files
    "sweep": ([VENV, PIP], "-m jerrail.model_sweep --params model/params_fitted_"),
}


def fresh_copy(dest):
    """The tracked files only, as a clone holds them; fails where git cannot list them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    names = [n for n in listed.stdout.decode().split("\0") if n]
    assert names, "git ls-files listed nothing"
    for name in names:
        source = ROOT / name
        if not source.exists():
            continue  # deleted in the work tree and not yet committed
        target = dest / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    return dest


def dry_run(tree, command):
    result = subprocess.run(["make", "-n", *command.split()], cwd=tree, capture_output=True,
                            text=True)
    assert result.returncode == 0, f"make -n {command}: {result.stderr}"
    return result.stdout.splitlines()


def first_line(lines, fragment, command):
    for index, line in enumerate(lines):
        if fragment in line:
            return index
    raise AssertionError(f"make {command} on a fresh clone does not run '{fragment}'")


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return fresh_copy(tmp_path_factory.mktemp("clone"))


def test_readme_commands_are_all_listed():
    """A command added to the README must be added here too."""
    readme = (ROOT / "README.md").read_text()
    named = set(re.findall(r"`make ([a-z-]+)[^`]*`", readme))
    named |= set(re.findall(r"^make ([a-z-]+)", readme, re.M))
    known = {command.split()[0] for command in NEEDS}
    assert named, "no make command found in the README"
    assert named <= known, f"README commands with no fresh-clone case: {sorted(named - known)}"


@pytest.mark.parametrize("command", sorted(NEEDS))
def test_command_builds_what_it_reads(tree, command):
    needs, job = NEEDS[command]
    lines = dry_run(tree, command)
    done = first_line(lines, job, command)
    previous = -1
    for fragment in needs:
        index = first_line(lines, fragment, command)
        assert index < done, f"make {command}: '{fragment}' comes after the command's own job"
        assert index > previous, f"make {command}: '{fragment}' comes before what it needs"
        previous = index


def test_missing_prerequisite_is_seen(tmp_path):
    """The check itself: with the GDS rule's input gone, make -n typ must not pass as it did."""
    tree = fresh_copy(tmp_path)
    (tree / "layout/comparator_bank.py").unlink()
    result = subprocess.run(["make", "-n", "typ"], cwd=tree, capture_output=True, text=True)
    assert result.returncode != 0 or GDS not in result.stdout


def test_order_check_catches_a_swap():
    """first_line and the order test read a swapped pair as a failure."""
    lines = ["signoff sim signoff/jerrail.toml half --corner tt", "x " + GDS]
    with pytest.raises(AssertionError):
        done = first_line(lines, "signoff sim signoff/jerrail.toml half", "typ")
        assert first_line(lines, GDS, "typ") < done
    with pytest.raises(AssertionError):
        first_line(["nothing here"], GDS, "typ")

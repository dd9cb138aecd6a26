# ==============================================================================
#  test_cli.py   command-line errors of the build and sizing commands
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


def run(*words, cwd=None):
    return subprocess.run([sys.executable, "-m", *words], capture_output=True, text=True, cwd=cwd)


def one_line(result):
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert "Traceback" not in result.stderr
    return lines[0]


# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------

def test_unknown_kit_names_the_kits(tmp_path):
    out = tmp_path / "out"
    line = one_line(run("rhomemtile", "build", "--kit", "nokit", "--out", str(out)))
    assert "'nokit'" in line and "sky130" in line and "sg13g2" in line
    assert not out.exists()


def test_unwritable_output_folder_fails_cleanly(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    line = one_line(run("rhomemtile", "build", "--kit", "sky130", "--out", str(blocker / "out")))
    assert str(blocker / "out") in line
    assert blocker.read_text() == "not a folder\n"


def test_unknown_build_option_is_named(tmp_path):
    line = one_line(run("rhomemtile", "build", "--kat", "sky130", "--out", str(tmp_path)))
    assert "'--kat'" in line and "--kit" in line
    assert list(tmp_path.iterdir()) == []


def test_build_writes_every_view(tmp_path):
    result = run("rhomemtile", "build", "--kit", "sky130", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    root = tmp_path / "sky130"
    assert sorted(path.name for path in (root / "gds").iterdir()) == sorted(
        f"{name}.gds" for name in ("gc4t_bitcell", "gc4t_bitcell_odd", "gc4t_dummy_row", "gc4t_dummy_column",
                                   "gc4t_dummy_column_odd", "gc4t_dummy_corner", "gc2t_bitcell", "gc_core_4x4",
                                   "wwl_driver", "rwl_driver", "rbl_predischarge", "wbl_driver", "column_mux2"))
    assert (root / "benches" / "retention.cir").is_file()


# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("option", ["--bogus", "--kit=sky130"])
def test_unknown_sizing_option_is_named(option):
    line = one_line(run("rhomemtile.sizing", option))
    assert f"'{option}'" in line


def test_sizing_help_is_not_a_kit():
    result = run("rhomemtile.sizing", "--help")
    assert result.returncode == 0
    assert result.stdout.startswith("usage:")


def test_sizing_of_an_unknown_kit_fails():
    line = one_line(run("rhomemtile.sizing", "nokit"))
    assert "'nokit'" in line and "sky130" in line


def test_sizing_prints_both_kits():
    for kit in ("sky130", "sg13g2"):
        result = run("rhomemtile.sizing", kit)
        assert result.returncode == 0, result.stderr
        assert result.stdout.count("\n") > 8


# ------------------------------------------------------------------------------
#  Characterisation and review runs without a kit
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent

RUNNERS = [
    [sys.executable, str(ROOT / "benches/characterise/run.py"), "--kit", "sky130"],
    [sys.executable, str(ROOT / "benches/characterise/run.py"), "--kit", "sg13g2"],
    ["sh", str(ROOT / "benches/review/run.sh")],
]


def environment(**changes):
    values = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    values.update(changes)
    return values


@pytest.mark.parametrize("command", RUNNERS, ids=["characterise-sky130", "characterise-sg13g2", "review"])
def test_runner_without_pdk_root_fails(command, tmp_path):
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, env=environment())
    line = one_line(result)
    assert "PDK_ROOT is not set" in line


@pytest.mark.parametrize("command", RUNNERS, ids=["characterise-sky130", "characterise-sg13g2", "review"])
def test_runner_without_model_library_fails(command, tmp_path):
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path,
                            env=environment(PDK_ROOT=str(tmp_path)))
    line = one_line(result)
    assert "model library" in line and str(tmp_path) in line


# ------------------------------------------------------------------------------
#  Review decks
# ------------------------------------------------------------------------------

REVIEW = ROOT / "benches/review"
REVIEW_DECKS = sorted(path.name for path in REVIEW.glob("*.cir"))

# a path from the root, such as /opt/pdk/, and not a quotient such as VDD/2
ABSOLUTE_PATH = re.compile(r"(?<![\w.})\]])/\w+/")


@pytest.fixture(scope="module")
def review_copies(tmp_path_factory):
    """The decks as run.sh prepares them, against a stand-in model library."""
    root = tmp_path_factory.mktemp("review")
    shutil.copytree(REVIEW, root / "benches/review")
    library = root / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")

    # An ngspice that prints nothing stops run.sh at its first grep, after the decks are prepared.
    simulator = root / "bin/ngspice"
    simulator.parent.mkdir()
    simulator.write_text("#!/bin/sh\nexit 0\n")
    simulator.chmod(0o755)
    subprocess.run(["sh", str(root / "benches/review/run.sh")], capture_output=True, text=True,
                   env=environment(PDK_ROOT=str(root / "pdk"),
                                   PATH=f"{simulator.parent}{os.pathsep}{os.environ['PATH']}"))
    return root / "build/review/schematic", library


@pytest.mark.parametrize("deck", REVIEW_DECKS)
def test_review_deck_takes_its_model_library_from_run_sh(deck, review_copies):
    text = (REVIEW / deck).read_text()
    named = [line for line in text.splitlines() if ABSOLUTE_PATH.search(line)]
    assert not named, named
    corner = re.search(r"^\.lib \{\{model_library\}\} (\w+)$", text, re.M)
    assert corner, "no .lib {{model_library}} line"

    folder, library = review_copies
    prepared = (folder / deck).read_text()
    assert f"\n.lib {library} {corner.group(1)}\n" in prepared
    assert "{{" not in prepared

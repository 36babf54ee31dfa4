import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from kurstack.layout import GENERATORS

# an enclosing `make test` passes its flags and jobserver down through these
OWN = {key: value for key, value in os.environ.items()
       if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def dry_run(folder, *goals):
    """The commands that make would run, without running them. A recursive $(MAKE) line still
    runs in a dry run and prints its own commands."""
    make = shutil.which("make")
    assert make, "make is not on PATH"
    done = subprocess.run([make, "-n", *goals], cwd=folder, env=OWN, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"make -n {' '.join(goals)} failed:\n{done.stderr}"
    return done.stdout.splitlines()


def first(lines, command):
    found = [index for index, line in enumerate(lines) if command in line]
    assert found, f"the dry run has no {command!r}"
    return found[0]


@pytest.fixture(scope="module")
def checkout(tmp_path_factory):
    """The tracked files alone, with no build folder."""
    folder = tmp_path_factory.mktemp("checkout")
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    names = [name for name in tracked.stdout.split("\0") if name and (ROOT / name).is_file()]
    assert "Makefile" in names
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    assert not (folder / "build").exists()
    return folder


def test_clean_checkout_sizes_before_rendering(checkout):
    lines = dry_run(checkout, "render", "benches", "layout")
    sweep = first(lines, "kurstack devices run ")
    merge = first(lines, "kurstack devices merge ")
    for name in ("opamp33", "opamp18"):
        size = first(lines, f"kurstack size designs/{name}.toml --out build/{name}")
        render = first(lines, f"kurstack render build/{name}/sizing.json --out build/{name}")
        assert sweep < merge < size < render, name
    size = first(lines, "kurstack size designs/opamp33.toml")
    assert size < first(lines, "kurstack benches build/opamp33/sizing.json --out build/benches")
    assert size < first(lines, "kurstack layout build/opamp33/sizing.json --out build")


def test_clean_checkout_draws_before_the_guard_ring_check(checkout):
    lines = dry_run(checkout, "guardring", "CELL=opamp33_input")
    size = first(lines, "kurstack size designs/opamp33.toml")
    layout = first(lines, "kurstack layout build/opamp33/sizing.json --out build --cell opamp33_input")
    assert size < layout < first(lines, "kurstack guardring ")


def test_clean_checkout_check_keeps_its_order(checkout):
    lines = dry_run(checkout, "check")
    steps = ["kurstack devices run ", "kurstack size designs/opamp33.toml", "kurstack render build/opamp33/",
             "kurstack benches ", "-m pytest -q", "kurstack layout ", "kurstack guardring ", "signoff run "]
    found = [first(lines, step) for step in steps]
    assert found == sorted(found)


def test_layout_in_the_tree(sizes33):
    lines = dry_run(ROOT, "layout")
    layout = first(lines, "kurstack layout build/opamp33/sizing.json --out build --cell ")
    cells = lines[layout].split("--out build")[1].split()
    assert sorted(cells[1::2]) == sorted(GENERATORS) and set(cells[::2]) == {"--cell"}
    assert all(index < layout for index, line in enumerate(lines) if "kurstack size " in line)

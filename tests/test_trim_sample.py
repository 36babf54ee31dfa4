import pytest

from kurstack import ngspice, trim
from kurstack.benches import context, deck
from kurstack.design import load_sizes
from kurstack.render import environment

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "trim"
SEED = 7
CHANGES = (0, 31, 7, 24, 3)
STEPS = [("first", 15), ("first", 16), *(("changed", code) for code in CHANGES), ("again", 15), ("again", 16),
         ("redrawn", 15), ("redrawn", 16)]


@pytest.fixture(scope="module")
def one_sample(sizes33, tmp_path_factory):
    sizes = load_sizes(sizes33)
    typical, _, _ = trim.design_corner(sizes)
    folder = tmp_path_factory.mktemp("one_sample")
    template = environment().from_string((CASES / "one_sample.spice.j2").read_text())
    bench = folder / "one_sample.spice"
    bench.write_text(template.render(context(sizes33) | {"seed": SEED, "steps": STEPS}))
    text = bench.read_text()
    assert text.count("\nreset\n") == 2 and text.index("print again_16") < text.rindex("\nreset\n")
    log = ngspice.run(deck(bench, typical, sizes33.parent, sizes["topology"], trim.MISMATCH, sizes["name"]),
                       folder / "run", timeout=300)
    found = ngspice.printed(log)
    missing = [f"{label}_{code}" for label, code in STEPS if f"{label}_{code}" not in found]
    assert not missing, f"the deck printed no {', '.join(missing)}"
    offsets = {}
    for label, code in STEPS:
        offsets.setdefault(label, {})[code] = found[f"{label}_{code}"]
    return offsets


def untrimmed(offsets):
    return (offsets[15] + offsets[16]) / 2


def test_code_changes_keep_the_sample(one_sample):
    # alter alone keeps the kit's mismatch, so the untrimmed offset repeats after five codes
    first, again = untrimmed(one_sample["first"]), untrimmed(one_sample["again"])
    assert abs(again - first) < 1e-3, f"{first:.6f} mV before the code changes, {again:.6f} mV after"

    # the changes did move the offset, which rises with the code
    offsets = one_sample["changed"] | one_sample["first"]
    assert [offsets[code] for code in sorted(offsets)] == sorted(offsets.values())
    assert offsets[31] - offsets[0] > 20 * (offsets[16] - offsets[15]) > 0


def test_reset_draws_another_sample(one_sample):
    first, redrawn = untrimmed(one_sample["first"]), untrimmed(one_sample["redrawn"])
    assert abs(redrawn - first) > 10e-3, f"{first:.6f} mV, and {redrawn:.6f} mV after a second reset"

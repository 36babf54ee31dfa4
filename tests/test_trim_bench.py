import re

import pytest

from kurstack import benches, ngspice, trim
from kurstack.design import DesignError, load_corners, read_toml

from conftest import ROOT

CODES = range(2 ** benches.BITS)

# OUT converges to within reltol times its level plus vntol, 2.65 uV at the deck's 1e-6 and 1.65 V
SOLVED_MV = 3e-3
DUT = "xdut INP OUT OUT "


def corner(name):
    corners = load_corners(read_toml(ROOT / "designs/opamp33.toml", "design file")["corners"])
    return next(entry for entry in corners if entry.name == name)


def typical():
    return corner("tt")


@pytest.fixture(scope="module")
def bench(sizes33, tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_bench")
    return benches.render_benches(sizes33, folder, ["trim"])[0]


def shifted(bench, folder, shift_mv):
    """The trim deck with a source between OUT and INN, which adds shift_mv to the follower's offset."""
    text = bench.read_text()
    assert text.count(DUT) == 1
    path = folder / f"trim_{shift_mv:+.6f}.spice"
    path.write_text(text.replace(DUT, f"vshift OUT SHIFTED dc {shift_mv / 1e3:.9g}\nxdut INP SHIFTED OUT "))
    return path


def brute_force(bench, folder, codes=CODES, guesses=True):
    """The trim deck's circuit, with or without its starting guesses, and a control section that
    steps through the codes at the trim point."""
    circuit = [line for line in bench.read_text().split(".control")[0].splitlines()
               if guesses or not line.startswith(".nodeset")]
    lines = [".control", f"option temp = {trim.TRIM_TEMP:g}", f"alter vddh dc = {trim.TRIM_VDD:g}",
             f"alter vddl dc = {trim.TRIM_VDDL:g}", f"alter vinp dc = {trim.TRIM_VDD / 2:g}"]
    for code in codes:
        lines += [f"alter vtrim{bit} dc = {trim.TRIM_VDDL if (code >> bit) & 1 else 0:g}" for bit in range(benches.BITS)]
        lines += ["op", f"let offset_{code} = (v(out) - v(inp)) * 1e3", f"print offset_{code}"]
    path = folder / f"brute_{'guessed' if guesses else 'from_zero'}.spice"
    path.write_text("\n".join(circuit + lines + [".endc", ".end", ""]))
    return path


@pytest.fixture(scope="module")
def every_code(bench, sizes33, tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_brute")
    text = ngspice.run(benches.deck(brute_force(bench, folder), typical(), sizes33.parent, "opamp33"), folder / "run")
    found = ngspice.printed(text)
    offsets = [found[f"offset_{code}"] for code in CODES]
    assert all(high > low for low, high in zip(offsets, offsets[1:])), "the offset does not rise with the code"
    return offsets


def searched(bench, sizes33, folder, shift_mv):
    text = ngspice.run(benches.deck(shifted(bench, folder, shift_mv), typical(), sizes33.parent, "opamp33"), folder)
    return ngspice.printed(text), len(re.findall(r"^Doing analysis at TEMP", text, re.M))


def test_guesses_keep_the_offsets(bench, sizes33, every_code, tmp_path):
    # ops that start from zero, as a deck without nodesets does, land on the guessed ops' offsets
    codes = (0, 15, 16, 31)
    deck = brute_force(bench, tmp_path, codes, guesses=False)
    assert ".nodeset" in bench.read_text() and ".nodeset" not in deck.read_text()
    found = ngspice.printed(ngspice.run(benches.deck(deck, typical(), sizes33.parent, "opamp33"), tmp_path / "run"))
    for code in codes:
        assert found[f"offset_{code}"] == pytest.approx(every_code[code], abs=SOLVED_MV), code


def test_trim_point_is_the_project_trim_point(bench):
    text = bench.read_text()
    control = text[text.index(".control"):]
    search = control[:control.index("* held code at the corner")]
    for line in (f"alterparam level_vdd = {trim.TRIM_VDD:g}", f"alterparam level_vddl = {trim.TRIM_VDDL:g}",
                 f"alterparam level_vcm = {trim.TRIM_VDD / 2:g}", "reset", f"option temp = {trim.TRIM_TEMP:g}"):
        assert re.search(rf"^{re.escape(line)}$", search, re.M), line

    # a reset puts back the deck's .temp, so each one is followed by the temperature
    lines = control.splitlines()
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2 and all(lines[index + 1].startswith("option temp = ") for index in resets)

    # the sources take their levels from the parameters that alterparam sets
    for source in ("vddh VDDH 0 {level_vdd}", "vddl VDDL 0 {level_vddl}", "vinp INP 0 {level_vcm}"):
        assert re.search(rf"^{re.escape(source)}$", text, re.M), source


def test_starting_guesses_leave_out_the_code(bench):
    guessed = re.findall(r"^\.nodeset v\((\S+)\)=\{(\S+)\}$", bench.read_text(), re.M)
    nets = {name for name, _ in guessed}
    assert len(guessed) == len(nets) > 20
    assert {"xdut.la", "xdut.lb", "xdut.out1", "xdut.vbp", "xdut.xtrim.d", "ibias", "out"} <= nets
    assert not any(re.search(r"trimb\d|^trim\d|^vdd|^vss|^inp$", name) for name in nets)
    assert all("level_vdd" in expression and "level_vcm" in expression for _, expression in guessed)


# A source between OUT and INN shifts every code's offset alike, so one brute-force run at tt
# serves each case. A case (code, share) puts that code's offset at share times its step below
# zero: the nominal part takes no shift, the pairs at 0.45 and 0.55 hold the lower and the upper
# neighbour after an even and an odd found code, the pair at 0.03 and -0.03 sits just either side
# of zero, and the last two put every code below or above zero.
CASES = {
    "nominal": None,
    "lower_even": (10, 0.45),
    "upper_even": (20, 0.55),
    "lower_odd": (7, 0.45),
    "upper_odd": (23, 0.55),
    "just_below_zero": (12, 0.03),
    "just_above_zero": (12, -0.03),
    "all_below": (31, None),
    "all_above": (0, None),
}


def shift_for(case, offsets):
    if CASES[case] is None:
        return 0.0
    code, share = CASES[case]
    if case == "all_below":
        return -offsets[-1] - 1.0
    if case == "all_above":
        return -offsets[0] + 1.0
    return -offsets[code] - share * (offsets[code + 1] - offsets[code])


@pytest.mark.parametrize("case", CASES)
def test_search_against_every_code(case, bench, sizes33, every_code, tmp_path):
    shift = shift_for(case, every_code)
    offsets = [value + shift for value in every_code]
    figures, operating_points = searched(bench, sizes33, tmp_path, shift)

    nearest = min(CODES, key=lambda code: abs(offsets[code]))
    found = max([code for code in CODES if offsets[code] <= 0], default=0)
    held = int(figures["trim_code"])
    print(f"{case}: shift {shift:+.4f} mV, found {found}, held {held}, offsets "
          + ", ".join(f"{code}: {offsets[code]:+.4f}" for code in range(max(0, held - 1), min(31, held + 1) + 1)))
    assert figures["trim_code"] == held and held == nearest
    assert all(abs(offsets[held]) <= abs(offsets[code]) for code in (held - 1, held + 1) if code in CODES)
    if CASES[case] and CASES[case][1] is not None:
        assert held == CASES[case][0] + (CASES[case][1] > 0.5)

    # tt is the trim point, so the held offset is the search's own
    assert figures["trim_point_offset_mv"] == pytest.approx(offsets[held], abs=SOLVED_MV)
    assert figures["held_offset_mv"] == pytest.approx(offsets[held], abs=SOLVED_MV)
    assert figures["trimmed_offset_mv"] == pytest.approx(abs(figures["held_offset_mv"]), abs=1e-9)
    assert figures["untrimmed_offset_mv"] == pytest.approx(offsets[benches.MID_CODE], abs=SOLVED_MV)

    # one for the untrimmed offset, five for the search, one for the held code, and one more
    # where the search left the found code or its upper neighbour unsimulated
    extra = found == 0 or (found % 2 == 1 and found < 31)
    assert operating_points == 7 + extra


def test_held_code_at_the_corner(bench, sizes33, tmp_path):
    # the shift keeps the held code off the mid code, where the two checks below would coincide
    hot, vcm = corner("ss_hot"), (("vcm", 1.9),)
    deck = shifted(bench, tmp_path, 1.0)
    text = ngspice.run(benches.deck(deck, hot, sizes33.parent, "opamp33", vcm), tmp_path / "search")
    figures = ngspice.printed(text)
    held = int(figures["trim_code"])
    assert figures["trim_code"] == held and held != benches.MID_CODE
    assert re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)[-1] == f"{hot.temp:f}"

    # the same circuit at the corner, at the mid code and then at the held code
    lines = [".control", "op", "let untrimmed = (v(out) - v(inp)) * 1e3", "print untrimmed"]
    lines += [f"alter vtrim{bit} dc = {'$&vddl_level' if (held >> bit) & 1 else 0}" for bit in range(benches.BITS)]
    lines += ["op", "let held = (v(out) - v(inp)) * 1e3", "print held", ".endc", ".end", ""]
    check = tmp_path / "check.spice"
    check.write_text(deck.read_text().split(".control")[0] + "\n".join(lines))
    plain = ngspice.printed(ngspice.run(benches.deck(check, hot, sizes33.parent, "opamp33", vcm), tmp_path / "check"))
    print(f"ss_hot at vcm 1.9: code {held}, held {figures['held_offset_mv']:+.5f} mV against {plain['held']:+.5f} mV, "
          f"untrimmed {figures['untrimmed_offset_mv']:+.5f} mV against {plain['untrimmed']:+.5f} mV")
    assert figures["held_offset_mv"] == pytest.approx(plain["held"], abs=SOLVED_MV)
    assert figures["untrimmed_offset_mv"] == pytest.approx(plain["untrimmed"], abs=SOLVED_MV)


def test_deck_without_temperature_fails(bench, sizes33, tmp_path):
    deck = benches.deck(bench, typical(), sizes33.parent, "opamp33")
    lines = [line for line in deck.splitlines() if not line.startswith(".temp ")]
    assert len(lines) == len(deck.splitlines()) - 1
    with pytest.raises(DesignError, match="ngspice failed"):
        ngspice.run("\n".join(lines) + "\n", tmp_path)
    log = (tmp_path / "ngspice.log").read_text()
    assert "the deck sets no .temp" in log
    assert not ngspice.printed(log)

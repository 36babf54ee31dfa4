import re

import pytest

from kurstack import benches
from kurstack.design import DesignError

VDD = 3.3


def listings(**changes):
    """Listings of five nets at the mid code, its complement and the moved VDDH and common mode."""
    mid = {"out": 1.65, "xdut.la": 3.05, "xdut.vbc1": 1.30, "xdut.xtrim.trimb4": 0.0, "vddh": VDD}
    found = {"mid": mid, "other": dict(mid, **{"xdut.xtrim.trimb4": 1.8}),
             "vdd": dict(mid, **{"xdut.la": 3.35, "vddh": VDD + 0.3}),
             "vcm": dict(mid, **{"out": 1.30})}
    for listing, values in changes.items():
        found[listing] = dict(found[listing], **values)
    return found


def evaluate(expression, level_vdd, level_vcm):
    body = expression.strip("{}")
    assert re.fullmatch(r"[-+*().\de level_vdcm]+", body)
    return eval(body, {}, {"level_vdd": level_vdd, "level_vcm": level_vcm})


def test_guesses_follow_the_levels():
    guesses = dict(benches.starting_guesses(listings(), {"vddh"}, VDD, "case"))
    assert set(guesses) == {"out", "xdut.la", "xdut.vbc1"}

    # each expression gives back its own listing at the levels where that listing was taken
    assert evaluate(guesses["out"], VDD, VDD / 2) == pytest.approx(1.65, abs=1e-6)
    assert evaluate(guesses["out"], VDD, VDD / 2 - 0.35) == pytest.approx(1.30, abs=1e-6)
    assert evaluate(guesses["xdut.la"], VDD + 0.3, VDD / 2) == pytest.approx(3.35, abs=1e-6)
    assert evaluate(guesses["xdut.la"], VDD, VDD / 2 - 0.35) == pytest.approx(3.05, abs=1e-6)


@pytest.mark.parametrize("moved, kept", [(benches.CODE_NET_V - 1e-3, True), (benches.CODE_NET_V + 1e-3, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_net_that_follows_the_code_is_left_out(moved, kept, sign):
    found = listings(other={"xdut.la": 3.05 + sign * moved})
    assert ("xdut.la" in dict(benches.starting_guesses(found, {"vddh"}, VDD, "case"))) == kept


def test_listings_of_different_nets_fail():
    found = listings()
    del found["vcm"]["out"]
    with pytest.raises(DesignError, match="different nets"):
        benches.starting_guesses(found, {"vddh"}, VDD, "case")


def test_missing_listing_fails():
    found = listings()
    del found["vdd"]
    with pytest.raises(DesignError, match="are not the mid code"):
        benches.starting_guesses(found, {"vddh"}, VDD, "case")


def test_no_net_of_the_design_left_fails():
    with pytest.raises(DesignError, match="no net of the design"):
        benches.starting_guesses(listings(), {"vddh", "xdut.la", "xdut.vbc1"}, VDD, "case")


def test_listing_drops_internal_nodes(tmp_path):
    path = tmp_path / "mid.txt"
    path.write_text("out = 1.650000e+00\nm.xdut.xm1.msky130_fd_pr__nfet_01v8#body = 3.1e-12\n"
                    "vddh#branch = -2.4e-04\nxdut.la = 3.052971e+00\n")
    assert benches.node_voltages(path) == {"out": 1.65, "xdut.la": 3.052971}


@pytest.mark.parametrize("text, reason", [("out = 1.65\nxdut.la 3.05\n", "unreadable line"),
                                          ("out = 1.65\nxdut.la = abc\n", "has no number"),
                                          ("out = nan\n", "is nan")])
def test_garbled_listing_fails(tmp_path, text, reason):
    path = tmp_path / "mid.txt"
    path.write_text(text)
    with pytest.raises(DesignError, match=reason):
        benches.node_voltages(path)


def test_absent_listing_fails(tmp_path):
    with pytest.raises(DesignError, match="no node listing"):
        benches.node_voltages(tmp_path / "mid.txt")

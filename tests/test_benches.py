import copy
import json
import math
import re
import shutil

import numpy as np
import pytest

from kurstack import benches, ngspice, noise, plots, render
from kurstack.design import DesignError, header, load_corners, read_toml
from kurstack.sizing import Tables, core

from conftest import ROOT, check_misses

CASES = ROOT / "tests" / "cases"


def corner(name, design="designs/opamp33.toml"):
    corners = load_corners(read_toml(ROOT / design, "design file")["corners"])
    return next(entry for entry in corners if entry.name == name)


@pytest.fixture(scope="module")
def rendered(sizes33, tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    return {path.stem: path for path in benches.render_benches(sizes33, folder)}


# rendering

def test_every_bench_renders(rendered):
    assert set(rendered) == set(benches.BENCHES)
    for name, path in rendered.items():
        text = path.read_text()
        assert text.startswith("* opamp33 "), name
        level = re.search(r"^vddh VDDH 0 (dc )?\{(vdd|level_vdd)\}", text, re.M)
        assert level, name
        if level.group(2) == "level_vdd":
            assert re.search(r"^\.param level_vdd=\{vdd\} ", text, re.M), name
        assert any(line.startswith("xdut ") and line.endswith(" opamp33") for line in text.splitlines()), name
        assert " m=" not in text.lower(), name


def test_swing_holds_the_gain_row(rendered):
    limits = read_toml(ROOT / "signoff/opamp33.limits.toml", "limits")
    row = next(entry for entry in limits["spec"] if entry["name"] == "dc_gain")
    found = re.search(r"^let floor_db = (\S+)$", rendered["swing"].read_text(), re.M)
    assert found and float(found.group(1)) == row["min"]


def test_benches_need_a_sizing(tmp_path):
    with pytest.raises(DesignError):
        benches.render_benches(tmp_path / "sizing.json", tmp_path)
    (tmp_path / "sizing.json").write_text("{ not json")
    with pytest.raises(DesignError):
        benches.render_benches(tmp_path / "sizing.json", tmp_path)


def test_unknown_bench_fails(sizes33, tmp_path):
    with pytest.raises(DesignError, match="no template"):
        benches.render_benches(sizes33, tmp_path, ["nokit"])


def test_deck_needs_title_bench_and_cells(rendered, sizes33, tmp_path):
    typical = corner("tt")
    with pytest.raises(DesignError, match="not found"):
        benches.deck(tmp_path / "absent.spice", typical, sizes33.parent, "opamp33")
    untitled = tmp_path / "untitled.spice"
    untitled.write_text("vddh VDDH 0 {vdd}\n")
    with pytest.raises(DesignError, match="title"):
        benches.deck(untitled, typical, sizes33.parent, "opamp33")
    with pytest.raises(DesignError, match="cell netlist"):
        benches.deck(rendered["loop"], typical, tmp_path, "opamp33")


def test_corner_parameters_follow_the_deck(rendered, sizes33):
    text = benches.deck(rendered["loop"], corner("ss_hot"), sizes33.parent, "opamp33", (("vcm", 1.9),))
    lines = text.splitlines()
    assert lines.index(".param vdd=3.0") > lines.index(".param vcm={vdd/2}")
    assert lines[-2:] == [".param vcm=1.9", ".end"]


# the swing bench on a behavioural stand-in for opamp33 whose gain against output is known, a gain a0
# that saturates towards vcm - low and vcm + high, with an optional notch (centre, width, depth)

SWING_STEP = 0.02
SWING_LEAK = 1e-4


def stand_in_curve(u, a0, low, high, notch=(0.0, 1.0, 0.0)):
    centre, width, depth = notch
    n = a0 * u
    m = n - depth * width * np.tanh((n - centre) / width)
    limit = np.where(m > 0, high, low)
    out = limit * np.tanh(m / limit) + SWING_LEAK * m
    slope = a0 * (1 - depth * (1 - np.tanh((n - centre) / width) ** 2)) * (1 - np.tanh(m / limit) ** 2 + SWING_LEAK)
    return out, slope


def stand_in_cell(vcm, a0, low, high, notch=(0.0, 1.0, 0.0)):
    centre, width, depth = notch
    return "\n".join([
        ".subckt opamp33 INP INN OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4",
        "rbias IBIAS VSS 1k",
        # the gain drives a node of its own, so that the solver's tolerance bears on the amplified
        # input and not on the microvolts between INP and INN
        f"bgain N VSS v = {a0:.12g} * (v(INP) - v(INN))",
        f"bnotch M VSS v = v(N) - {depth * width:.12g} * tanh((v(N) - {centre:.12g}) / {width:.12g})",
        f"bout OUT VSS v = {vcm:.12g} + (v(M) > 0 ? {high:.12g} * tanh(v(M) / {high:.12g}) : "
        f"{low:.12g} * tanh(v(M) / {low:.12g})) + {SWING_LEAK:g} * v(M)",
        ".ends opamp33",
    ])


def full_grid_swing(vdd, floor_db, **shape):
    """Outputs, gains and figures of the stand-in on the whole 20 mV grid, with the span walked out
    from the middle step by step."""
    vcm = vdd / 2
    count = math.floor((vdd - 2 * SWING_STEP) / SWING_STEP) + 1
    wanted = SWING_STEP + SWING_STEP * np.arange(count) - vcm

    # OUT = vcm + out(u) with INN at (IN + OUT) / 2, solved for u by bisection
    lower, upper = np.full(count, -2.0), np.full(count, 2.0)
    for _ in range(200):
        u = (lower + upper) / 2
        above = 2 * u + stand_in_curve(u, **shape)[0] > wanted
        upper, lower = np.where(above, u, upper), np.where(above, lower, u)
    out, slope = stand_in_curve((lower + upper) / 2, **shape)
    outputs, gains = vcm + out, 20 * np.log10(slope)

    middle = count // 2
    low = high = middle
    while low > 0 and gains[low - 1] >= floor_db:
        low -= 1
    while high < count - 1 and gains[high + 1] >= floor_db:
        high += 1
    bottom, top = outputs[low], outputs[high]
    if low > 0:
        share = (floor_db - gains[low - 1]) / (gains[low] - gains[low - 1])
        bottom = outputs[low - 1] + share * (outputs[low] - outputs[low - 1])
    if high < count - 1:
        share = (gains[high] - floor_db) / (gains[high] - gains[high + 1])
        top = outputs[high] + share * (outputs[high + 1] - outputs[high])
    figures = {"swing_vpp": (top - bottom) * (gains[middle] >= floor_db), "out_low_v": bottom,
               "out_high_v": top, "gain_middle_db": gains[middle]}
    return figures, outputs, gains, (low, high)


def run_swing(text, folder, shape):
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M).group(1))
    title, body = text.split("\n", 1)
    values = ngspice.printed(ngspice.run(f"{title}\n{stand_in_cell(vdd / 2, **shape)}\n{body}", folder))
    return vdd, values, np.loadtxt(folder / "swing.data", ndmin=2)


SWING_SHAPES = {
    "lower_edge_nearer_the_rail": dict(a0=1e5, low=1.6, high=1.4),
    "upper_edge_nearer_the_rail": dict(a0=1e5, low=1.4, high=1.6),
    "span_reaches_both_grid_ends": dict(a0=1e5, low=2.2, high=2.2),
    "middle_just_under_the_row": dict(a0=10 ** (69.99 / 20), low=1.6, high=1.5),
    "middle_just_over_the_row": dict(a0=10 ** (70.05 / 20), low=1.0, high=1.0),
    "notch_above_the_middle": dict(a0=1e5, low=1.6, high=1.6, notch=(0.78, 32, 0.9999)),
    "notch_below_the_middle": dict(a0=1e5, low=1.6, high=1.6, notch=(-0.76, 32, 0.9999)),
}


@pytest.mark.parametrize("name", SWING_SHAPES)
def test_swing_span_matches_the_full_grid(name, rendered, tmp_path):
    shape = SWING_SHAPES[name]
    deck = rendered["swing"].read_text()
    vdd, values, data = run_swing(deck, tmp_path, shape)
    floor_db = float(re.search(r"^let floor_db = (\S+)$", deck, re.M).group(1))
    figures, outputs, gains, (low, high) = full_grid_swing(vdd, floor_db, **shape)
    print(name, {key: round(float(value), 6) for key, value in values.items()})
    assert set(values) == set(figures)
    for key, value in figures.items():
        assert values[key] == pytest.approx(value, abs=1e-6), key
    if figures["gain_middle_db"] < floor_db:
        assert values["swing_vpp"] == 0
    else:
        assert values["swing_vpp"] > 0

    # swing.data holds the simulated steps alone, in output order, each on the grid
    assert len(data) < len(outputs) / 3
    assert np.all(np.diff(data[:, 0]) > 0)
    steps = [int(np.argmin(abs(outputs - level))) for level in data[:, 0]]
    assert data[:, 0] == pytest.approx(outputs[steps], abs=1e-6)
    assert data[:, 1] == pytest.approx(gains[steps], abs=1e-4)
    edges = {low, high, len(outputs) // 2} | {step for step in (low - 1, high + 1) if 0 <= step < len(outputs)}
    assert edges <= set(steps)
    assert plots.draw("swing", tmp_path / "swing.data", tmp_path / "swing.png", name).stat().st_size > 0


@pytest.mark.parametrize("line", ["option keepopinfo\n", "let floor_db = 70.0\n"])
def test_swing_fails_without_its_inputs(line, rendered, tmp_path):
    deck = rendered["swing"].read_text()
    assert line in deck
    with pytest.raises(ngspice.SimulationError):
        run_swing(deck.replace(line, ""), tmp_path, SWING_SHAPES["lower_edge_nearer_the_rail"])


# design review R8: the loop bench against the two-pole hand model, with CC and with CC/4

def comp_variant(sizes_path, folder, scale):
    sizes = json.loads(sizes_path.read_text())
    variant = copy.deepcopy(sizes)
    capacitor = variant["cells"]["comp"]["capacitor"]
    capacitor["w"] = round(capacitor["w"] * math.sqrt(scale), 3)
    capacitor["l"] = round(capacitor["l"] * math.sqrt(scale), 3)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(json.dumps(variant))
    shutil.copy(sizes_path.parent / "trim.json", folder / "trim.json")
    render.render_cells(folder / "sizing.json", folder)
    return sizes


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_two_pole_hand_model(name, sizes33, rendered, tmp_path):
    design = read_toml(ROOT / "designs/opamp33.toml", "design file")
    point = corner(name)
    figures = {}
    for scale in (1.0, 0.25):
        sizes = comp_variant(sizes33, tmp_path / f"cc{scale:g}", scale)
        comp = sizes["cells"]["comp"]
        design["comp_sizes"] = {"cc_w": comp["capacitor"]["w"], "cc_l": comp["capacitor"]["l"],
                                "rz_w": comp["resistor"]["w"], "rz_l": comp["resistor"]["l"]}
        cc, rz = core.passives(design, point)
        devices = sizes["corners"][name]["devices"]
        input_pole = 2 * math.pi * sizes["corners"][name]["block"]["input_pole_mhz"] * 1e6
        # OUT carries CL, INN's gate at half, and M10's Cgd times the gain from VBNH to M10's current
        sink = devices["sink_out"]
        load = (design["load"]["cl_pf"] * 1e-12 + (devices["pair"]["cgg"] + devices["pair"]["cgd"]) / 2
                + sink["cgd"] * (1 + sink["gm"] / devices["vbnh_diode"]["gm"]))
        ugf, pm = core.two_pole(devices["pair"]["gm"], devices["driver"]["gm"], cc * scale, devices["driver"]["cgg"],
                                load, rz, input_pole)
        simulated = benches.run(rendered["loop"], point, tmp_path / f"cc{scale:g}", "opamp33", tmp_path / f"run{scale:g}")
        figures[scale] = (ugf / 1e6, pm, simulated["ugf_mhz"], simulated["pm_deg"])
        print(f"{name} CC x {scale:g}: hand {ugf / 1e6:.2f} MHz {pm:.1f} deg, "
              f"loop bench {simulated['ugf_mhz']:.2f} MHz {simulated['pm_deg']:.1f} deg")
    misses = {}
    for scale, (ugf, pm, bench_ugf, bench_pm) in figures.items():
        if ugf != pytest.approx(bench_ugf, rel=0.2):
            misses[(name, "hand", f"ugf_cc{scale:g}")] = f"hand {ugf:.2f} MHz, loop bench {bench_ugf:.2f} MHz"
        if pm != pytest.approx(bench_pm, abs=10):
            misses[(name, "hand", f"pm_cc{scale:g}")] = f"hand {pm:.1f} deg, loop bench {bench_pm:.1f} deg"
    hand_drop = figures[1.0][1] - figures[0.25][1]
    bench_drop = figures[1.0][3] - figures[0.25][3]
    if hand_drop != pytest.approx(bench_drop, abs=5):
        misses[(name, "hand", "pm_drop")] = (f"hand drop {hand_drop:.1f} deg, loop bench drop {bench_drop:.1f} deg "
                                             f"from CC to CC/4")
    hand_ratio = figures[0.25][0] / figures[1.0][0]
    bench_ratio = figures[0.25][2] / figures[1.0][2]
    if hand_ratio != pytest.approx(bench_ratio, rel=0.15):
        misses[(name, "hand", "ugf_ratio")] = f"hand ratio {hand_ratio:.2f}, loop bench ratio {bench_ratio:.2f}"
    check_misses("opamp33", misses, ("hand",), (name,))


def test_two_pole_senses():
    parts = dict(gm1=300e-6, gm2=2e-3, cc=2e-12, c1=0.5e-12, cl=2e-12, rz=1.2e3)
    ugf, pm = core.two_pole(**parts)
    # the integrator alone: 300 uS / 2 pF is 23.9 MHz, and the second pole pulls the crossing below it
    assert 20e6 < ugf < 300e-6 / 2e-12 / (2 * math.pi)
    assert core.two_pole(**{**parts, "cc": 4e-12})[0] < ugf
    assert core.two_pole(**{**parts, "cc": 4e-12})[1] > pm
    assert core.two_pole(**{**parts, "rz": 0.0})[1] < pm
    assert core.two_pole(**{**parts, "gm2": 4e-3})[1] > pm
    # a pole at the crossing itself takes 45 degrees and leaves the crossing alone
    assert core.two_pole(**{**parts, "input_pole": 2 * math.pi * ugf}) == pytest.approx((ugf, pm - 45))


# design review R9: the pair's own noise from the hand formula against the noise bench at ss_hot

@pytest.fixture(scope="module")
def noise_ss_hot(rendered, sizes33, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    values = benches.run(rendered["noise"], corner("ss_hot"), sizes33.parent, "opamp33", folder)
    return values, noise.audit(folder / "noise.raw")


def test_noise_bench_is_not_cut(noise_ss_hot):
    values, (figures, cut) = noise_ss_hot
    assert cut == []
    for label in noise.SPOTS:
        assert figures[f"en_{label}_nv"] == pytest.approx(values[f"en_{label}_nv"], rel=1e-6)


def test_pair_noise_by_hand(noise_ss_hot, sizes33):
    _, (figures, _) = noise_ss_hot
    sizes = json.loads(sizes33.read_text())
    design = read_toml(ROOT / sizes["design"], "design file")
    pair = sizes["cells"]["input"]["pair"]
    group = core.Group("pair", "input", pair["label"], pair["model"], pair["w"], pair["l"], pair["fingers"], pair["units"])
    table = Tables(ROOT / design["tables"])(pair["model"], "ss_hot")
    point = sizes["corners"]["ss_hot"]["devices"]["pair"]
    for label, frequency in noise.SPOTS.items():
        hand = math.sqrt(2 * core.gate_noise(table, group, point, frequency)) * 1e9
        print(f"pair alone at {frequency:g} Hz: hand {hand:.1f}, noise bench {figures[f'pair_en_{label}_nv']:.1f} nV/rtHz")
        assert hand == pytest.approx(figures[f"pair_en_{label}_nv"], rel=0.25)
        assert figures[f"pair_en_{label}_nv"] < figures[f"en_{label}_nv"]


# the noise audit

def test_fully_on_thick_switch_is_cut(tmp_path):
    deck = (CASES / "noise_trap.spice").read_text().replace(".end\n", "")
    ngspice.run(deck.replace("* models\n", header(corner("tt"))) + ".end\n", tmp_path)
    _, cut = noise.audit(tmp_path / "trap.raw")
    assert "onoise.m.xswitch.msky130_fd_pr__nfet_g5v0d10v5" in cut
    assert not [name for name in cut if name.startswith("onoise_r")]


def raw(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise.m.xa.m", "onoise.m.xa.m.id", "onoise.m.xa.m.1overf",
         "onoise_r.xb.r", "onoise_r.xb.r_thermal", "onoise_spectrum"]


def rows(a_id=3e-9, a_flicker=4e-9, b=12e-9):
    a = math.hypot(a_id, a_flicker)
    total = math.hypot(a, b)
    return [[frequency, total, a, a_id, a_flicker, b, b, total] for frequency in (1e3, 1e6)]


def test_audit_sums_and_pair(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(raw(NAMES, rows()))
    figures, cut = noise.audit(path)
    assert cut == []
    assert figures["en_1khz_nv"] == pytest.approx(13.0)
    assert figures["pair_en_1khz_nv"] == 0


@pytest.mark.parametrize("change", [dict(a_id=float("nan")), dict(a_id=-3e-9)])
def test_audit_cuts_bad_generators(tmp_path, change):
    path = tmp_path / "bad.raw"
    path.write_text(raw(NAMES, rows(**change)))
    _, cut = noise.audit(path)
    assert "onoise.m.xa.m" in cut


def test_audit_cuts_generators_that_do_not_add_up(tmp_path):
    table = rows()
    for row in table:
        row[4] *= 1.01
    path = tmp_path / "sum.raw"
    path.write_text(raw(NAMES, table))
    assert noise.audit(path)[1] == ["onoise.m.xa.m"]


def test_audit_fails_on_missing_or_garbled_data(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        noise.audit(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    path.write_text(raw(NAMES, rows())[:-40])
    with pytest.raises(DesignError):
        noise.audit(path)
    path.write_text(raw(NAMES[:2] + ["onoise_spectrum"], [row[:2] + [row[-1]] for row in rows()]))
    with pytest.raises(DesignError, match="no device contributions"):
        noise.audit(path)
    path.write_text(raw(NAMES, [[2e3] + row[1:] for row in rows()]))
    with pytest.raises(DesignError, match="no point at 1000 Hz"):
        noise.audit(path)


# plots

def test_plots_need_their_columns(tmp_path):
    data = tmp_path / "loop.data"
    np.savetxt(data, [[1, 100, 1, 0], [10, 80, 10, -10], [100, 60, 100, -45]])
    assert plots.draw("loop", data, tmp_path / "loop.png", "loop").stat().st_size > 0
    with pytest.raises(DesignError, match="columns"):
        plots.draw("swing", data, tmp_path / "swing.png", "swing")
    data.write_text("1 2 x\n")
    with pytest.raises(DesignError):
        plots.draw("loop", data, tmp_path / "loop.png", "loop")
    with pytest.raises(DesignError, match="not found"):
        plots.draw("slew", tmp_path / "absent.data", tmp_path / "slew.png", "slew")


def test_stress_bench_states(rendered):
    text = rendered["stress"].read_text()
    control = text[text.index(".control"):]
    blocks = re.split(r"^write state_(\w+)\.raw$", control, flags=re.M)
    states = dict(zip(blocks[1::2], blocks[0:-1:2]))
    codes = (0, 15, 16, 31)
    assert benches.STRESS_CODES == codes
    assert len(blocks[1::2]) == len(states) == 24 * len(codes)

    # every state at each code, with each bit of the code on its vcode source
    for code in codes:
        named = [name.removesuffix(f"_code{code}") for name in states if name.endswith(f"_code{code}")]
        assert len(named) == 24
        for name in named:
            block = states[f"{name}_code{code}"]
            assert f", trim code {code}\n" in block
            for bit in range(5):
                assert f"alter vcode{bit} dc = {(code >> bit) & 1}\n" in block, (name, code, bit)
        for name in ("inp_high_inn_low", "inp_low_inn_high", "out_low", "out_high", "ibias_absent_low",
                     "ibias_absent_high", "ibias_absent_inp_high_inn_low", "ibias_absent_inp_low_inn_high",
                     "follower_start"):
            assert name in named
        ramps = [name for name in named if name.startswith("ramp_")]
        assert sorted(ramps) == sorted(f"ramp_{first}_first_{level}" for first in ("vddh", "vddl")
                                       for level in ("low", "half", "high", "inp_high_inn_low", "inp_low_inn_high"))

        # design review B2 and B3: the opposite rails on the ramps and with IBIAS absent
        block = states[f"ramp_vddh_first_inp_high_inn_low_code{code}"]
        assert "* VDDH up first and down last, inputs at opposite rails, INP at VDDH" in block
        assert "alter vinp_level dc = 1" in block and "alter vinn_level dc = 0" in block
        assert "alter @vinp_level[pwl] = [ 0 1 1 1 ]" in block and "alter @vinn_level[pwl] = [ 0 0 1 0 ]" in block
        block = states[f"ibias_absent_inp_low_inn_high_code{code}"]
        assert "* IBIAS absent, inputs at opposite rails, INN at VDDH" in block
        assert "alter ibias dc = 0u" in block
        assert "alter vinp_level dc = 0" in block and "alter vinn_level dc = 1" in block

        # VDDH comes up first in its own order and goes down last
        block = states[f"ramp_vddh_first_low_code{code}"]
        assert "alter @vddh[pwl] = [ 0 0 1e-05 $&vddh_level 9e-05 $&vddh_level 0.0001 0 ]" in block
        assert "alter @vddl[pwl] = [ 0 0 3e-05 0 4e-05 $&vddl_level 6e-05 $&vddl_level 7e-05 0 ]" in block


def test_stress_op_bench_is_the_operating_points(rendered):
    def states(name):
        text = rendered[name].read_text()
        control = text[text.index(".control"):]
        blocks = re.split(r"^write state_(\w+)\.raw$", control, flags=re.M)
        return text, dict(zip(blocks[1::2], blocks[0:-1:2]))

    whole, every = states("stress")
    text, held = states("stress_op")
    operating = {name: block for name, block in every.items() if re.search(r"^op$", block, re.M)}
    assert len(held) == len(operating) == 13 * len(benches.STRESS_CODES)
    assert held == operating and "tran" not in text[text.index(".control"):]
    assert text.split(".control")[0].splitlines()[1:] == whole.split(".control")[0].splitlines()[1:]


def test_stress_bench_reads_no_node_as_a_level(rendered):
    # after a transient, $&vddl would be the node VDDL's whole vector, which garbles a pwl list
    text = rendered["stress"].read_text()
    nodes = {word.lower() for line in text.splitlines() if line[:1].isalpha()
             for word in line.split()[1:3]}
    levels = {name for line in text.splitlines() if not line.startswith("*")
              for name in re.findall(r"\$&(\w+)", line)}
    assert levels == {"vddh_level", "vddl_level"}
    assert not levels & nodes
    assert re.search(r"^\.csparam vddh_level=\{vdd\} vddl_level=\{vddl\}$", text, re.M)

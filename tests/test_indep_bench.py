"""Independent re-simulation of the report's bench figures (kuls/signoff/indep_bench.py, decks tests/indep/bench_*.sp):
its comparator gate on synthetic values, the live comparison of build/results/bench_<cell>_<corner>.json with the
independent bench, damaged bench JSONs (factor 2, halved delay, swapped edges / input levels / supplies / sense,
tt and ss swapped) and damaged reports (one printed figure altered) that must fail.

The simulation (both corners in parallel, about 1 min on the extracted netlist) runs once per netlist/template
version and is cached in build/indep_bench/<cell>/sim.json under the hash of the netlist, templates and setup."""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest
from helpers import imported_modules

from kuls.signoff import indep_bench as ib

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"


# ----------------------------------------------------------------------------------------- independence

def test_imports_nothing_from_kuls():
    mods = imported_modules(ROOT / "kuls" / "signoff" / "indep_bench.py")
    assert not [m for m in mods if m.startswith("kuls") or m.startswith(".")], mods
    for t in ib.TEMPLATE_FILES:
        text = (ROOT / "tests" / "indep" / t).read_text()
        assert ".meas" in text and "${netlist}" in text and "set num_threads=1" in text
    # own supply-charge integration in the switching deck: F sources into capacitors
    sw = (ROOT / "tests" / "indep" / "bench_switch.sp").read_text()
    assert re.search(r"^FQHI nqhi 0 VHI 1$", sw, re.M) and re.search(r"^FQLO nqlo 0 VLO 1$", sw, re.M)


def test_dut_is_the_extracted_subckt_in_its_own_port_order(tmp_path):
    n = tmp_path / "x.pex.spice"
    n.write_text(".SUBCKT c__pex VDDL A VDD\n+ X VSS\nM1 A X VSS VSS n\n.ENDS c__pex\n"
                 ".subckt c A X VDD VDDL VSS\nXpex VDDL A VDD X VSS c__pex\n.ends c\n")
    assert ib.dut_of(n, "c") == ("c__pex", ["VDDL", "A", "VDD", "X", "VSS"])
    n.write_text(".subckt c A X VDD VDDL VSS\n.ends c\n")
    assert ib.dut_of(n, "c") == ("c", ["A", "X", "VDD", "VDDL", "VSS"])
    n.write_text(".subckt c A X VDD VSS\n.ends c\n")
    with pytest.raises(ValueError):
        ib.dut_of(n, "c")


# ----------------------------------------------------------------------------------------- comparator (synthetic)

def test_tolerances_are_the_documented_ones():
    assert ib.TOL == {"delay": (0.002, 2e-12), "duty": (0.0, 1e-4), "energy": (0.005, 0.01e-15), "edp": (0.007, 0.0),
                      "static": (0.10, 0.1e-12), "level": (0.0, 0.02)}


def _gate_cases():
    cases = []
    for kind, (rel, ab) in ib.TOL.items():
        if rel:   # a reference where the relative term binds (1000 x the floor, or 1 when there is no floor)
            ref = 1000 * ab / rel if ab else 1.0
            for k, ok in ((0.999, True), (1.001, False)):
                cases += [(kind, ref, ref * (1 + k * rel), ok), (kind, ref, ref * (1 - k * rel), ok)]
        if ab:    # a reference where the absolute floor binds (half the floor's relative equivalent)
            ref = 0.5 * ab / rel if rel else 0.5
            for k, ok in ((0.999, True), (1.001, False)):
                cases += [(kind, ref, ref + k * ab, ok), (kind, ref, ref - k * ab, ok)]
    return cases


@pytest.mark.parametrize("kind, ref, val, ok", _gate_cases())
def test_comparator_gate_each_way(kind, ref, val, ok):
    rel, ab = ib.TOL[kind]
    assert ib.within(ref, val, rel, ab) is ok
    c = ib._check("mos_tt", "f", kind, ref, val, {})
    assert c["pass"] is ok


def test_check_records_what_it_would_not_catch():
    c = ib._check("mos_tt", "delay_rise_s", "delay", 10e-9, 10.01e-9,
                  {"x2": 20e-9, "close": 10.02e-9, "far": 12e-9})
    assert c["pass"] and c["catches"] == ["x2", "far"] and c["does_not_catch"] == ["close"]
    assert "too close to tell apart" in c["note"]
    assert ib._check("mos_tt", "f", "delay", None, 1e-9, {})["pass"] is False       # missing bench figure
    assert ib._check("mos_tt", "f", "delay", 1e-9, None, {})["pass"] is False       # simulation did not measure it


def test_printed_precision():
    assert ib._printed_matches("11.60", 11.6049)[0] and ib._printed_matches("11.60", 11.5951)[0]
    assert not ib._printed_matches("11.60", 11.6051)[0] and not ib._printed_matches("11.60", 11.5949)[0]
    assert ib._printed_matches("1388", 1387.6)[0] and not ib._printed_matches("1388", 1387.4)[0]


# ----------------------------------------------------------------------------------------- live

@pytest.fixture(scope="module")
def live():
    netlist = ib.default_netlist(CELL)
    results = ROOT / "build" / "results"
    if not netlist.is_file() or not all((results / f"bench_{CELL}_{c}.json").is_file() for c in ib.CORNERS):
        pytest.skip("needs `make pex bench` (extracted netlist and bench JSONs)")
    sim = ib.simulate(netlist, CELL, ROOT / "build" / "indep_bench" / CELL, ib.CORNERS, jobs=2)
    bench = ib.load_bench(results, CELL, ib.CORNERS)
    return netlist, sim, bench


def _failed(bench: dict, sim: dict, netlist: Path) -> set[tuple]:
    checks = ib.check_bench_json(bench, netlist, ib.CORNERS) + ib.compare_figures(bench, sim)
    return {(c["corner"], c["name"]) for c in checks if not c["pass"]}


def test_live_figures_agree(live):
    """Every bench figure of both corners agrees with the independent simulation; the JSON's conditions and
    arithmetic hold; both benches say the cell converts."""
    netlist, sim, bench = live
    checks = ib.check_bench_json(bench, netlist, ib.CORNERS) + ib.compare_figures(bench, sim)
    names = {c["name"] for c in checks}
    for k in ("delay_rise_s", "delay_fall_s", "delay_s", "duty", "energy_rise_j", "energy_fall_j", "energy_j",
              "energy_vdd_j", "energy_vddl_j", "edp_js", "static_a_high_w", "static_a_low_w", "static_w",
              "static_vdd_w", "static_vddl_w", "x_at_a_high_v", "x_at_a_low_v", "static_x_at_a_high_v",
              "static_x_at_a_low_v", "x_edges", "converts (paper criterion)"):
        assert k in names, k
    assert {c["corner"] for c in checks} == set(ib.CORNERS)
    bad = [(c["corner"], c["name"], c.get("bench"), c.get("simulated"), c.get("reasons")) for c in checks if not c["pass"]]
    assert bad == []


def test_live_committed_report_shows_the_bench_json(live):
    netlist, sim, bench = live
    checks = ib.compare_report((ROOT / "reports" / f"{CELL}.md").read_text(), bench, sim, ib.CORNERS)
    assert len([c for c in checks if c["name"].startswith("report ") and c["corner"]]) == 2 * 8
    bad = [(c["corner"], c["name"], c.get("printed"), c.get("bench")) for c in checks if not c["pass"]]
    assert bad == []


def test_live_tolerances_discriminate(live):
    """x2 / x0.5 / the other edge, input level, supply and sense are rejected by every comparison; the other
    corner's value too, except duty and the output levels, which are the same at tt and ss (recorded in the
    JSON's does_not_catch / note)."""
    netlist, sim, bench = live
    allowed = {"duty", "x_at_a_high_v", "x_at_a_low_v", "static_x_at_a_high_v", "static_x_at_a_low_v"}
    for c in ib.compare_figures(bench, sim):
        if c["kind"] == "exact":
            continue
        alts = c["catches"] + c["does_not_catch"]
        if c["kind"] not in ("level",):
            assert "x2" in c["catches"] and "x0.5" in c["catches"], c
        assert any("corner swapped" in a for a in alts), c
        if c["name"] not in ("edp_js", "static_w", "delay_s", "energy_j"):
            assert any("swapped" in a and "corner" not in a for a in alts), c
        missed = [a for a in c["does_not_catch"]]
        if c["name"] in allowed:
            assert all("corner swapped" in a for a in missed), c
            if missed:
                assert "too close to tell apart" in c["note"]
        else:
            assert missed == [], c


@pytest.mark.parametrize("key, kind", [("delay_rise_s", "delay"), ("delay_fall_s", "delay"), ("delay_s", "delay"),
                                       ("duty", "duty"), ("energy_j", "energy"), ("energy_rise_j", "energy"),
                                       ("edp_js", "edp"), ("static_w", "static"), ("static_a_high_w", "static"),
                                       ("x_at_a_high_v", "level")])
@pytest.mark.parametrize("k, ok", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_live_gate_just_inside_and_outside(live, key, kind, k, ok, sign):
    """The JSON figure set so that the real simulated value lies just inside / outside its tolerance, each way."""
    netlist, sim, bench = live
    rel, ab = ib.TOL[kind]
    s = sim["corners"]["mos_tt"]["figures"][key]
    if rel and rel * abs(s) > ab:
        b = s / (1 + sign * k * rel)          # |s - b| = k * rel * |b|
        assert rel * abs(b) > ab
    else:
        b = s + sign * k * ab
    bad = copy.deepcopy(bench)
    bad["mos_tt"]["figures"][key] = b
    c = next(c for c in ib.compare_figures(bad, sim) if c["corner"] == "mos_tt" and c["name"] == key)
    assert c["pass"] is ok, c


def _swap_keys(f: dict, a: str, b: str):
    f[a], f[b] = f[b], f[a]


def _damage(name: str, bench: dict) -> dict:
    d = copy.deepcopy(bench)
    tt, ss = d["mos_tt"]["figures"], d["mos_ss"]["figures"]
    if name == "delay halved (all delays, both corners)":
        for f in (tt, ss):
            for k in ("delay_rise_s", "delay_fall_s", "delay_s"):
                f[k] /= 2
            f["edp_js"] = f["delay_s"] * f["energy_j"]
    elif name == "delay_s halved alone":
        tt["delay_s"] /= 2
    elif name == "delay x2 at mos_ss":
        for k in ("delay_rise_s", "delay_fall_s", "delay_s"):
            ss[k] *= 2
    elif name == "rise/fall delay swapped":
        for f in (tt, ss):
            _swap_keys(f, "delay_rise_s", "delay_fall_s")
    elif name == "rise/fall delay swapped at mos_ss only":
        _swap_keys(ss, "delay_rise_s", "delay_fall_s")
    elif name == "rising/falling energy swapped":
        for f in (tt, ss):
            _swap_keys(f, "energy_rise_j", "energy_fall_j")
    elif name == "energy x2":
        for k in ("energy_j", "energy_rise_j", "energy_fall_j", "energy_vdd_j", "energy_vddl_j"):
            tt[k] *= 2
    elif name == "VDD/VDDL energy swapped":
        _swap_keys(tt, "energy_vdd_j", "energy_vddl_j")
    elif name == "static A high / A low swapped":
        for f in (tt, ss):
            for suf in ("_w", "_vdd_w", "_vddl_w"):
                _swap_keys(f, f"static_a_high{suf}", f"static_a_low{suf}")
    elif name == "static x0.5":
        for k in [k for k in ss if k.startswith("static") and k.endswith("_w")]:
            ss[k] *= 0.5
    elif name == "static VDD/VDDL swapped":
        _swap_keys(tt, "static_vdd_w", "static_vddl_w")
    elif name == "sense swapped (output levels and duty)":
        for f in (tt, ss):
            _swap_keys(f, "x_at_a_high_v", "x_at_a_low_v")
            _swap_keys(f, "static_x_at_a_high_v", "static_x_at_a_low_v")
            f["duty"] = 1 - f["duty"]
    elif name == "duty 1 - duty":
        tt["duty"] = 1 - tt["duty"]
    elif name == "tt and ss swapped (whole files)":
        d["mos_tt"], d["mos_ss"] = d["mos_ss"], d["mos_tt"]
    elif name == "tt and ss figures swapped (headers kept)":
        d["mos_tt"]["figures"], d["mos_ss"]["figures"] = ss, tt
    elif name == "edp x2":
        tt["edp_js"] *= 2
    elif name == "verdict flipped":
        d["mos_ss"]["judge"]["pass"] = False
    elif name == "bench at another load":
        d["mos_tt"]["setup"]["cload_f"] = 50e-15
    else:
        raise KeyError(name)
    return d


DAMAGES = ["delay halved (all delays, both corners)", "delay_s halved alone", "delay x2 at mos_ss",
           "rise/fall delay swapped", "rise/fall delay swapped at mos_ss only", "rising/falling energy swapped",
           "energy x2", "VDD/VDDL energy swapped", "static A high / A low swapped", "static x0.5",
           "static VDD/VDDL swapped", "sense swapped (output levels and duty)", "duty 1 - duty",
           "tt and ss swapped (whole files)", "tt and ss figures swapped (headers kept)", "edp x2", "verdict flipped",
           "bench at another load"]


@pytest.mark.parametrize("name", DAMAGES)
def test_live_damaged_bench_json_fails(live, name):
    """Each damage adds failures of its own on top of whatever the real JSON gives."""
    netlist, sim, bench = live
    base = _failed(bench, sim, netlist)
    bad = _damage(name, bench)
    assert bad != bench
    new = _failed(bad, sim, netlist) - base
    assert new, f"damage {name!r} was not caught"


def test_live_damaged_json_fails_where_expected(live):
    netlist, sim, bench = live
    base = _failed(bench, sim, netlist)
    new = _failed(_damage("rise/fall delay swapped at mos_ss only", bench), sim, netlist) - base
    assert {("mos_ss", "delay_rise_s"), ("mos_ss", "delay_fall_s")} <= new
    new = _failed(_damage("tt and ss figures swapped (headers kept)", bench), sim, netlist) - base
    for c in ib.CORNERS:
        for k in ("delay_s", "energy_j", "static_w", "edp_js", "delay_rise_s", "energy_rise_j"):
            assert (c, k) in new, (c, k)
    new = _failed(_damage("static A high / A low swapped", bench), sim, netlist) - base
    assert {("mos_tt", "static_a_high_w"), ("mos_tt", "static_a_low_w"), ("mos_ss", "static_a_high_w"),
            ("mos_ss", "static_a_low_w")} <= new


def test_live_main_writes_result_and_exit_code(live, tmp_path):
    """The command line: the result JSON is written and the exit code follows the pass flag."""
    netlist, sim, bench = live
    out = tmp_path / "indep_bench.json"
    rc = ib.main(["--cell", CELL, "--netlist", str(netlist), "--json", str(out)])
    rep = json.loads(out.read_text())
    assert rc == (0 if rep["pass"] else 1)
    assert rep["n_checks"] == len(rep["checks"]) and rep["corners"] == list(ib.CORNERS)
    assert set(rep["simulated"]) == set(ib.CORNERS)
    # a damaged bench JSON folder makes the command fail
    d = tmp_path / "results"
    d.mkdir()
    bad = _damage("delay halved (all delays, both corners)", bench)
    for c in ib.CORNERS:
        (d / f"bench_{CELL}_{c}.json").write_text(json.dumps(bad[c]))
    assert ib.main(["--cell", CELL, "--netlist", str(netlist), "--results", str(d), "--json", str(out)]) == 1
    assert json.loads(out.read_text())["pass"] is False


# ----------------------------------------------------------------------------------------- the report

def _fresh_report(bench: dict) -> str:
    """The report as kuls.flow.report writes it from the current bench JSONs (so the check is tested against
    the real writer's format, whether or not the committed report is up to date)."""
    from kuls.flow import report
    return report.render(CELL)


REPORT_EDITS = {
    # (corner, column index in the row after the corner, what to do with the printed text)
    "delay mean": (0, lambda s: re.sub(r"^([\d.]+)", lambda m: f"{float(m.group(1)) + 0.02:.2f}", s)),
    "delay rise": (0, lambda s: re.sub(r"\(([\d.]+)", lambda m: f"({float(m.group(1)) * 2:.2f}", s)),
    "delay fall": (0, lambda s: re.sub(r"/ ([\d.]+)", lambda m: f"/ {float(m.group(1)) - 0.01:.2f}", s)),
    "rise/fall swapped": (0, lambda s: re.sub(r"\(([\d.]+) / ([\d.]+)\)", r"(\2 / \1)", s)),
    "energy": (1, lambda s: f"{float(s) + 0.1:.1f}"),
    "static": (2, lambda s: f"{float(s) * 2:.3f}"),
    "edp": (3, lambda s: f"{float(s) + 1:.0f}"),
    # two units of the last printed digit (a well-balanced cell prints 0.500, where 1 - duty is no change)
    "duty": (4, lambda s: f"{float(s) + 0.002:.3f}"),
    "converts": (5, lambda s: "NO" if s == "yes" else "yes"),
}


def _edit_row(text: str, corner: str, col: int, fn) -> str:
    out = []
    for ln in text.splitlines():
        if ln.startswith(f"| {corner} |"):
            cells = [x.strip() for x in ln.strip().strip("|").split("|")]
            cells[col + 1] = fn(cells[col + 1])
            ln = "| " + " | ".join(cells) + " |"
        out.append(ln)
    return "\n".join(out) + "\n"


def test_live_fresh_report_passes(live):
    netlist, sim, bench = live
    checks = ib.compare_report(_fresh_report(bench), bench, sim, ib.CORNERS)
    assert [c for c in checks if not c["pass"] and c["name"] != "report converts"] == []
    # "converts" is yes only if both the bench and this bench say so
    for c in checks:
        if c["name"] == "report converts":
            assert c["pass"] is (bench[c["corner"]]["judge"]["pass"] and sim["corners"][c["corner"]]["converts"])


@pytest.mark.parametrize("corner", ib.CORNERS)
@pytest.mark.parametrize("edit", list(REPORT_EDITS))
def test_live_report_with_one_figure_altered_fails(live, corner, edit):
    netlist, sim, bench = live
    text = _fresh_report(bench)
    col, fn = REPORT_EDITS[edit]
    bad = _edit_row(text, corner, col, fn)
    assert bad != text
    ok = {(c["corner"], c["name"]) for c in ib.compare_report(text, bench, sim, ib.CORNERS) if c["pass"]}
    now_bad = {(c["corner"], c["name"]) for c in ib.compare_report(bad, bench, sim, ib.CORNERS) if not c["pass"]}
    assert ok & now_bad, f"report edit {edit!r} at {corner} passed"


def test_report_structure_damage_fails(live):
    netlist, sim, bench = live
    text = _fresh_report(bench)
    no_ss = "\n".join(ln for ln in text.splitlines() if not ln.startswith("| mos_ss |")) + "\n"
    assert not all(c["pass"] for c in ib.compare_report(no_ss, bench, sim, ib.CORNERS))
    other_load = text.replace("100 fF", "50 fF")
    assert not all(c["pass"] for c in ib.compare_report(other_load, bench, sim, ib.CORNERS))
    swapped = text.replace("| mos_tt |", "| TMP |").replace("| mos_ss |", "| mos_tt |").replace("| TMP |", "| mos_ss |")
    bad = {(c["corner"], c["name"]) for c in ib.compare_report(swapped, bench, sim, ib.CORNERS) if not c["pass"]}
    assert ("mos_tt", "report delay_s") in bad and ("mos_ss", "report delay_s") in bad
    garbled = text.replace("| corner |", "| kind |")
    assert not all(c["pass"] for c in ib.compare_report(garbled, bench, sim, ib.CORNERS))

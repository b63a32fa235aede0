"""Block lsbus4: what the flow read and what it built, judged against block/lsbus4/spec.yaml.

The figures come from reports/results/block_lsbus4.json, the record `make block` writes (step record) from the
flow's own logs, an OpenSTA run on the routed design, the placement read back from the routed DEF, ODB and
merged GDS, and the route / kit DRC / kit LVS / VDDL results; the flow is not re-run here. Each limit has a
case just inside and just outside. tests/cases/block/ holds the records of two flow runs with a fault
injected (the kit's slow Liberty in the typical set; a 5 ns clock in both SDC and spec): the judges must fail
them. The ORFS variables are read through ORFS's own Makefile (make print-VAR) for the command the flow step
runs.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import pytest

from kuls.block import judge, readback, spec

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block" / "lsbus4"
RECORD = ROOT / "reports" / "results" / "block_lsbus4.json"
CASES = ROOT / "tests" / "cases" / "block"
SPEC = spec.load_spec()
CELLS = SPEC["cells"]
REL = 1e-3      # "just past": 0.1 % beyond a limit (well above the figures' 6 printed digits)


def _record(path: Path = RECORD) -> dict:
    return json.loads(path.read_text())


def _corners(rec: dict, s: dict = SPEC) -> dict:
    return judge.judge_corners(rec["logs"], rec["liberty_headers"], s, rec["view_libs"])


def _timing(rec: dict, s: dict = SPEC) -> dict:
    return judge.judge_timing(rec["sta"], rec["flow_metrics"], s)


def _sdc_fail(rec: dict, s: dict = SPEC) -> set[str]:
    cmp = spec.Comparison(s["tolerance"]["rel"])
    spec.compare_sdc_flow(s, rec["flow_sdc"], rec["sta"]["ports"], cmp)
    return {f["what"] for f in cmp.failures}


def _has(res: dict, text: str) -> bool:
    return any(text in r for r in res["reasons"])


# ------------------------------------------------------------------ the committed record passes
def test_record_is_this_blocks_and_portable():
    rec = _record()
    assert rec["schema"] == readback.SCHEMA and rec["block"] == "lsbus4"
    text = RECORD.read_text()
    assert '"/work' not in text and '"/opt' not in text and '"/tmp' not in text   # $ROOT / $FLOW_HOME only
    assert rec["cells"] == CELLS
    assert rec["view_libs"] == {c: f"$ROOT/cells/{c}/{c}_typ_1p20V_0p40V_27C.lib" for c in [*CELLS, *SPEC["row_cells"]]}
    # each cell read from its own views (the real ones: no stand-in)
    assert rec["views"] == {c: {"lef": f"$ROOT/cells/{c}/{c}.lef", "gds": f"$ROOT/build/{c}/{c}.gds",
                                "lib": f"$ROOT/cells/{c}/{c}_typ_1p20V_0p40V_27C.lib", "cdl": f"$ROOT/cells/{c}/{c}.cdl"}
                            for c in [*CELLS, *SPEC["row_cells"]]}


def test_record_passes_every_judge():
    rec = _record()
    c = _corners(rec)
    assert c["pass"], c["reasons"]
    assert c["checked"] >= 40 and len(rec["logs"]["openroad"]) >= 12 and "6_report" in rec["logs"]["openroad"]
    t = _timing(rec)
    assert t["pass"], t["reasons"]
    assert _sdc_fail(rec) == set()
    sta = rec["sta"]
    assert math.isfinite(sta["setup_ws"]) and math.isfinite(sta["hold_ws"])
    assert all(sta["census_pins"][k] > 0 for k in ("slew", "capacitance", "fanout"))
    assert [x["library"] for x in sta["libraries"]] == [x["library"] for x in SPEC["corners"][0]["liberty"]]
    p = judge.judge_placement(rec["placement"], SPEC)
    assert p["pass"], p["reasons"]
    so = judge.judge_signoff(rec["signoff"], SPEC)
    assert so["pass"], so["reasons"]


def test_record_states_route_drc_lvs_clean():
    so = _record()["signoff"]
    assert so["route"]["report_violations"] == 0 and so["route"]["metric_drc_errors"] == 0
    assert so["drc"]["items"] == 0 and so["drc"]["by_rule"] == {}
    assert so["lvs"]["match"] is True and all(so["lvs"]["circuits"][c] == "Match" for c in CELLS)
    assert {c: so["lvs"]["shifters"][c]["count"] for c in CELLS} == {c: sum(s["cell"] == c for s in SPEC["shifters"])
                                                                    for c in CELLS}


# ------------------------------------------------------------------ timing: just inside / just outside
def _with_slack(rec: dict, key: str, value: float) -> dict:
    r = copy.deepcopy(rec)
    r["sta"][key] = value
    r["flow_metrics"][key] = value      # the flow's own metric says the same
    return r


@pytest.mark.parametrize("key,floor", [("setup_ws", "setup_slack_min_ns"), ("hold_ws", "hold_slack_min_ns")])
def test_slack_just_past_floor_fails(key, floor):
    lim = SPEC["signoff"][floor]
    assert _timing(_with_slack(_record(), key, lim + 1e-3))["pass"]
    assert _timing(_with_slack(_record(), key, lim))["pass"]
    res = _timing(_with_slack(_record(), key, lim - 1e-3))
    assert not res["pass"] and _has(res, "slack")


@pytest.mark.parametrize("key", ["setup_ws", "hold_ws"])
def test_slack_missing_fails(key):
    # INF (no constrained path) parses to None: nothing proves the timing met
    assert not _timing(_with_slack(_record(), key, None))["pass"]


@pytest.mark.parametrize("kind,key", [("slew", "max_transition_ns"), ("capacitance", "max_capacitance_pf")])
def test_peak_just_past_limit_fails(kind, key):
    lim = SPEC["limits"][key]
    for value, ok in ((lim * (1 - REL), True), (lim, True), (lim * (1 + REL), False)):
        r = _record()
        r["sta"]["peak"][kind]["value"] = value
        res = _timing(r)
        assert res["pass"] is ok, (value, res["reasons"])
    assert _has(res, f"max {kind}")


def test_fanout_just_past_limit_fails():
    lim = SPEC["limits"]["max_fanout"]
    for value, ok in ((lim, True), (lim + 1, False)):
        r = _record()
        r["sta"]["peak"]["fanout"]["value"] = float(value)
        assert _timing(r)["pass"] is ok


@pytest.mark.parametrize("kind", ["slew", "capacitance", "fanout"])
def test_one_violator_fails(kind):
    r = _record()
    r["sta"]["violators"][kind] = 1
    r["flow_metrics"][{"slew": "slew_violations", "capacitance": "cap_violations",
                       "fanout": "fanout_violations"}[kind]] = 1
    res = _timing(r)
    assert not res["pass"] and _has(res, "over the limit OpenSTA applies")


@pytest.mark.parametrize("kind,key", [("slew", "max_transition_ns"), ("capacitance", "max_capacitance_pf"),
                                      ("fanout", "max_fanout")])
def test_applied_limit_above_spec_fails(kind, key):
    lim = SPEC["limits"][key]
    r = _record()
    r["sta"]["worst"][kind]["limit"] = lim
    assert _timing(r)["pass"]
    r["sta"]["worst"][kind]["limit"] = lim * (1 + REL)
    assert not _timing(r)["pass"]
    r["sta"]["worst"][kind] = None        # no limit applied at all
    assert not _timing(r)["pass"]


@pytest.mark.parametrize("kind", ["slew", "capacitance", "fanout"])
def test_empty_census_fails(kind):
    r = _record()
    r["sta"]["peak"][kind] = None
    assert not _timing(r)["pass"]


def test_sta_must_agree_with_flow_metrics():
    r = _record()
    r["flow_metrics"]["setup_ws"] = r["sta"]["setup_ws"] + 0.5 * judge.SLACK_AGREE_NS
    assert _timing(r)["pass"]
    r["flow_metrics"]["setup_ws"] = r["sta"]["setup_ws"] + 2 * judge.SLACK_AGREE_NS
    assert not _timing(r)["pass"]
    r = _record()
    r["flow_metrics"]["cap_violations"] = 1        # the flow counted a violator our STA did not see
    assert not _timing(r)["pass"]
    r = _record()
    r["flow_metrics"] = {}
    assert not _timing(r)["pass"]


def test_sta_libraries_and_corners_by_name():
    r = _record()
    r["sta"]["libraries"][0]["library"] = "sg13g2_stdcell_slow_1p08V_125C"
    assert _has(_timing(r), "OpenSTA libraries")
    r = _record()
    r["sta"]["corners"] = ["default"]
    assert _has(_timing(r), "OpenSTA corners")


# ------------------------------------------------------------------ the SDC as the flow read it
@pytest.mark.parametrize("path,value,what", [
    (("clocks", "core_clock", "period"), 50.5, "flow_sdc.clock.period_ns"),
    (("clocks", "core_clock", "uncertainty"), 0.2525, "flow_sdc.clock.uncertainty_ns"),
    (("input_transition", "in_lo[2]"), 2.02, "flow_sdc.input_transition_ns[in_lo[2]]"),
    (("input_delay", "rst_n", "value"), 10.1, "flow_sdc.input_delay_ns[rst_n]"),
    (("input_delay", "in_lo[0]", "clock"), "other_clock", "flow_sdc.input_delay_clock[in_lo[0]]"),
    (("output_delay", "q[3]", "value"), 9.9, "flow_sdc.output_delay_ns[q[3]]"),
    (("load", "q[0]"), 0.0101, "flow_sdc.output_load_pf[q[0]]"),
    (("derate", "late"), 1.0605, "flow_sdc.derates.late"),
    (("derate", "early"), 0.9405, "flow_sdc.derates.early"),
    (("limits", "max_transition", "value"), 2.525, "flow_sdc.limits.max_transition_ns"),
    (("limits", "max_capacitance", "value"), 0.297, "flow_sdc.limits.max_capacitance_pf"),
    (("limits", "max_fanout", "value"), 9.0, "flow_sdc.limits.max_fanout"),
])
def test_flow_sdc_one_value_off_fails(path, value, what):
    r = _record()
    d = r["flow_sdc"]
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value
    assert what in _sdc_fail(r)


def test_flow_sdc_port_coverage():
    r = _record()
    del r["flow_sdc"]["input_transition"]["in_lo[1]"]        # one bus bit without its edge
    assert "flow_sdc.input_transition_ns[in_lo[1]]" in _sdc_fail(r)
    r = _record()
    r["flow_sdc"]["input_transition"]["rst_n"] = 2.0          # a port the spec does not name
    assert "flow_sdc.input_transition_ns on ports the spec does not name" in _sdc_fail(r)
    r = _record()
    r["flow_sdc"]["derate"] = {}
    assert "flow_sdc.derates.late" in _sdc_fail(r)
    r = _record()
    r["flow_sdc"]["unknown"] = [["set_false_path", "-from", "ports rst_n"]]
    assert "flow_sdc.unrecorded_commands" in _sdc_fail(r)


# ------------------------------------------------------------------ corners and RC as the flow read them
def _steps(rec: dict) -> dict:
    return rec["logs"]["openroad"]


TYP = "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLOW = "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
SLOW_HEADER = {"library": "sg13g2_stdcell_slow_1p08V_125C", "nom_voltage": 1.08, "nom_temperature": 125.0,
               "nom_process": 1.0}


def test_one_step_with_an_extra_liberty_fails():
    r = _record()
    _steps(r)["4_1_cts"]["liberty"].append(["typ", SLOW])
    res = _corners(r)
    assert not res["pass"] and _has(res, "4_1_cts Liberty")


def test_slow_kit_liberty_in_typ_set_fails_by_name_and_voltage():
    r = _record()
    for st in _steps(r).values():
        st["liberty"][0][1] = SLOW
    r["liberty_headers"][SLOW] = SLOW_HEADER
    res = _corners(r)
    assert not res["pass"]
    for text in ("6_report Liberty", ".library (name inside the file read)", "nom_voltage = supplies.VDD",
                 ".nom_temperature"):
        assert _has(res, text), text


def test_synthesis_reading_another_liberty_fails():
    r = _record()
    r["logs"]["yosys"]["1_2_yosys"] = [SLOW, *r["view_libs"].values()]
    assert _has(_corners(r), "1_2_yosys Liberty")
    r = _record()
    r["logs"]["yosys"] = {}
    assert _has(_corners(r), "a synthesis log names its Liberty")


def test_liberty_without_its_corner_or_out_of_order_fails():
    r = _record()
    for st in _steps(r).values():       # the flow without CORNERS: read_liberty FILE (OpenSTA's corner "default")
        for pair in st["liberty"]:
            pair[0] = ""
    assert not _corners(r)["pass"]
    r = _record()
    _steps(r)["5_2_route"]["liberty"].reverse()
    assert _has(_corners(r), "5_2_route Liberty")


@pytest.mark.parametrize("sourced", [
    [],                                                                     # no RC at all
    ["$FLOW_HOME/platforms/ihp-sg13g2/derate.tcl", "$FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl"],   # a derate
    ["$ROOT/block/lsbus4/setRC_other.tcl"],                                 # LAYER_PARASITICS_FILE
])
def test_rc_estimate_other_than_spec_fails(sourced):
    r = _record()
    _steps(r)["3_3_place_gp"]["sourced_after_sdc"] = sourced
    assert _has(_corners(r), "3_3_place_gp sourced after its SDC")


@pytest.mark.parametrize("key,value,text", [
    ("rules", "$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules", "OpenRCX rules"),
    ("ext_model_index", 1, "ext_model_index"),
    ("fallback", True, "no fallback"),
])
def test_extraction_other_than_spec_fails(key, value, text):
    r = _record()
    _steps(r)["6_report"]["rcx"][key] = value
    assert _has(_corners(r), text)


def test_finish_step_missing_fails():
    r = _record()
    del _steps(r)["6_report"]
    assert _has(_corners(r), "finish step (6_report) logged")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("key", ["nom_voltage", "nom_temperature", "nom_process"])
def test_liberty_nominal_one_percent_off_fails(key, cell):
    r = _record()
    h = r["liberty_headers"][r["view_libs"][cell]]
    h[key] = h[key] * (1 + REL)
    assert _has(_corners(r), f".{key}")


def test_liberty_library_name_fails():
    r = _record()
    r["liberty_headers"][TYP]["library"] = "sg13g2_stdcell_typ_1p50V_25C"
    assert _has(_corners(r), ".library (name inside the file read)")


@pytest.mark.parametrize("k,cell", list(enumerate(CELLS, start=1)))
def test_view_liberty_of_another_name_fails(k, cell):
    r = _record()
    other = f"$ROOT/cells/{cell}/{cell}_ss_1p08V_0p36V_125C.lib"
    for st in _steps(r).values():
        st["liberty"][k][1] = other
    r["view_libs"][cell] = other
    assert not _corners(r)["pass"]


# ------------------------------------------------------------------ every cell's Liberty read, in the typ corner
def _lib_pair(rec: dict, step: str, cell: str) -> list:
    return next(pair for pair in _steps(rec)[step]["liberty"] if pair[1] == rec["view_libs"][cell])


def test_each_cells_liberty_read_in_typ_by_every_step():
    r = _record()
    assert len(_steps(r)) >= 12
    for step, st in _steps(r).items():
        for cell in CELLS:
            assert [c for c, f in st["liberty"] if f == r["view_libs"][cell]] == ["typ"], (step, cell)
    for step, libs in r["logs"]["yosys"].items():
        assert all(r["view_libs"][c] in libs for c in CELLS), step


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["", "slow"])
def test_one_cells_liberty_outside_typ_fails(cell, corner):
    # one step reads one cell's Liberty without a corner (OpenSTA's "default") or into another corner
    r = _record()
    _lib_pair(r, "5_2_route", cell)[0] = corner
    res = _corners(r)
    assert not res["pass"] and _has(res, f"5_2_route read {cell}'s Liberty in corner(s)")


@pytest.mark.parametrize("cell", CELLS)
def test_one_cells_liberty_not_read_fails(cell):
    r = _record()
    st = _steps(r)["3_3_place_gp"]
    st["liberty"] = [p for p in st["liberty"] if p[1] != r["view_libs"][cell]]
    assert _has(_corners(r), f"3_3_place_gp read {cell}'s Liberty in corner(s)")
    r = _record()
    r["logs"]["yosys"]["1_2_yosys"].remove(r["view_libs"][cell])
    assert _has(_corners(r), f"1_2_yosys read {cell}'s Liberty")
    r = _record()
    _steps(r)["6_report"]["liberty"].append(["typ", r["view_libs"][cell]])       # read twice
    assert _has(_corners(r), f"6_report read {cell}'s Liberty in corner(s)")


@pytest.mark.parametrize("cell", CELLS)
def test_one_cells_liberty_missing_in_sta_fails(cell):
    r = _record()
    lib = SPEC["corners"][0]["liberty"][1 + CELLS.index(cell)]["library"]
    r["sta"]["libraries"] = [x for x in r["sta"]["libraries"] if x["library"] != lib]
    assert _has(_timing(r), "OpenSTA libraries")


# ------------------------------------------------------------------ a changed spec no longer matches the flow
def _spec_with(edit) -> dict:
    s = copy.deepcopy(SPEC)
    edit(s)
    return s


@pytest.mark.parametrize("edit,text", [
    (lambda s: s["corners"][0]["rc"].update(estimate="setRC_slow.tcl"), "sourced after its SDC"),
    (lambda s: s["corners"][0]["rc"]["extraction"].update(rules="IHP_rcx_patterns.rules"), "OpenRCX rules"),
    (lambda s: s["corners"][0]["rc"]["extraction"].update(ext_model_index=1), "ext_model_index"),
    (lambda s: s["corners"][0]["liberty"][0].update(file="sg13g2_stdcell_slow_1p08V_125C.lib",
                                                    library="sg13g2_stdcell_slow_1p08V_125C",
                                                    nom_voltage=1.08, nom_temperature=125.0), "Liberty [corner, file]"),
    (lambda s: s["corners"][0]["liberty"].reverse(), "Liberty [corner, file]"),
    (lambda s: s["corners"][0].update(name="slow"), "Liberty [corner, file]"),
    (lambda s: s["corners"][0]["liberty"][1].update(nom_temperature=25.0), ".nom_temperature"),
    (lambda s: s["corners"].append(copy.deepcopy(s["corners"][0]) | {"name": "fast"}), "Liberty [corner, file]"),
])
def test_spec_corner_rc_pair_changed_fails(edit, text):
    res = _corners(_record(), _spec_with(edit))
    assert not res["pass"] and _has(res, text)


def test_spec_corner_renamed_fails_timing_too():
    s = _spec_with(lambda s: s["corners"][0].update(name="slow"))
    assert _has(_timing(_record(), s), "OpenSTA corners")


# ------------------------------------------------------------------ records of flow runs with a fault injected
def test_fault_run_slow_liberty_in_typ_set_fails():
    """config.mk's TYP_LIB_FILES given the kit's slow Liberty, `make block` run: recorded by its step record."""
    rec = _record(CASES / "fault_slow_typ_liberty.json")
    res = _corners(rec)
    assert not res["pass"]
    assert _has(res, "6_report Liberty") and _has(res, "nom_voltage = supplies.VDD")
    assert _has(_timing(rec), "OpenSTA libraries")
    # only the kit's file was wrong: every cell's own Liberty still read in typ, and the layout is sound
    assert not _has(res, "read kuls_")
    assert rec["sta"]["setup_ws"] > 0                  # slack alone would not show the fault
    assert judge.judge_placement(rec["placement"], SPEC)["pass"] and judge.judge_signoff(rec["signoff"], SPEC)["pass"]


def test_fault_run_5ns_clock_in_sdc_and_spec_fails():
    """constraint.sdc and spec.yaml both at 5 ns, `make block` run: the flow inputs match the (faulty) spec,
    the routed design misses setup."""
    rec = _record(CASES / "fault_clock_5ns.json")
    s = _spec_with(lambda s: s["sdc"]["clock"].update(period_ns=5.0))
    s["sdc"]["input_delay_ns"] = {k: 1.0 for k in s["sdc"]["input_delay_ns"]}
    s["sdc"]["output_delay_ns"] = {k: 1.0 for k in s["sdc"]["output_delay_ns"]}
    assert _sdc_fail(rec, s) == set()        # SDC and spec agree: only the timing judge can catch it
    assert _corners(rec, s)["pass"]
    res = _timing(rec, s)
    assert not res["pass"] and _has(res, "worst setup slack")
    assert rec["sta"]["setup_ws"] < -1.0
    # and the committed record (50 ns) against that spec: the period the flow read is not the spec's
    assert "flow_sdc.clock.period_ns" in _sdc_fail(_record(), s)
    # the shifters kept their kinds through the failing repair_timing (dont_touch in the floorplan step)
    assert judge.judge_placement(rec["placement"], s)["pass"] and judge.judge_signoff(rec["signoff"], s)["pass"]


# ------------------------------------------------------------------ ORFS's own variables, before the flow runs
def _orfs(views=None, config: Path | None = None, extra: tuple[str, ...] = ()) -> set[str]:
    v = views or spec.default_views(SPEC)
    cmd = [*spec.orfs_command(v, ROOT / "build" / "block" / "work", 2, design_config=config), *extra]
    cmp = spec.Comparison(SPEC["tolerance"]["rel"])
    spec.compare_orfs_vars(SPEC, spec.read_orfs_vars(cmd, spec.orfs_var_names(SPEC)), v, cmp)
    assert len(cmp.rows) >= 6
    return {f["what"] for f in cmp.failures}


def _config_with(tmp_path: Path, old: str, new: str) -> Path:
    text = (BLOCK / "config.mk").read_text()
    assert text.count(old) == 1, old
    text = text.replace("KULS_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
                        f"KULS_BLOCK_DIR := {BLOCK}")
    p = tmp_path / "config.mk"
    p.write_text(text.replace(old, new))
    return p


def test_orfs_vars_match_spec():
    assert _orfs() == set()


def test_orfs_slow_liberty_in_typ_set_fails(tmp_path):
    cfg = _config_with(tmp_path, "export CORNERS = typ\n",
                       "export CORNERS = typ\nexport TYP_LIB_FILES = $(PLATFORM_DIR)/lib/"
                       "sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_TYP_LIBS)\n")
    assert {"orfs.TYP_LIB_FILES", "orfs.LIB_FILES (synthesis)"} <= _orfs(config=cfg)


def test_orfs_slow_liberty_added_fails(tmp_path):
    cfg = _config_with(tmp_path, "export ADDITIONAL_TYP_LIBS += $(KULS_CELL_LIBS) $(KULS_ROW_LIBS)\n",
                       "export ADDITIONAL_TYP_LIBS += $(KULS_CELL_LIBS) $(KULS_ROW_LIBS) "
                       "$(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib\n")
    assert "orfs.TYP_LIB_FILES" in _orfs(config=cfg)


@pytest.mark.parametrize("cell", CELLS)
def test_orfs_one_cells_liberty_dropped_fails(tmp_path, cell):
    cfg = _config_with(tmp_path, "export ADDITIONAL_TYP_LIBS += $(KULS_CELL_LIBS) $(KULS_ROW_LIBS)\n",
                       f"export ADDITIONAL_TYP_LIBS += $(filter-out %/{cell}_typ_1p20V_0p40V_27C.lib,$(KULS_CELL_LIBS)) "
                       "$(KULS_ROW_LIBS)\n")
    assert {"orfs.TYP_LIB_FILES", "orfs.LIB_FILES (synthesis)"} <= _orfs(config=cfg)


def test_orfs_slow_liberty_on_the_command_line_fails():
    slow = str(spec.PLATFORM_DIR / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib")
    libs = " ".join(v["lib"] for v in spec.default_views(SPEC).values())
    assert "orfs.TYP_LIB_FILES" in _orfs(extra=(f"TYP_LIB_FILES={slow} {libs}",))


def test_orfs_without_corners_or_other_rc_fails(tmp_path):
    assert "orfs.CORNERS" in _orfs(config=_config_with(tmp_path, "export CORNERS = typ\n", ""))
    cfg = _config_with(tmp_path, "export CORNERS = typ\n",
                       f"export CORNERS = typ\nexport LAYER_PARASITICS_FILE = {BLOCK}/setRC_other.tcl\n")
    assert "orfs.RC estimate file" in _orfs(config=cfg)
    # the platform config sets RCX_RULES with `=` after the design config: only the command line overrides it
    assert "orfs.RCX_RULES" in _orfs(extra=(f"RCX_RULES={spec.PLATFORM_DIR / 'IHP_rcx_patterns.rules'}",))


@pytest.mark.parametrize("cell", CELLS)
def test_orfs_view_liberty_of_another_name_fails(cell):
    v = spec.default_views(SPEC)
    v[cell] = dict(v[cell], lib=f"/views/cells/{cell}/{cell}_ss_1p08V_0p36V_125C.lib")
    assert "orfs.TYP_LIB_FILES" in _orfs(views=v)


# ------------------------------------------------------------------ read-back parsers on tool text
def test_parse_openroad_log():
    text = ("read_liberty -corner typ /k/typ.lib\nread_liberty -corner typ /v/ls.lib\n[INFO ODB-0227] LEF file\n"
            "read_sdc /r/1.sdc\nsource /p/derate.tcl\nsource /p/setRC.tcl\nwrite_db x\nsource /b/floorplan.tcl\n"
            "[INFO RCX-0431] Defined process_corner X with ext_model_index 0\n"
            "[INFO RCX-0435] Reading extraction model file /p/rcx_patterns.rules ...\n")
    f = readback.parse_openroad_log(text)
    assert f["liberty"] == [["typ", "/k/typ.lib"], ["typ", "/v/ls.lib"]]
    assert f["sdc"] == "/r/1.sdc" and f["sourced_after_sdc"] == ["/p/derate.tcl", "/p/setRC.tcl"]
    assert f["rcx"] == {"process_corner": "X", "ext_model_index": 0, "rules": "/p/rcx_patterns.rules",
                        "fallback": False}
    g = readback.parse_openroad_log("read_liberty /k/typ.lib\nOpenRCX is not enabled for this platform.\n")
    assert g["liberty"] == [["", "/k/typ.lib"]] and g["rcx"]["fallback"] and g["sdc"] is None


def test_parse_yosys_log_and_liberty_header():
    text = ("1. Executing Liberty frontend: /k/typ.lib\n2. Executing Liberty frontend: /v/ls.lib\n"
            "3. Executing Liberty frontend: /k/typ.lib\nabc -script s -liberty /k/typ.lib -liberty /v/ls.lib -D 50\n")
    assert readback.parse_yosys_log(text) == ["/k/typ.lib", "/v/ls.lib"]
    h = readback.liberty_header("library (sg13g2_x) {\n  nom_process : 1;\n  nom_temperature : 125;\n"
                                "  nom_voltage : 1.08;\n  cell (a) {\n    nom_voltage : 9;\n  }\n}\n")
    assert h == {"library": "sg13g2_x", "nom_process": 1.0, "nom_temperature": 125.0, "nom_voltage": 1.08}


def test_parse_sta():
    text = """KULS lib libA /k/a.lib
KULS corner typ
KULS port clk input
worst slack max INF
worst slack min -0.012300
KULS begin checks
max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
u1/A                                    2.500000    2.600000   -0.100000 (VIOLATED)

KULS end checks
KULS begin violators
max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
u1/A                                    2.500000    2.600000   -0.100000 (VIOLATED)

KULS end violators
KULS begin census
max slew
u1/A                                    0.000000    2.600000   -2.600000 (VIOLATED)
u2/X                                    0.000000    0.100000   -0.100000 (VIOLATED)
max fanout
u2/X                                           0      3     -3 (VIOLATED)
KULS end census
"""
    s = readback.parse_sta(text)
    assert s["setup_ws"] is None and s["hold_ws"] == -0.0123
    assert s["worst"]["slew"]["value"] == 2.6 and not s["worst"]["slew"]["met"] and s["worst"]["fanout"] is None
    assert s["violators"] == {"slew": 1, "capacitance": 0, "fanout": 0}
    assert s["peak"]["slew"]["pin"] == "u1/A" and s["peak"]["fanout"]["value"] == 3.0 and s["peak"]["capacitance"] is None
    assert s["libraries"] == [{"library": "libA", "file": "/k/a.lib"}] and s["ports"] == {"clk": "input"}
    res = judge.judge_timing(s, {"setup_ws": None, "hold_ws": -0.0123, "slew_violations": 1, "cap_violations": 0,
                                 "fanout_violations": 0}, SPEC)
    for text in ("worst setup slack: no figure", "worst hold slack", "max slew: 2.6", "max capacitance: no pin figures"):
        assert _has(res, text), text


def test_norm_round_trip():
    p = str(readback.FLOW_HOME / "platforms" / "x.lib")
    assert readback.norm(p) == "$FLOW_HOME/platforms/x.lib" and str(readback.denorm(readback.norm(p))) == p
    assert readback.norm(str(ROOT) + "x/y") == str(ROOT) + "x/y"      # a sibling folder is not under $ROOT


# ------------------------------------------------------------------ which cell sits where (read back)
def _place(rec: dict, s: dict = SPEC) -> dict:
    return judge.judge_placement(rec["placement"], s)


def test_placement_read_back_three_ways():
    rec = _record()
    pl = rec["placement"]
    comps = pl["def"]["components"]
    plan = {s["inst"]: s for s in SPEC["shifters"]}
    assert sorted(comps) == sorted(plan)
    for inst, s in plan.items():
        for reading in (comps[inst], pl["odb"][inst]):
            assert (reading["master"], reading["orient"], reading["row_orient"]) == (s["cell"], s["orient"], s["orient"])
    assert len(pl["gds"]) == len(plan)
    # each kind at least once; the repeated kind in both orientations; both orientations used
    by = {}
    for f in comps.values():
        by.setdefault(f["master"], set()).add(f["orient"])
    assert set(by) == set(CELLS) and by["kuls_tscwls_x1"] == {"R0", "MX"}
    assert set().union(*by.values()) == {"R0", "MX"}
    res = _place(rec)
    assert res["pass"], res["reasons"]
    assert [(x["inst"], x["master"], x["orient"]) for x in res["placement"]] == \
        [(s["inst"], s["cell"], s["orient"]) for s in SPEC["shifters"]]


@pytest.mark.parametrize("inst", [s["inst"] for s in SPEC["shifters"]])
def test_placement_one_shifter_flipped_fails(inst):
    # one shifter in the other orientation, in a row of that orientation: a consistent but unplanned layout
    r = _record()
    f = r["placement"]["def"]["components"][inst]
    flip = {"R0": "MX", "MX": "R0"}[f["orient"]]
    for reading in (f, r["placement"]["odb"][inst]):
        reading["orient"] = reading["row_orient"] = flip
    g = next(x for x in r["placement"]["gds"] if (x["x_um"], x["y_um"]) == (f["x_um"], f["y_um"]))
    g["orient"] = flip
    res = _place(r)
    assert not res["pass"] and _has(res, f"{inst}: orientation {flip}, spec")


@pytest.mark.parametrize("reading", ["def", "odb", "gds"])
def test_placement_readings_disagreeing_fails(reading):
    r = _record()
    if reading == "gds":
        r["placement"]["gds"][2]["orient"] = "R0" if r["placement"]["gds"][2]["orient"] == "MX" else "MX"
        text = "merged GDS shifters"
    elif reading == "odb":
        r["placement"]["odb"]["u_ls2"]["x_um"] += 0.48          # one site off
        text = "u_ls2: ODB at"
    else:
        r["placement"]["def"]["components"]["u_ls3"]["row_orient"] = "R0"     # an MX cell in an R0 row
        text = "u_ls3: orientation MX in a kuls_dh row of orientation R0"
    res = _place(r)
    assert not res["pass"] and _has(res, text)


@pytest.mark.parametrize("inst,master", [("u_ls1", "kuls_tscwls_x1"), ("u_ls2", "kuls_tscwls_x2"),
                                         ("u_ls0", "kuls_wls_x1")])
def test_placement_other_master_fails(inst, master):
    r = _record()
    for reading in (r["placement"]["def"]["components"][inst], r["placement"]["odb"][inst]):
        reading["master"] = master
    res = _place(r)
    assert not res["pass"] and _has(res, f"{inst}: master {master}, spec")


def test_placement_instance_set_and_status_and_nets():
    r = _record()
    del r["placement"]["def"]["components"]["u_ls1"]
    assert _has(_place(r), "DEF shifter instances")
    r = _record()
    extra = dict(r["placement"]["def"]["components"]["u_ls2"], x_um=50.0)
    r["placement"]["def"]["components"]["u_ls4"] = extra
    assert _has(_place(r), "DEF shifter instances")
    r = _record()
    r["placement"]["def"]["components"]["u_ls0"]["status"] = "PLACED"
    assert _has(_place(r), "u_ls0: placement status PLACED")
    r = _record()
    r["placement"]["def"]["lo_nets"]["in_lo[2]"] = [["PIN", "in_lo[2]"], ["u_ls3", "A"]]
    assert _has(_place(r), "DEF net in_lo[2] reaches")
    r = _record()
    r["placement"]["odb"] = {}
    assert _has(_place(r), "ODB shifter instances")


def test_placement_spec_with_one_kind_unplaced_fails():
    s = copy.deepcopy(SPEC)
    s["cells"] = [*CELLS, "kuls_tscwls_x4"]     # a fourth kind the block does not place
    assert _has(_place(_record(), s), "kuls_tscwls_x4: placed nowhere")


def test_parse_def_placement():
    text = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 24000 26460 N DO 130 BY 1 STEP 480 0 ;
ROW ROW_12 kuls_dh 24000 26460 N DO 130 BY 1 STEP 480 0 ;
ROW ROW_13 kuls_dh 24000 34020 FS DO 130 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - u_a kuls_wls_x1 + FIXED ( 33120 34020 ) FS ;
    - u_b kuls_tscwls_x2
      + SOURCE USER + PLACED ( 24480 26460 ) N ;
    - q_reg sg13g2_dfrbpq_1 + PLACED ( 40000 26460 ) N ;
END COMPONENTS
NETS 1 ;
    - in_lo[0] ( PIN in_lo[0] ) ( u_a A ) + USE SIGNAL
      + ROUTED Metal2 ( 35520 2520 ) ( * 7560 ) ;
    - in_hi\\[0\\] ( u_a X ) ( q_reg D ) + USE SIGNAL ;
END NETS
"""
    d = readback.parse_def_placement(text, CELLS, "kuls_dh")
    assert d["components"] == {
        "u_a": {"master": "kuls_wls_x1", "status": "FIXED", "x_um": 33.12, "y_um": 34.02, "orient": "MX",
                "row": "ROW_13", "row_orient": "MX"},
        "u_b": {"master": "kuls_tscwls_x2", "status": "PLACED", "x_um": 24.48, "y_um": 26.46, "orient": "R0",
                "row": "ROW_12", "row_orient": "R0"}}
    assert d["lo_nets"] == {"in_lo[0]": [["PIN", "in_lo[0]"], ["u_a", "A"]]}
    o = readback.parse_odb_placement("KULS place u_a master kuls_wls_x1 orient MX x 33.12 y 34.02 status FIRM "
                                     "row_orient MX dont_touch 0\nother line\n")
    assert o == {"u_a": {"master": "kuls_wls_x1", "orient": "MX", "x_um": 33.12, "y_um": 34.02, "status": "FIRM",
                         "row_orient": "MX", "dont_touch": False}}


def test_gds_placement_orientation(tmp_path):
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("kuls_lsbus4")
    m = ly.create_cell("kuls_wls_x1")
    m.shapes(ly.layer(189, 4)).insert(db.DBox(0, 0, 10.08, 7.56))
    top.insert(db.DCellInstArray(m.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(33.12, 26.46))))
    top.insert(db.DCellInstArray(m.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(33.12, 34.02 + 7.56))))
    ly.write(str(tmp_path / "t.gds"))
    got = readback.read_gds_placement(tmp_path / "t.gds", "kuls_lsbus4", CELLS)
    assert got == [{"master": "kuls_wls_x1", "orient": "R0", "x_um": 33.12, "y_um": 26.46},
                   {"master": "kuls_wls_x1", "orient": "MX", "x_um": 33.12, "y_um": 34.02}]


# ------------------------------------------------------------------ route / kit DRC / kit LVS / VDDL figures
def _sig(rec: dict, s: dict = SPEC) -> dict:
    return judge.judge_signoff(rec["signoff"], s)


@pytest.mark.parametrize("part,key,value,text", [
    ("route", "report_violations", 1, "route: report_violations = 1"),
    ("route", "metric_drc_errors", 1, "route: metric_drc_errors = 1"),
    ("route", "metric_drc_errors", None, "route: metric_drc_errors = None"),
    ("drc", "items", 1, "kit DRC: 1 item(s)"),
    ("drc", "by_rule", {"M1.b": 1}, "kit DRC"),
    ("drc", "exit_code", 1, "run_drc.py exit code 1"),
    ("lvs", "match", False, "kit LVS: no match"),
    ("lvs", "control_failed_as_expected", False, "VDDL stripes cut did not fail"),
    ("lvs", "top_ports", ["VSS", "VDD"], "VDDL not a port"),
    ("vddl", "psm_connected", False, "PSM does not find"),
    ("vddl", "control_failed_as_expected", False, "displaced shifter did not fail"),
    ("vddl", "pass", False, "vddl: its step did not pass"),
])
def test_signoff_figure_past_its_limit_fails(part, key, value, text):
    r = _record()
    r["signoff"][part][key] = value
    res = _sig(r)
    assert not res["pass"] and _has(res, text)


@pytest.mark.parametrize("cell", CELLS)
def test_signoff_lvs_per_cell(cell):
    r = _record()
    r["signoff"]["lvs"]["circuits"][cell] = "NoMatch"
    assert _has(_sig(r), f"kit LVS: circuit {cell} NoMatch")
    r = _record()
    f = r["signoff"]["lvs"]["shifters"][cell]
    f["count"] -= 1
    assert _has(_sig(r), f"extracted {cell}")
    r = _record()
    del r["signoff"]["lvs"]["shifters"][cell]          # the cell not extracted at all
    assert _has(_sig(r), f"extracted {cell}")
    r = _record()
    r["signoff"]["lvs"]["shifters"][cell]["VDDL"] = ["VDDL", "$9"]
    assert _has(_sig(r), f"{cell} VDDL pins on")
    r = _record()
    r["signoff"]["lvs"]["shifters"][cell]["X_fanout"][0] = 1
    assert _has(_sig(r), f"{cell} X fanout")


def test_signoff_lvs_bits_swapped_between_kinds_fails():
    r = _record()
    sh = r["signoff"]["lvs"]["shifters"]
    sh["kuls_tscwls_x2"]["A"], sh["kuls_wls_x1"]["A"] = sh["kuls_wls_x1"]["A"], sh["kuls_tscwls_x2"]["A"]
    assert _has(_sig(r), "kuls_tscwls_x2 A pins on")


@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_record_step_refuses_a_stale_part(tmp_path, monkeypatch, where):
    """The record is written from every step's result of this run; one part of an earlier run (the first, a
    middle one or the last of RECORD_PARTS) is refused and the record not rewritten."""
    from types import SimpleNamespace

    from kuls.block import run
    parts_ = run.RECORD_PARTS
    stale = {"first": parts_[0], "middle": parts_[len(parts_) // 2], "last": parts_[-1]}[where]

    monkeypatch.setattr(run, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(run, "RECORD", tmp_path / "record.json")
    (tmp_path / "results").mkdir()
    rec = _record()
    parts = {"placement": rec["placement"], "route": rec["signoff"]["route"], "drc": rec["signoff"]["drc"],
             "lvs": rec["signoff"]["lvs"], "vddl": rec["signoff"]["vddl"],
             "timing": {k: rec[k] for k in ("logs", "liberty_headers", "flow_sdc", "sta", "flow_metrics")}}
    for step, part in parts.items():
        (tmp_path / "results" / f"block_{step}.json").write_text(
            json.dumps({"step": step, "pass": True, "final_gds_sha256": "abc", "record_part": part}))
    c = SimpleNamespace(gds_sha=lambda: "abc", res=tmp_path, cells=CELLS, view_libs=lambda: rec["view_libs"],
                        all_views={cell: {k: Path(readback.denorm(p)) for k, p in v.items()} for cell, v in rec["views"].items()})
    assert run.step_record(c)
    written = json.loads((tmp_path / "record.json").read_text())
    assert written["signoff"] == rec["signoff"] and written["placement"] == rec["placement"]
    assert written["view_libs"] == rec["view_libs"] and written["schema"] == readback.SCHEMA
    # one part's result of an earlier run (another 6_final.gds): refused, the record not rewritten
    assert set(parts) == set(parts_)
    (tmp_path / "record.json").unlink()
    old = json.loads((tmp_path / "results" / f"block_{stale}.json").read_text())
    (tmp_path / "results" / f"block_{stale}.json").write_text(json.dumps({**old, "final_gds_sha256": "old"}))
    assert not run.step_record(c)
    assert not (tmp_path / "record.json").exists()
    res = json.loads((tmp_path / "results" / "block_record.json").read_text())
    assert res["reasons"] == [f"step {stale}: result is not of this run's 6_final.gds (run it again)"]


# ------------------------------------------------------------------ row cells in the routed block
ROW_CELLS = SPEC["row_cells"]


def _drop_master(rec: dict, cell: str) -> dict:
    r = copy.deepcopy(rec)
    rc = r["placement"]["row_cells"]
    rc["def"]["components"] = {i: f for i, f in rc["def"]["components"].items() if f["master"] != cell}
    rc["odb"] = {i: f for i, f in rc["odb"].items() if f["master"] != cell}
    rc["gds"] = [g for g in rc["gds"] if g["master"] != cell]
    return r


def test_row_cells_placed_and_in_the_lvs_netlist():
    rec = _record()
    p = judge.judge_placement(rec["placement"], SPEC)
    assert p["pass"], p["reasons"]
    summ = p["row_cells"]
    dh = [r["name"] for r in rec["placement"]["def"]["rows"] if r["site"] == SPEC["site"]]
    assert set(summ["kuls_tap"]["rows"]) == set(dh) and all(n >= 2 for n in summ["kuls_tap"]["rows"].values())
    sh_rows = {f["row"] for f in rec["placement"]["def"]["components"].values()}
    for f in SPEC["fills"]["ours"]:
        assert summ[f]["count"] > 0 and set(summ[f]["rows"]) <= sh_rows
    # LVS compared against a netlist holding every tap and fill instance placed
    assert rec["signoff"]["lvs"]["cdl_row_cells"] == {c: summ[c]["count"] for c in ROW_CELLS}


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_row_cell_missing_fails(cell):
    p = judge.judge_placement(_drop_master(_record(), cell)["placement"], SPEC)
    assert not p["pass"] and any(f"row cell {cell}: placed nowhere" in x for x in p["reasons"])


def test_row_cells_not_read_back_fails():
    r = copy.deepcopy(_record())
    del r["placement"]["row_cells"]
    assert not judge.judge_placement(r["placement"], SPEC)["pass"]


def _max_tap_gap(rec: dict) -> float:
    rc = rec["placement"]["row_cells"]
    tw = rc["width_um"]["kuls_tap"]
    by_row: dict = {}
    for f in rc["def"]["components"].values():
        if f["master"] == "kuls_tap":
            by_row.setdefault(f["row"], []).append(f["x_um"])
    return max(b - a - tw for xs in by_row.values() for a, b in zip(sorted(xs), sorted(xs)[1:]))


def test_tap_gap_at_and_just_past_limit():
    rec = _record()
    g = _max_tap_gap(rec)
    at = copy.deepcopy(SPEC)
    at["taps"]["gap_max_um"] = max(g, 2 * g)      # row ends within half of it too
    assert judge.judge_placement(rec["placement"], at)["pass"]
    past = copy.deepcopy(SPEC)
    past["taps"]["gap_max_um"] = g * (1 - REL)
    p = judge.judge_placement(rec["placement"], past)
    assert not p["pass"] and any("apart edge to edge" in x for x in p["reasons"])


def test_tap_moved_off_its_row_fails():
    r = copy.deepcopy(_record())
    comps = r["placement"]["row_cells"]["def"]["components"]
    i = next(k for k, f in comps.items() if f["master"] == "kuls_tap")
    comps[i]["row"], comps[i]["row_orient"] = None, "none"
    assert not judge.judge_placement(r["placement"], SPEC)["pass"]


def test_our_fill_outside_the_shifters_rows_fails():
    r = copy.deepcopy(_record())
    rows = [x["name"] for x in r["placement"]["def"]["rows"] if x["site"] == SPEC["site"]]
    sh_rows = {f["row"] for f in r["placement"]["def"]["components"].values()}
    other = next(x for x in rows if x not in sh_rows)
    for part in ("def", "odb"):
        src = r["placement"]["row_cells"][part]
        comps = src["components"] if part == "def" else src
        i = next(k for k, f in comps.items() if f["master"] == "kuls_fill_x2")
        comps[i]["row"] = other
    p = judge.judge_placement(r["placement"], SPEC)
    assert not p["pass"] and any("holds no shifter" in x for x in p["reasons"])

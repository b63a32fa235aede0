"""Block lsbus4: what the flow read and what it built, judged against block/lsbus4/spec.yaml.

The figures come from reports/results/block_lsbus4.json, the record `make block` writes (step timing) from the
flow's own logs and an OpenSTA run on the routed design; the flow is not re-run here. Each limit has a case
just inside and just outside. tests/cases/block/ holds the records of two flow runs with a fault injected
(the kit's slow Liberty in the typical set; a 5 ns clock in both SDC and spec): the judges must fail them.
The ORFS variables are read through ORFS's own Makefile (make print-VAR) for the command the flow step runs.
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
REL = 1e-3      # "just past": 0.1 % beyond a limit (well above the figures' 6 printed digits)


def _record(path: Path = RECORD) -> dict:
    return json.loads(path.read_text())


def _corners(rec: dict, s: dict = SPEC) -> dict:
    return judge.judge_corners(rec["logs"], rec["liberty_headers"], s, rec["view_lib"])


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
    assert rec["view_lib"] == "$ROOT/cells/kuls_tscwls_x1/kuls_tscwls_x1_typ_1p20V_0p40V_27C.lib"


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
    r["logs"]["yosys"]["1_2_yosys"] = [SLOW, r["view_lib"]]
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


@pytest.mark.parametrize("key", ["nom_voltage", "nom_temperature", "nom_process"])
def test_liberty_nominal_one_percent_off_fails(key):
    r = _record()
    h = r["liberty_headers"][r["view_lib"]]
    h[key] = h[key] * 1.01
    assert _has(_corners(r), f".{key}")


def test_liberty_library_name_fails():
    r = _record()
    r["liberty_headers"][TYP]["library"] = "sg13g2_stdcell_typ_1p50V_25C"
    assert _has(_corners(r), ".library (name inside the file read)")


def test_view_liberty_of_another_name_fails():
    r = _record()
    other = "$ROOT/cells/kuls_tscwls_x1/kuls_tscwls_x1_ss_1p08V_0p36V_125C.lib"
    for st in _steps(r).values():
        st["liberty"][1][1] = other
    r["view_lib"] = other
    assert not _corners(r)["pass"]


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
    """config.mk's TYP_LIB_FILES given the kit's slow Liberty, `make block` run: recorded by its step timing."""
    rec = _record(CASES / "fault_slow_typ_liberty.json")
    res = _corners(rec)
    assert not res["pass"]
    assert _has(res, "6_report Liberty") and _has(res, "nom_voltage = supplies.VDD")
    assert _has(_timing(rec), "OpenSTA libraries")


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


# ------------------------------------------------------------------ ORFS's own variables, before the flow runs
def _orfs(views=None, config: Path | None = None, extra: tuple[str, ...] = ()) -> set[str]:
    v = views or spec.DEFAULT_VIEWS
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
    cfg = _config_with(tmp_path, "export ADDITIONAL_TYP_LIBS += $(KULS_LS_LIB)\n",
                       "export ADDITIONAL_TYP_LIBS += $(KULS_LS_LIB) "
                       "$(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib\n")
    assert "orfs.TYP_LIB_FILES" in _orfs(config=cfg)


def test_orfs_slow_liberty_on_the_command_line_fails():
    slow = str(spec.PLATFORM_DIR / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib")
    assert "orfs.TYP_LIB_FILES" in _orfs(extra=(f"TYP_LIB_FILES={slow} {spec.DEFAULT_VIEWS['lib']}",))


def test_orfs_without_corners_or_other_rc_fails(tmp_path):
    assert "orfs.CORNERS" in _orfs(config=_config_with(tmp_path, "export CORNERS = typ\n", ""))
    cfg = _config_with(tmp_path, "export CORNERS = typ\n",
                       f"export CORNERS = typ\nexport LAYER_PARASITICS_FILE = {BLOCK}/setRC_other.tcl\n")
    assert "orfs.RC estimate file" in _orfs(config=cfg)
    # the platform config sets RCX_RULES with `=` after the design config: only the command line overrides it
    assert "orfs.RCX_RULES" in _orfs(extra=(f"RCX_RULES={spec.PLATFORM_DIR / 'IHP_rcx_patterns.rules'}",))


def test_orfs_view_liberty_of_another_name_fails():
    v = dict(spec.DEFAULT_VIEWS, lib="/views/kuls_tscwls_x1_ss_1p08V_0p36V_125C.lib")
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

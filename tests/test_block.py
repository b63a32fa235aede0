"""Block lsbus4: the flow's inputs against block/lsbus4/spec.yaml, and the judges of the block checks.

The comparator reads the files the flow reads (config.mk as make expands it, the SDC, PDN Tcl and Verilog it
names, evaluated by Tcl / read as text); the just-past-limit cases alter one number by 1 % and must fail. The
judges are fed synthetic reports: one violation, one missing shifter, one floating pin, one cell of the wrong
kind must each fail. Each cell's own views are checked on the real ones (kuls_tscwls_x1's committed LEF,
Liberty and CDL, its GDS generated here), and a missing view is an error naming the file.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kuls.block import judge, spec, views

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block" / "lsbus4"
SPEC = spec.load_spec()
VIEWS = spec.default_views(SPEC)
CELLS = SPEC["cells"]


def _failing(res: dict) -> set[str]:
    return {f["what"] for f in res["failures"]}


# ------------------------------------------------------------------ flow inputs == spec
def test_flow_inputs_match_spec():
    res = spec.check_all(views=VIEWS)
    assert res["failures"] == []
    assert res["checked"] >= 70
    whats = {r["what"] for r in res["rows"]}
    for must in ("sdc.clock.period_ns", "sdc.input_transition_ns[in_lo[*]]", "derates.late", "limits.max_fanout",
                 "pdn.stripes.vddl_m3.offset", "pdn.ring.nets", "config.ADDITIONAL_TYP_LIBS",
                 "floorplan.core_margin_um >= ring need", "config.KULS_CELLS", "config.KULS_LS_PLAN",
                 "verilog.shifter instances [inst, master, pins]", "corners.typ: one view Liberty per cell",
                 "plan.coverage (every cell placed, R0 and MX used, a repeated cell in both)"):
        assert must in whats


def _sdc_with(tmp_path: Path, pattern: str, repl: str) -> Path:
    text = (BLOCK / "constraint.sdc").read_text()
    new, n = re.subn(pattern, repl, text, flags=re.MULTILINE)
    assert n == 1, pattern
    p = tmp_path / "constraint.sdc"
    p.write_text(new)
    return p


@pytest.mark.parametrize("value", ["50.5", "49.5"])
def test_clock_period_one_percent_off_fails(tmp_path, value):
    sdc = _sdc_with(tmp_path, r"^set clk_period 50\.0$", f"set clk_period {value}")
    res = spec.check_all(views=VIEWS, sdc_path=sdc)
    assert not res["pass"]
    assert "sdc.clock.period_ns" in _failing(res)


@pytest.mark.parametrize("pattern,repl,what", [
    (r"set_input_transition 2\.0 ", "set_input_transition 2.02 ", "sdc.input_transition_ns[in_lo[*]]"),
    (r"set_timing_derate -late 1\.05", "set_timing_derate -late 1.0605", "derates.late"),
    (r"set_timing_derate -early 0\.95", "set_timing_derate -early 0.9405", "derates.early"),
    (r"set_max_transition 2\.5 ", "set_max_transition 2.525 ", "limits.max_transition_ns"),
    (r"set_max_capacitance 0\.3 ", "set_max_capacitance 0.297 ", "limits.max_capacitance_pf"),
    (r"set_clock_uncertainty 0\.25 ", "set_clock_uncertainty 0.2525 ", "sdc.clock.uncertainty_ns"),
    (r"^set clk_io_pct 0\.2$", "set clk_io_pct 0.202", "sdc.input_delay_ns[in_lo[*]]"),
    (r"set_load 0\.01 ", "set_load 0.0101 ", "sdc.output_load_pf[all_outputs]"),
])
def test_sdc_value_one_percent_off_fails(tmp_path, pattern, repl, what):
    res = spec.check_all(views=VIEWS, sdc_path=_sdc_with(tmp_path, pattern, repl))
    assert what in _failing(res)


def test_sdc_missing_low_domain_transition_fails(tmp_path):
    sdc = _sdc_with(tmp_path, r"^set_input_transition .*$", "")
    assert "sdc.input_transition_ns[in_lo[*]]" in _failing(spec.check_all(views=VIEWS, sdc_path=sdc))


def test_sdc_unknown_command_is_reported(tmp_path):
    sdc = _sdc_with(tmp_path, r"^set_max_fanout 8 .*$", "set_max_fanout 8 [current_design]\nset_false_path -from [get_ports rst_n]")
    assert "sdc.unrecorded_commands" in _failing(spec.check_all(views=VIEWS, sdc_path=sdc))


def _pdn_with(tmp_path: Path, old: str, new: str) -> Path:
    text = (BLOCK / "pdn.tcl").read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "pdn.tcl"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old,new,what", [
    ("-pitch {7.56} -offset {1.89}", "-pitch {7.56} -offset {1.9089}", "pdn.stripes.vddl_m3.offset"),
    ("-pitch {7.56} -offset {1.89}", "-pitch {7.6356} -offset {1.89}", "pdn.stripes.vddl_m3.pitch"),
    ("-layer {Metal3} -width {0.40}", "-layer {Metal3} -width {0.404}", "pdn.stripes.vddl_m3.width"),
    ("-core_offsets {4.5}", "-core_offsets {4.545}", "pdn.ring.core_offset"),
    ("-nets {VDD VSS VDDL} -connect_to_pads", "-nets {VDD VSS} -connect_to_pads", "pdn.ring.nets"),
    ("add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}\n", "", "pdn.connects"),
    ("-secondary_power {VDDL}", "", "pdn.domain"),
])
def test_pdn_change_fails(tmp_path, old, new, what):
    res = spec.check_all(views=VIEWS, pdn_path=_pdn_with(tmp_path, old, new))
    assert what in _failing(res)


DOMAIN = "set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDL}\n"
OTHER_DOMAIN = "set_voltage_domain -name {AON} -power {VDDL} -ground {VSS}\n"


@pytest.mark.parametrize("where", ["before", "after"])
@pytest.mark.parametrize("kind", ["domain", "ring"])
def test_pdn_second_domain_or_ring_anywhere_fails(tmp_path, kind, where):
    """The spec has one voltage domain and one ring: a second one before or after the right one fails, not
    only when it comes first."""
    text = (BLOCK / "pdn.tcl").read_text()
    if kind == "domain":
        extra, at = OTHER_DOMAIN, DOMAIN
    else:
        at = text[text.index("add_pdn_ring"):]
        at = at[:at.index("\n", at.index("-core_offsets")) + 1]       # the ring command, continuations too
        extra = at.replace("-widths {5.0}", "-widths {2.0}")
    assert text.count(at) == 1 and extra != at
    new = extra + at if where == "before" else at + extra
    failing = _failing(spec.check_all(views=VIEWS, pdn_path=_pdn_with(tmp_path, at, new)))
    assert f"pdn.{kind}s" in failing, failing
    assert not _failing(spec.check_all(views=VIEWS, pdn_path=_pdn_with(tmp_path, at, at)))




def _cfg_with(tmp_path: Path, old: str, new: str) -> Path:
    text = (BLOCK / "config.mk").read_text()
    assert text.count(old) == 1, old
    text = text.replace("KULS_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
                        f"KULS_BLOCK_DIR := {BLOCK}")
    cfg = tmp_path / "config.mk"
    cfg.write_text(text.replace(old, new))
    return cfg


def _check_cfg(cfg: Path, v=None) -> set[str]:
    return _failing(spec.check_all(views=v or VIEWS, config_path=cfg, sdc_path=BLOCK / "constraint.sdc",
                                   pdn_path=BLOCK / "pdn.tcl"))


def test_config_margin_below_ring_need_fails(tmp_path):
    # core moved 0.6 um left: left margin 23.4 < 23.5
    cfg = _cfg_with(tmp_path, "export CORE_AREA = 24.00 26.46 86.40 71.82", "export CORE_AREA = 23.40 26.46 85.80 71.82")
    assert "floorplan.core_margin_um >= ring need" in _check_cfg(cfg)


def test_config_without_shifter_liberty_fails(tmp_path):
    cfg = _cfg_with(tmp_path, "export ADDITIONAL_TYP_LIBS += $(KULS_CELL_LIBS) $(KULS_ROW_LIBS)",
                    "export ADDITIONAL_TYP_LIBS += $(KULS_ROW_LIBS)")
    assert "config.ADDITIONAL_TYP_LIBS" in _check_cfg(cfg)


@pytest.mark.parametrize("cell", CELLS)
def test_config_dropping_one_cells_view_fails(tmp_path, cell):
    # each view kind loses this one cell's file: each must be missed
    for var, what in (("LIBS", "config.ADDITIONAL_TYP_LIBS"), ("LEFS", "config.ADDITIONAL_LEFS has each cell's LEF (in order)"),
                      ("GDS", "config.ADDITIONAL_GDS"), ("CDLS", "config.CDL_FILE (kit CDL, then each cell's)")):
        line = {"LIBS": "export ADDITIONAL_TYP_LIBS += $(KULS_CELL_LIBS)", "LEFS": "export ADDITIONAL_LEFS     += $(KULS_CELL_LEFS)",
                "GDS": "export ADDITIONAL_GDS      += $(KULS_CELL_GDS)",
                "CDLS": "export CDL_FILE             = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(KULS_CELL_CDLS)"}[var]
        new = line.replace(f"$(KULS_CELL_{var})", f"$(filter-out %/{cell}_typ_1p20V_0p40V_27C.lib %/{cell}.lef "
                                                  f"%/{cell}.gds %/{cell}.cdl,$(KULS_CELL_{var}))")
        assert what in _check_cfg(_cfg_with(tmp_path, line, new)), (cell, var)


def test_config_cells_and_plan_against_spec(tmp_path):
    line = "export KULS_CELLS = kuls_tscwls_x1 kuls_tscwls_x2 kuls_wls_x1"
    assert "config.KULS_CELLS" in _check_cfg(_cfg_with(tmp_path, line, "export KULS_CELLS = kuls_tscwls_x1 kuls_wls_x1 kuls_tscwls_x2"),
                                             {c: VIEWS[c] for c in ("kuls_tscwls_x1", "kuls_wls_x1", "kuls_tscwls_x2",
                                                                    *SPEC["row_cells"])})
    plan = "u_ls2:kuls_wls_x1:MX"
    assert "config.KULS_LS_PLAN" in _check_cfg(_cfg_with(tmp_path, plan, "u_ls2:kuls_wls_x1:R0"))
    dont = "export DONT_USE_CELLS      += $(KULS_CELLS)"
    assert "config.dont_use has kuls_wls_x1" in _check_cfg(
        _cfg_with(tmp_path, dont, "export DONT_USE_CELLS      += kuls_tscwls_x1 kuls_tscwls_x2"))


def test_config_requires_each_cells_views(tmp_path):
    with pytest.raises(spec.SpecError, match="KULS_CELL_LEFS must list one file per cell"):
        spec.read_config(BLOCK / "config.mk", {})
    two = {c: VIEWS[c] for c in CELLS[:2]}       # one cell's views missing from the lists
    with pytest.raises(spec.SpecError, match="one file per cell"):
        spec.read_config(BLOCK / "config.mk", two)
    swapped = dict(VIEWS)                         # x1's slot holds x2's LEF: not x1's own view
    swapped[CELLS[0]] = dict(VIEWS[CELLS[0]], lef=VIEWS[CELLS[1]]["lef"])
    with pytest.raises(spec.SpecError, match=f"is not a view of {CELLS[0]}"):
        spec.read_config(BLOCK / "config.mk", swapped)


def test_spec_states_corner_rc_pairs_and_limits():
    # the pairs and limits are judged against the flow's read-back in tests/test_block_signoff.py
    c = SPEC["corners"]
    assert [x["name"] for x in c] == ["typ"]
    assert [lib["file"] for lib in c[0]["liberty"]] == ["sg13g2_stdcell_typ_1p20V_25C.lib",
                                                        "kuls_tscwls_x1_typ_1p20V_0p40V_27C.lib",
                                                        "kuls_tscwls_x2_typ_1p20V_0p40V_27C.lib",
                                                        "kuls_wls_x1_typ_1p20V_0p40V_27C.lib",
                                                        "kuls_tap_typ_1p20V_0p40V_27C.lib",
                                                        "kuls_fill_x1_typ_1p20V_0p40V_27C.lib",
                                                        "kuls_fill_x2_typ_1p20V_0p40V_27C.lib"]
    assert [lib.get("cell") for lib in c[0]["liberty"]] == [None, *CELLS, *SPEC["row_cells"]]
    assert c[0]["rc"] == {"estimate": "setRC.tcl", "extraction": {"rules": "rcx_patterns.rules", "ext_model_index": 0}}
    assert SPEC["signoff"] == {"setup_slack_min_ns": 0.0, "hold_slack_min_ns": 0.0}
    assert SPEC["tolerance"]["rel"] < 0.01


def test_config_without_corners_fails(tmp_path):
    assert "config.CORNERS" in _check_cfg(_cfg_with(tmp_path, "export CORNERS = typ\n", ""))


def test_config_copy_unchanged_passes(tmp_path):
    # the altered-copy cases above differ from the committed config.mk only by their edit
    assert _check_cfg(_cfg_with(tmp_path, "export CORNERS = typ\n", "export CORNERS = typ\n")) == set()


def test_sdc_propagated_clock_in_source_fails(tmp_path):
    sdc = _sdc_with(tmp_path, r"^set_max_fanout 8 .*$",
                    "set_max_fanout 8 [current_design]\nset_propagated_clock [all_clocks]")
    assert "sdc.propagated_clocks" in _failing(spec.check_all(views=VIEWS, sdc_path=sdc))


# ------------------------------------------------------------------ (a) route DRC judge
ONE_DRT = """violation type: Short
\tsrcs: net12 VDD
\tbbox = ( 33.12, 27.5 ) - ( 33.32, 27.7 ) on Layer Metal2
"""


def test_route_judge_zero_passes():
    assert judge.judge_route("", 0)["pass"]


def test_route_judge_one_violation_fails():
    r = judge.judge_route(ONE_DRT, 0)
    assert not r["pass"] and r["report_violations"] == 1


def test_route_judge_metric_one_fails():
    assert not judge.judge_route("", 1)["pass"]


def test_route_judge_missing_inputs_fail():
    assert not judge.judge_route(None, 0)["pass"]
    assert not judge.judge_route("", None)["pass"]


def test_drt_count_two():
    assert judge.count_drt_violations(ONE_DRT + ONE_DRT.replace("Short", "Metal Spacing")) == 2


# ------------------------------------------------------------------ (b) kit DRC judge
def _lyrdb(items: list[str]) -> str:
    it = "".join(f"<item><tags/><category>'{c}'</category><cell>kuls_lsbus4</cell><visited>false</visited>"
                 f"<multiplicity>1</multiplicity><values><value>box: (0,0;1,1)</value></values></item>"
                 for c in items)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><categories><category><name>M1.b</name>"
            f"</category></categories><cells><cell><name>kuls_lsbus4</name></cell></cells><items>{it}</items>"
            f"</report-database>")


def test_kit_drc_judge():
    assert judge.judge_kit_drc(_lyrdb([]))["pass"]
    r = judge.judge_kit_drc(_lyrdb(["M1.b"]))
    assert not r["pass"] and r["items"] == 1 and r["by_rule"] == {"M1.b": 1}
    assert not judge.judge_kit_drc(None)["pass"]


# ------------------------------------------------------------------ the Verilog and the placement plan
def _verilog_with(tmp_path: Path, old: str, new: str) -> Path:
    text = (BLOCK / "kuls_lsbus4.v").read_text()
    assert text.count(old) == 1, old
    v = tmp_path / "kuls_lsbus4.v"
    v.write_text(text.replace(old, new))
    return v


def test_verilog_instances_read_back():
    got = spec.read_verilog_instances(BLOCK / "kuls_lsbus4.v")
    assert [(i["inst"], i["cell"], i["pins"]["A"]) for i in got] == \
        [(s["inst"], s["cell"], f"in_lo[{s['bit']}]") for s in SPEC["shifters"]]
    assert {i["cell"] for i in got} == set(CELLS)          # every cell instantiated


@pytest.mark.parametrize("old,new", [
    ("kuls_tscwls_x2 u_ls1", "kuls_tscwls_x1 u_ls1"),                      # x2 no longer used
    ("kuls_wls_x1    u_ls2", "kuls_tscwls_x2 u_ls2"),                      # WLS no longer used
    (".A(in_lo[2]), .X(in_hi[2])", ".A(in_lo[3]), .X(in_hi[2])"),          # wrong bit on a shifter
    ("  kuls_tscwls_x1 u_ls3 (.A(in_lo[3]), .X(in_hi[3]));\n", ""),        # three shifters
    ("  kuls_tscwls_x1 u_ls3 (.A(in_lo[3]), .X(in_hi[3]));\n",
     "  kuls_tscwls_x1 u_ls3 (.A(in_lo[3]), .X(in_hi[3]));\n  kuls_wls_x1 u_ls4 (.A(in_lo[3]), .X());\n"),   # a fifth
])
def test_verilog_other_than_plan_fails(tmp_path, old, new):
    res = spec.check_all(views=VIEWS, verilog_path=_verilog_with(tmp_path, old, new))
    assert "verilog.shifter instances [inst, master, pins]" in _failing(res)


def _plan(*rows) -> list[dict]:
    return [{"inst": f"u{i}", "cell": c, "orient": o} for i, (c, o) in enumerate(rows)]


X1, X2, WLS = CELLS


def test_plan_coverage():
    assert judge.plan_coverage(_plan((X1, "R0"), (X2, "R0"), (WLS, "MX"), (X1, "MX")), CELLS) == []
    # the committed plan is covered
    assert judge.plan_coverage([{"inst": s["inst"], "cell": s["cell"], "orient": s["orient"]}
                                for s in SPEC["shifters"]], CELLS) == []


@pytest.mark.parametrize("rows,text", [
    (((X1, "R0"), (X1, "R0"), (WLS, "MX"), (X1, "MX")), f"{X2}: placed nowhere"),
    (((X1, "R0"), (X2, "R0"), (X2, "MX"), (X1, "MX")), f"{WLS}: placed nowhere"),
    (((X2, "R0"), (X2, "R0"), (WLS, "MX"), (WLS, "MX")), f"{X1}: placed nowhere"),
    (((X1, "R0"), (X2, "R0"), (WLS, "R0"), (X1, "R0")), "no shifter in an MX row"),
    (((X1, "MX"), (X2, "MX"), (WLS, "MX"), (X1, "MX")), "no shifter in an R0 row"),
    (((X1, "R0"), (X2, "R0"), (WLS, "MX"), (X1, "R0")), f"{X1}: placed 2 times, all in ['R0']"),
    (((X1, "R0"), (X2, "R180"), (WLS, "MX"), (X1, "MX")), "orientation R180"),
    (((X1, "R0"), (X2, "R0"), (WLS, "MX"), ("kuls_tscwls_x4", "MX")), "not one of the block's cells"),
])
def test_plan_coverage_miss_fails(rows, text):
    reasons = judge.plan_coverage(_plan(*rows), CELLS)
    assert any(text in r for r in reasons), reasons


def _spec_file(tmp_path: Path, edit) -> Path:
    import copy

    import yaml

    s = copy.deepcopy(SPEC)
    edit(s)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(s))
    return p


@pytest.mark.parametrize("edit,what", [
    (lambda s: s["shifters"][1].update(cell=X1), "plan.coverage (every cell placed, R0 and MX used, a repeated cell in both)"),
    (lambda s: s["shifters"][3].update(orient="R0"), "plan.coverage (every cell placed, R0 and MX used, a repeated cell in both)"),
    (lambda s: s["shifters"].pop(), "plan.n_shifters"),
    (lambda s: s.update(n_shifters=5), "plan.n_shifters"),
    (lambda s: s["shifters"][2].update(bit=1), "plan.bits"),
    (lambda s: s["corners"][0]["liberty"].pop(), "corners.typ: one view Liberty per cell"),
])
def test_spec_plan_change_fails(tmp_path, edit, what):
    # (the changed spec is also no longer what config.mk and the Verilog say; these rows name the plan itself)
    s = _spec_file(tmp_path, edit)
    import yaml
    v = spec.default_views(yaml.safe_load(s.read_text()))
    res = spec.check_all(spec_path=s, views=v)
    assert what in _failing(res)


# ------------------------------------------------------------------ (c) LVS judge
EXPECTED = judge.lvs_expectation(SPEC)     # x1: in_lo[0], in_lo[3]; x2: in_lo[1]; wls: in_lo[2]


def _extracted(rows=None, ports=("VSS", "VDD", "VDDL", "clk")) -> str:
    """An extracted top as KLayout writes it (pin order VSS A VDDL VDD X), rows (cell, A net, VDDL net, X fanout)."""
    rows = rows if rows is not None else [(X1, "in_lo[3]", "VDDL", 2), (X2, "in_lo[1]", "VDDL", 2),
                                          (WLS, "in_lo[2]", "VDDL", 2), (X1, "in_lo[0]", "VDDL", 2)]
    lines = [f".SUBCKT kuls_lsbus4 {' '.join(ports)}"]
    for i, (cell, a, vddl, fan) in enumerate(rows):
        lines.append(f"X$1{i} VSS {a} {vddl}\n+ VDD \\$x{i} {cell}")
        lines += [f"X$9{i}{k} VDD VSS \\$x{i} clk q{i} sg13g2_dfrbpq_1" for k in range(fan - 1)]
    for c in CELLS:
        lines += [f".SUBCKT {c} VSS A VDDL VDD X", "M$1 VSS A X VSS sg13_lv_nmos L=0.13u W=0.5u", f".ENDS {c}"]
    lines.insert(len(rows) + sum(r[3] - 1 for r in rows) + 1, ".ENDS kuls_lsbus4")
    return "\n".join(lines) + "\n"


OK_LOG = "... INFO : Congratulations! Netlists match.\n"
BAD_LOG = "... ERROR : Netlists don't match\n"


def test_lvs_judge_match_with_shifters_passes():
    r = judge.judge_lvs(OK_LOG, _extracted(), "kuls_lsbus4", EXPECTED)
    assert r["pass"], r["reasons"]
    assert r["shifters"][X1] == {"count": 2, "A": ["in_lo[0]", "in_lo[3]"], "VDDL": ["VDDL"], "X_fanout": [2, 2]}


def test_lvs_judge_mismatch_fails():
    assert not judge.judge_lvs(BAD_LOG, _extracted(), "kuls_lsbus4", EXPECTED)["pass"]
    assert not judge.judge_lvs("", _extracted(), "kuls_lsbus4", EXPECTED)["pass"]


def test_lvs_judge_floating_vddl_pin_fails():
    rows = [(X1, "in_lo[3]", "VDDL", 2), (X2, "in_lo[1]", "\\$9", 2), (WLS, "in_lo[2]", "VDDL", 2),
            (X1, "in_lo[0]", "VDDL", 2)]
    r = judge.judge_lvs(OK_LOG, _extracted(rows), "kuls_lsbus4", EXPECTED)
    assert not r["pass"] and any(f"{X2}: VDDL pin not on net VDDL" in x for x in r["reasons"])


@pytest.mark.parametrize("drop", range(4))
def test_lvs_judge_one_shifter_missing_fails(drop):
    rows = [(X1, "in_lo[3]", "VDDL", 2), (X2, "in_lo[1]", "VDDL", 2), (WLS, "in_lo[2]", "VDDL", 2),
            (X1, "in_lo[0]", "VDDL", 2)]
    cell = rows.pop(drop)[0]
    r = judge.judge_lvs(OK_LOG, _extracted(rows), "kuls_lsbus4", EXPECTED)
    assert not r["pass"] and any(f"instance(s) of {cell}" in x for x in r["reasons"])


def test_lvs_judge_cell_of_the_wrong_kind_fails():
    # WLS in x2's place (counts per kind off by one each way), and two kinds swapping bits
    rows = [(X1, "in_lo[3]", "VDDL", 2), (WLS, "in_lo[1]", "VDDL", 2), (WLS, "in_lo[2]", "VDDL", 2),
            (X1, "in_lo[0]", "VDDL", 2)]
    assert not judge.judge_lvs(OK_LOG, _extracted(rows), "kuls_lsbus4", EXPECTED)["pass"]
    rows = [(X1, "in_lo[3]", "VDDL", 2), (X2, "in_lo[2]", "VDDL", 2), (WLS, "in_lo[1]", "VDDL", 2),
            (X1, "in_lo[0]", "VDDL", 2)]
    r = judge.judge_lvs(OK_LOG, _extracted(rows), "kuls_lsbus4", EXPECTED)
    assert not r["pass"] and any(f"{X2}: A pins on ['in_lo[2]']" in x for x in r["reasons"])


def test_lvs_judge_output_driving_nothing_fails():
    rows = [(X1, "in_lo[3]", "VDDL", 2), (X2, "in_lo[1]", "VDDL", 1), (WLS, "in_lo[2]", "VDDL", 2),
            (X1, "in_lo[0]", "VDDL", 2)]
    r = judge.judge_lvs(OK_LOG, _extracted(rows), "kuls_lsbus4", EXPECTED)
    assert not r["pass"] and any(f"{X2}: X drives nothing else" in x for x in r["reasons"])


def test_lvs_judge_empty_cell_match_is_not_a_proof():
    # a cell without devices: a match in which the shifters do not appear at all
    text = ".SUBCKT kuls_lsbus4 VSS VDD VDDL clk\nX$1 VDD VSS clk n1 sg13g2_buf_2\n.ENDS kuls_lsbus4\n"
    r = judge.judge_lvs(OK_LOG, text, "kuls_lsbus4", EXPECTED)
    assert not r["pass"] and r["match"]
    assert all(any(f"{c} not in the extracted netlist" in x for x in r["reasons"]) for c in CELLS)


def test_lvs_judge_vddl_not_a_port_fails():
    r = judge.judge_lvs(OK_LOG, _extracted(ports=("VSS", "VDD")), "kuls_lsbus4", EXPECTED)
    assert not r["pass"]


def test_lvs_expectation_from_spec():
    assert EXPECTED == {X1: {"count": 2, "A": ["in_lo[0]", "in_lo[3]"]}, X2: {"count": 1, "A": ["in_lo[1]"]},
                        WLS: {"count": 1, "A": ["in_lo[2]"]}}


# ------------------------------------------------------------------ (d) VDDL judge
PLAN = [(X1, "R0"), (X2, "R0"), (WLS, "MX"), (X1, "MX")]


def _vddl(rows, psm="1") -> str:
    out = [f"KULS inst u_ls{i} master {m} orient {o} row_orient {ro} iterm_net {net}         pins 2 covered {cov} "
           f"status FIRM" for i, (m, o, ro, net, cov) in enumerate(rows)]
    return "\n".join(out + [f"KULS psm_connected {psm}"]) + "\n"


GOOD = [(m, o, o, "VDDL", 1) for m, o in PLAN]


def test_vddl_judge_good_passes():
    f = judge.parse_vddl(_vddl(GOOD))
    assert judge.judge_vddl(f, 4, CELLS)["pass"]
    assert [v["master"] for v in f["instances"].values()] == [m for m, _ in PLAN]


@pytest.mark.parametrize("k,row", [
    (0, (X1, "R0", "R0", "VDDL", 0)),      # pin not on a stripe
    (1, (X2, "R0", "R0", "VDD", 1)),       # pin on the wrong net
    (2, (WLS, "MX", "R0", "VDDL", 1)),     # orientation disagrees with the row
    (3, ("kuls_tscwls_x4", "MX", "MX", "VDDL", 1)),   # a master that is not one of the block's cells
])
def test_vddl_judge_one_bad_shifter_fails(k, row):
    rows = list(GOOD)
    rows[k] = row
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(rows)), 4, CELLS)["pass"]


def test_vddl_judge_psm_floating_fails():
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD, psm="0")), 4, CELLS)["pass"]


def test_vddl_judge_needs_mx_and_all_shifters():
    no_mx = [(m, "R0", "R0", "VDDL", 1) for m, _ in PLAN]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(no_mx)), 4, CELLS)["pass"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD[:3])), 4, CELLS)["pass"]


def _lonets(sinks: list[str]) -> str:
    return "".join(f"KULS lonet in_lo[{i}] net in_lo[{i}] sinks {s}\n" for i, s in enumerate(sinks))


def test_vddl_judge_low_domain_nets():
    ok = [f"u_ls{i}/A:{m}" for i, (m, _) in enumerate(PLAN)]
    assert judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(ok)), 4, CELLS)["pass"]
    buffered = ok[:3] + ["input7/A:sg13g2_buf_1"]           # a VDD buffer on a VDDL-domain net
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(buffered)), 4, CELLS)["pass"]
    fanout = ok[:3] + [f"u_ls3/A:{X1},q_reg/D:sg13g2_dfrbpq_1"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(fanout)), 4, CELLS)["pass"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(ok[:3])), 4, CELLS)["pass"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD)), 4, CELLS, require_lo_nets=True)["pass"]


# ------------------------------------------------------------------ views: each cell's own, none missing
def _tree(root: Path, cells=CELLS, skip=()) -> dict:
    """Empty view files of `cells` under `root` at the real places, except (cell, key) in skip."""
    for c in cells:
        for k, p in views.cell_views(c, root).items():
            if (c, k) not in skip:
                p.parent.mkdir(parents=True, exist_ok=True)
                p.write_text("x")
    return {c: views.cell_views(c, root) for c in cells}


def test_views_resolve_each_cells_own(tmp_path):
    want = _tree(tmp_path)
    got = views.resolve(CELLS, tmp_path)
    assert got == want and list(got) == CELLS
    assert got[X2]["lib"] == tmp_path / "cells" / X2 / f"{X2}_typ_1p20V_0p40V_27C.lib"
    assert got[WLS]["gds"] == tmp_path / "build" / WLS / f"{WLS}.gds"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("key", views.VIEW_KEYS)
def test_views_missing_file_is_named(tmp_path, cell, key):
    _tree(tmp_path, skip={(cell, key)})
    with pytest.raises(views.MissingViews) as e:
        views.resolve(CELLS, tmp_path)
    path = views.cell_views(cell, tmp_path)[key]
    assert e.value.missing == [(cell, key, path)]
    assert str(path) in str(e.value) and "no stand-in" in str(e.value)


def test_views_resolve_refuses_no_cells_or_a_repeat(tmp_path):
    with pytest.raises(ValueError):
        views.resolve([], tmp_path)
    with pytest.raises(ValueError):
        views.resolve([X1, X1], tmp_path)


def test_run_without_a_view_fails_naming_it(tmp_path, monkeypatch):
    from kuls.block import run

    monkeypatch.setattr(run, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(run, "ROOT", tmp_path)          # a tree where WLS's Liberty does not exist
    _tree(tmp_path, cells=[*CELLS, *SPEC["row_cells"]], skip={(WLS, "lib")})
    assert run.main(["spec", "flow"]) == 1
    import json

    for step in ("spec", "flow"):
        res = json.loads((tmp_path / "results" / f"block_{step}.json").read_text())
        assert not res["pass"]
        assert res["reasons"] == [f"missing view: {WLS} lib {views.cell_views(WLS, tmp_path)['lib']}"]


@pytest.fixture(scope="module")
def x1_views(tmp_path_factory) -> dict[str, Path]:
    """kuls_tscwls_x1's real views: the committed LEF, Liberty, CDL, and its GDS generated here."""
    from kuls.layout.gen import generate, write_gds

    d = tmp_path_factory.mktemp("x1")
    v = views.cell_views(X1)
    out = {k: d / p.name for k, p in v.items()}
    for k in ("lef", "lib", "cdl"):
        out[k].write_text(v[k].read_text())
    write_gds(generate(X1), out["gds"], X1)
    return out


def _bad(rows) -> set[str]:
    return {r["what"] for r in rows if not r["pass"]}


def test_view_checks_pass_on_the_real_cell(x1_views):
    rows = views.check_views(X1, x1_views)
    assert _bad(rows) == set() and len(rows) >= 20


def test_view_checks_of_another_cell_fail(x1_views):
    # x1's files offered as x2's views: none of them is x2's own
    bad = _bad(views.check_views(X2, x1_views))
    for what in ("lef.macro", "lib.cell", "lib.library_name", "cdl.subckt_ports", "gds.top_cell_and_boundary_match_lef"):
        assert f"views.{X2}.{what}" in bad


@pytest.mark.parametrize("key,old,new,what", [
    ("lef", "LAYER Metal3", "LAYER Metal2", "lef.VDDL_on_Metal3_only"),
    ("lef", "RECT 0 1.69 9.6 2.09", "RECT 0 1.73 9.6 2.13", "lef.VDDL_stripes_at_frame_heights"),
    ("lef", "SITE kuls_dh ;", "SITE CoreSite ;", "lef.site"),
    ("lef", "SIZE 9.6 BY 7.56", "SIZE 9.6 BY 3.78", "lef.size_on_frame"),
    ("lef", "SIZE 9.6 BY 7.56", "SIZE 10.08 BY 7.56", "gds.top_cell_and_boundary_match_lef"),
    ("lib", "is_level_shifter : true;", "", "lib.is_level_shifter"),
    ("lib", "pg_pin (VDDL)", "pg_pin (VDDX)", "lib.pg_pin_VDDL"),
    ("lib", "area : 72.576;", "area : 73.30176;", "lib.area_matches_lef_size"),      # 1 % off
    ("cdl", "A X VDD VDDL VSS", "A X VDD VSS", "cdl.subckt_ports"),
])
def test_view_checks_catch_a_broken_view(tmp_path, x1_views, key, old, new, what):
    p = {k: tmp_path / v.name for k, v in x1_views.items()}
    for k, v in x1_views.items():
        p[k].write_bytes(v.read_bytes())
    text = p[key].read_text()
    assert old in text, old
    p[key].write_text(text.replace(old, new, 1))
    assert f"views.{X1}.{what}" in _bad(views.check_views(X1, p))


def test_view_check_missing_file_fails(tmp_path, x1_views):
    p = dict(x1_views, cdl=tmp_path / "none.cdl")
    bad = _bad(views.check_views(X1, p))
    assert f"views.{X1}.cdl.exists" in bad and f"views.{X1}.cdl.M_style_devices" in bad


def test_every_lef_defines_the_site_alike(tmp_path, x1_views):
    a = {k: tmp_path / f"a_{v.name}" for k, v in x1_views.items()}
    for k, v in x1_views.items():
        a[k].write_bytes(v.read_bytes())
    two = {X1: x1_views, "copy": a}
    assert "views.every_lef_defines_the_site_alike" not in _bad(views.check_all_views(two))
    text = a["lef"].read_text()
    a["lef"].write_text(text.replace("SIZE 0.48 BY 7.56", "SIZE 0.48 BY 3.78", 1))    # another frame
    assert "views.every_lef_defines_the_site_alike" in _bad(views.check_all_views(two))
    i, j = text.index("SITE kuls_dh\n"), text.index("END kuls_dh\n") + len("END kuls_dh\n")
    a["lef"].write_text(text[:i] + text[j:])                                            # no SITE at all
    assert "views.every_lef_defines_the_site_alike" in _bad(views.check_all_views(two))


def test_site_definition_detected_only_outside_macro():
    lef = views.cell_views(X1)["lef"].read_text()
    assert views.lef_defines_site(lef)
    i, j = lef.index("SITE kuls_dh\n"), lef.index("END kuls_dh\n") + len("END kuls_dh\n")
    without = lef[:i] + lef[j:]
    assert "  SITE kuls_dh ;" in without and not views.lef_defines_site(without)


# ------------------------------------------------------------------ row cells: views, taps, fills
ROW_CELLS = SPEC["row_cells"]


def test_row_cells_are_the_rest_of_the_library():
    # the block uses every cell of the library: the shifters and the row cells together are the Makefile's CELLS
    mk = (ROOT / "Makefile").read_text()
    lib = re.search(r"^CELLS\s*:=\s*(.*)$", mk, re.M).group(1).split()
    assert sorted([*CELLS, *ROW_CELLS]) == sorted(lib)
    assert SPEC["taps"]["master"] in ROW_CELLS and set(SPEC["fills"]["ours"]) <= set(ROW_CELLS)


def test_tap_gap_is_the_policy_figure():
    from kuls.layout import taps
    from kuls.rules import load_rules

    assert SPEC["taps"]["gap_max_um"] == pytest.approx(taps.tap_gap_limit_um(load_rules()), rel=1e-9)


@pytest.mark.parametrize("old,new,what", [
    ("export KULS_TAP_GAP_UM = 40.0", "export KULS_TAP_GAP_UM = 40.04", "config.KULS_TAP_GAP_UM"),
    ("export KULS_TAP_MASTER = kuls_tap", "export KULS_TAP_MASTER = kuls_fill_x2", "config.KULS_TAP_MASTER"),
    ("export KULS_ROW_FILLS = kuls_fill_x2 kuls_fill_x1", "export KULS_ROW_FILLS = kuls_fill_x2",
     "config.KULS_ROW_FILLS"),
    ("export TAPCELL_TCL = $(KULS_BLOCK_DIR)/tapcell.tcl", "", "config.TAPCELL_TCL"),
    ("export PRE_FILLCELL_TCL = $(KULS_BLOCK_DIR)/fillcell.tcl", "", "config.PRE_FILLCELL_TCL"),
    ("export DONT_USE_CELLS      += $(KULS_CELLS) $(KULS_ROW_CELLS)", "export DONT_USE_CELLS      += $(KULS_CELLS)",
     "config.dont_use has kuls_tap"),
])
def test_config_taps_and_fills_against_spec(tmp_path, old, new, what):
    assert what in _check_cfg(_cfg_with(tmp_path, old, new))


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_config_dropping_one_row_cells_view_fails(tmp_path, cell):
    line = "export ADDITIONAL_GDS      += $(KULS_CELL_GDS) $(KULS_ROW_GDS)"
    new = line.replace("$(KULS_ROW_GDS)", f"$(filter-out %/{cell}.gds,$(KULS_ROW_GDS))")
    assert "config.ADDITIONAL_GDS" in _check_cfg(_cfg_with(tmp_path, line, new))


def test_config_requires_each_row_cells_views(tmp_path):
    no_tap = {c: v for c, v in VIEWS.items() if c != "kuls_tap"}
    with pytest.raises(spec.SpecError, match="KULS_ROW_LEFS must list one file per cell of KULS_ROW_CELLS"):
        spec.read_config(BLOCK / "config.mk", no_tap)


def test_missing_row_cell_view_file_fails(tmp_path):
    # a row cell's GDS not built: resolve names it, as for a shifter
    for c in [*CELLS, *ROW_CELLS]:
        for k, p in views.cell_views(c, ROOT).items():
            d = tmp_path / p.relative_to(ROOT)
            d.parent.mkdir(parents=True, exist_ok=True)
            if not (c == "kuls_fill_x1" and k == "gds"):
                d.write_text("x")
    with pytest.raises(views.MissingViews, match="kuls_fill_x1 gds"):
        views.resolve([*CELLS, *ROW_CELLS], tmp_path)

"""Block lsbus4: the flow's inputs against block/lsbus4/spec.yaml, and the judges of the block checks.

The comparator reads the files the flow reads (config.mk as make expands it, the SDC and PDN Tcl it
names, evaluated by Tcl); the just-past-limit cases alter one number by 1 % and must fail. The judges
are fed synthetic reports: one violation, one missing shifter, one floating pin must each fail.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kuls.block import judge, spec, views

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block" / "lsbus4"
SPEC = spec.load_spec()
VIEWS = {k: f"/views/kuls.{k}" for k in views.VIEW_KEYS}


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
                 "floorplan.core_margin_um >= ring need"):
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


def test_config_margin_below_ring_need_fails(tmp_path):
    text = (BLOCK / "config.mk").read_text()
    cfg = tmp_path / "config.mk"
    # core moved 0.6 um left: left margin 23.4 < 23.5
    cfg.write_text(text.replace("export CORE_AREA = 24.00 26.46 86.40 71.82",
                                "export CORE_AREA = 23.40 26.46 85.80 71.82"))
    res = spec.check_all(views=VIEWS, config_path=cfg, sdc_path=BLOCK / "constraint.sdc",
                         pdn_path=BLOCK / "pdn.tcl")
    assert "floorplan.core_margin_um >= ring need" in _failing(res)


def test_config_without_shifter_liberty_fails(tmp_path):
    text = (BLOCK / "config.mk").read_text()
    cfg = tmp_path / "config.mk"
    cfg.write_text(text.replace("export ADDITIONAL_TYP_LIBS += $(KULS_LS_LIB)", ""))
    res = spec.check_all(views=VIEWS, config_path=cfg, sdc_path=BLOCK / "constraint.sdc", pdn_path=BLOCK / "pdn.tcl")
    assert "config.ADDITIONAL_TYP_LIBS" in _failing(res)


def test_config_requires_views(tmp_path):
    with pytest.raises(spec.SpecError, match="KULS_LS_LEF"):
        spec.read_config(BLOCK / "config.mk", {"lef": "", "gds": "", "lib": "", "cdl": ""})


def test_spec_states_corner_rc_pairs_and_limits():
    # the pairs and limits are judged against the flow's read-back in tests/test_block_signoff.py
    c = SPEC["corners"]
    assert [x["name"] for x in c] == ["typ"]
    assert [lib["file"] for lib in c[0]["liberty"]] == ["sg13g2_stdcell_typ_1p20V_25C.lib",
                                                        "kuls_tscwls_x1_typ_1p20V_0p40V_27C.lib"]
    assert c[0]["rc"] == {"estimate": "setRC.tcl", "extraction": {"rules": "rcx_patterns.rules", "ext_model_index": 0}}
    assert SPEC["signoff"] == {"setup_slack_min_ns": 0.0, "hold_slack_min_ns": 0.0}
    assert SPEC["tolerance"]["rel"] < 0.01


def test_config_without_corners_fails(tmp_path):
    text = (BLOCK / "config.mk").read_text()
    assert "export CORNERS = typ\n" in text
    cfg = tmp_path / "config.mk"
    cfg.write_text(text.replace("export CORNERS = typ\n", ""))
    res = spec.check_all(views=VIEWS, config_path=cfg, sdc_path=BLOCK / "constraint.sdc", pdn_path=BLOCK / "pdn.tcl")
    assert "config.CORNERS" in _failing(res)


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


# ------------------------------------------------------------------ (c) LVS judge
def _extracted(nets: list[str], ports=("VSS", "VDD", "VDDL", "clk")) -> str:
    lines = [f".SUBCKT kuls_lsbus4 {' '.join(ports)}"]
    for i, n in enumerate(nets):
        lines.append(f"X$1{i} VSS in{i} \\$x{i}\n+ VDD {n} kuls_tscwls_x1")
    lines += [".ENDS kuls_lsbus4", ".SUBCKT kuls_tscwls_x1 VSS A X VDD VDDL",
              "M$1 VSS A X VSS sg13_lv_nmos L=0.13u W=0.5u", ".ENDS kuls_tscwls_x1"]
    return "\n".join(lines) + "\n"


OK_LOG = "... INFO : Congratulations! Netlists match.\n"
BAD_LOG = "... ERROR : Netlists don't match\n"


def test_lvs_judge_match_with_shifters_passes():
    r = judge.judge_lvs(OK_LOG, _extracted(["VDDL"] * 4), "kuls_lsbus4", "kuls_tscwls_x1", 4)
    assert r["pass"], r["reasons"]


def test_lvs_judge_mismatch_fails():
    assert not judge.judge_lvs(BAD_LOG, _extracted(["VDDL"] * 4), "kuls_lsbus4", "kuls_tscwls_x1", 4)["pass"]
    assert not judge.judge_lvs("", _extracted(["VDDL"] * 4), "kuls_lsbus4", "kuls_tscwls_x1", 4)["pass"]


def test_lvs_judge_floating_vddl_pin_fails():
    r = judge.judge_lvs(OK_LOG, _extracted(["VDDL", "VDDL", "\\$9", "VDDL"]), "kuls_lsbus4", "kuls_tscwls_x1", 4)
    assert not r["pass"] and any("not on net VDDL" in x for x in r["reasons"])


def test_lvs_judge_three_of_four_fails():
    assert not judge.judge_lvs(OK_LOG, _extracted(["VDDL"] * 3), "kuls_lsbus4", "kuls_tscwls_x1", 4)["pass"]


def test_lvs_judge_empty_cell_match_is_not_a_proof():
    # what the stand-in (no devices) gives: a match in which the shifters do not appear at all
    text = ".SUBCKT kuls_lsbus4 VSS VDD clk\nX$1 VDD VSS clk n1 sg13g2_buf_2\n.ENDS kuls_lsbus4\n"
    r = judge.judge_lvs(OK_LOG, text, "kuls_lsbus4", "kuls_tscwls_x1", 4)
    assert not r["pass"] and r["match"]


def test_lvs_judge_vddl_not_a_port_fails():
    r = judge.judge_lvs(OK_LOG, _extracted(["VDDL"] * 4, ports=("VSS", "VDD")), "kuls_lsbus4",
                        "kuls_tscwls_x1", 4)
    assert not r["pass"]


# ------------------------------------------------------------------ (d) VDDL judge
def _vddl(rows, psm="1") -> str:
    out = [f"KULS inst u_ls{i} orient {o} row_orient {ro} iterm_net {net}         pins 2 covered {cov} status FIRM"
           for i, (o, ro, net, cov) in enumerate(rows)]
    return "\n".join(out + [f"KULS psm_connected {psm}"]) + "\n"


GOOD = [("R0", "R0", "VDDL", 1), ("R0", "R0", "VDDL", 1), ("MX", "MX", "VDDL", 1), ("MX", "MX", "VDDL", 1)]


def test_vddl_judge_good_passes():
    assert judge.judge_vddl(judge.parse_vddl(_vddl(GOOD)), 4)["pass"]


@pytest.mark.parametrize("k,row", [
    (0, ("R0", "R0", "VDDL", 0)),      # pin not on a stripe
    (1, ("R0", "R0", "VDD", 1)),       # pin on the wrong net
    (2, ("MX", "R0", "VDDL", 1)),      # orientation disagrees with the row
])
def test_vddl_judge_one_bad_shifter_fails(k, row):
    rows = list(GOOD)
    rows[k] = row
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(rows)), 4)["pass"]


def test_vddl_judge_psm_floating_fails():
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD, psm="0")), 4)["pass"]


def test_vddl_judge_needs_mx_and_all_shifters():
    no_mx = [("R0", "R0", "VDDL", 1)] * 4
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(no_mx)), 4)["pass"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD[:3])), 4)["pass"]


# ------------------------------------------------------------------ views: stand-in frame and resolution
def test_standin_lef_follows_frame():
    lef = views.standin_lef()
    assert "SITE kuls_dh" in lef and "SIZE 0.48 BY 7.56" in lef and "SYMMETRY X Y" in lef
    body = lef[lef.index("PIN VDDL"):lef.index("END VDDL")]
    rects = [tuple(map(float, m)) for m in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body)]
    assert "LAYER Metal3" in body and len(rects) == 2
    for (x0, y0, x1, y1), yc in zip(sorted(rects, key=lambda r: r[1]), SPEC["frame"]["vddl_pin_y_um"]):
        assert (x0, x1) == (0.0, views.STANDIN_W)
        assert abs((y0 + y1) / 2 - yc) < 1e-9 and abs((y1 - y0) - SPEC["frame"]["vddl_pin_width_um"]) < 1e-9
    # VDDL stripes symmetric about the mid-line: MX maps the pin set onto itself
    ys = sorted((r[1] + r[3]) / 2 for r in rects)
    assert [round(views.CELL_H - y, 6) for y in reversed(ys)] == [round(y, 6) for y in ys]
    # signal pins: Metal1 only, >= 2 on-grid Metal2 access columns (x = k * 0.48)
    for pin in ("A", "X"):
        b = lef[lef.index(f"PIN {pin}\n"):lef.index(f"END {pin}\n")]
        assert re.findall(r"LAYER (\w+)", b) == ["Metal1"]
        x0, _, x1, _ = map(float, re.search(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", b).groups())
        cols = [k for k in range(0, 40) if x0 + 0.1 <= k * 0.48 <= x1 - 0.1]
        assert len(cols) >= 2


def test_standin_gds_has_exactly_the_lef_shapes(tmp_path):
    import klayout.db as db

    p = tmp_path / "s.gds"
    views.write_standin_gds(p)
    ly = db.Layout()
    ly.read(str(p))
    c = ly.cell(views.CELL)
    got = {(ly.get_info(li).layer, ly.get_info(li).datatype): sorted(str(s.dbox) for s in c.shapes(li).each()
                                                                      if not s.is_text())
           for li in ly.layer_indexes()}
    rl = views.rails()
    m1 = sorted(str(db.DBox(*r)) for r in rl["VDD"] + rl["VSS"] + [views.PIN_A, views.PIN_X])
    m3 = sorted(str(db.DBox(*r)) for r in rl["VDDL"])
    assert got[(8, 0)] == m1 and got[(8, 2)] == m1
    assert got[(30, 0)] == m3 and got[(30, 2)] == m3
    assert set(got) - {(8, 25), (30, 25)} == {(8, 0), (8, 2), (30, 0), (30, 2), (189, 4)}


def test_standin_liberty_is_a_two_supply_level_shifter():
    lib = views.standin_lib()
    for s in ("is_level_shifter : true", "level_shifter_type : LH", "level_shifter_data_pin : true",
              "voltage_map (VDD, 1.2)", "voltage_map (VDDL, 0.4)", "pg_type : primary_ground",
              "related_power_pin : VDDL", "related_power_pin : VDD"):
        assert s in lib
    assert lib.count("{") == lib.count("}")
    assert "cell_leakage_power" not in lib   # each pg pin carries a complete set of states instead


def test_views_resolution_prefers_complete_real_set(tmp_path):
    real = views.real_paths(tmp_path)
    kind, p = views.resolve(tmp_path, tmp_path / "si")
    assert kind == "standin" and p == views.standin_paths(tmp_path / "si")
    for k, f in list(real.items())[:3]:      # three of four: still the stand-in (never a mix)
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("x")
    assert views.resolve(tmp_path, tmp_path / "si")[0] == "standin"
    f = real["cdl"]
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text("x")
    kind, p = views.resolve(tmp_path, tmp_path / "si")
    assert kind == "real" and p == real


def test_site_definition_detected_only_outside_macro():
    lef = views.standin_lef()
    assert views.lef_defines_site(lef)
    i, j = lef.index("SITE kuls_dh\n"), lef.index("END kuls_dh\n") + len("END kuls_dh\n")
    without = lef[:i] + lef[j:]
    assert "  SITE kuls_dh ;" in without and not views.lef_defines_site(without)


def _lonets(sinks: list[str]) -> str:
    return "".join(f"KULS lonet in_lo[{i}] net in_lo[{i}] sinks {s}\n" for i, s in enumerate(sinks))


def test_vddl_judge_low_domain_nets():
    ok = [f"u_ls{i}/A:kuls_tscwls_x1" for i in range(4)]
    assert judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(ok)), 4)["pass"]
    buffered = ok[:3] + ["input7/A:sg13g2_buf_1"]           # a VDD buffer on a VDDL-domain net
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(buffered)), 4)["pass"]
    fanout = ok[:3] + ["u_ls3/A:kuls_tscwls_x1,q_reg/D:sg13g2_dfrbpq_1"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(fanout)), 4)["pass"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD) + _lonets(ok[:3])), 4)["pass"]
    assert not judge.judge_vddl(judge.parse_vddl(_vddl(GOOD)), 4, require_lo_nets=True)["pass"]


def _standin_set(tmp_path: Path) -> dict[str, Path]:
    p = views.standin_paths(tmp_path)
    p["lef"].write_text(views.standin_lef())
    p["lib"].write_text(views.standin_lib())
    p["cdl"].write_text(views.standin_cdl())
    views.write_standin_gds(p["gds"])
    return p


def _bad_views(rows) -> set[str]:
    return {r["what"] for r in rows if not r["pass"]}


def test_view_checks_pass_on_standin(tmp_path):
    assert _bad_views(views.check_views(_standin_set(tmp_path))) == set()


@pytest.mark.parametrize("key,old,new,what", [
    ("lef", "LAYER Metal3", "LAYER Metal2", "views.lef.VDDL_on_Metal3_only"),
    ("lef", "RECT 0.000 1.690 8.160 2.090", "RECT 0.000 1.730 8.160 2.130", "views.lef.VDDL_stripes_at_frame_heights"),
    ("lef", "SITE kuls_dh ;", "SITE CoreSite ;", "views.lef.site"),
    ("lef", "SIZE 8.160 BY 7.560", "SIZE 8.160 BY 3.780", "views.lef.size_on_frame"),
    ("lef", "SIZE 8.160 BY 7.560", "SIZE 8.640 BY 7.560", "views.gds.top_cell_and_boundary_match_lef"),
    ("lib", "is_level_shifter : true;", "", "views.lib.is_level_shifter"),
    ("lib", "pg_pin (VDDL)", "pg_pin (VDDX)", "views.lib.pg_pin_VDDL"),
    ("cdl", "A X VDD VDDL VSS", "A X VDD VSS", "views.cdl.subckt_ports"),
])
def test_view_checks_catch_a_broken_view(tmp_path, key, old, new, what):
    p = _standin_set(tmp_path)
    text = p[key].read_text()
    assert old in text
    p[key].write_text(text.replace(old, new, 1))
    assert what in _bad_views(views.check_views(p))


def test_view_checks_catch_stale_liberty_area(tmp_path):
    p = _standin_set(tmp_path)
    text = p["lib"].read_text()
    area = round(views.STANDIN_W * views.CELL_H, 4)
    assert f"area : {area};" in text
    p["lib"].write_text(text.replace(f"area : {area};", f"area : {round(area * 1.01, 4)};"))
    assert "views.lib.area_matches_lef_size" in _bad_views(views.check_views(p))

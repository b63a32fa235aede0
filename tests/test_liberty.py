"""Liberty / Verilog / datasheet views: writer, reader, the viewcheck comparator and its gate cases, OpenSTA and
Yosys reading the committed files. The only simulation here is the Verilog function check's (kuls.signoff.vfunc:
one short ngspice run of the netlist, shared by its tests); the full regeneration is `make viewcheck`."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kuls.char import liberty_char as lc
from kuls.signoff import vfunc, viewcheck
from kuls.views import datasheet, liberty, verilog

from helpers import synthetic_char as _synthetic

ROOT = Path(__file__).resolve().parents[1]
CELL = "kuls_tscwls_x1"
PATHS = viewcheck.committed_paths(CELL)
LIB = PATHS["lib"]
VLOG = PATHS["v"]


@pytest.fixture(scope="module")
def lib_text() -> str:
    assert LIB.is_file(), f"committed Liberty {LIB} missing (make char views)"
    return LIB.read_text()


def _replace_table_entry(text: str, kind: str, row: int, col: int, fn) -> tuple[str, float, float]:
    """Copy of the Liberty text with entry [row][col] of the first `kind (...) { ... values (...) }` table
    replaced by fn(old). Returns (text, old, new)."""
    m = re.search(re.escape(kind) + r"\s*\([^)]*\)\s*\{(.*?)\}", text, re.S)
    body = m.group(1)
    vm = re.search(r"values\s*\((.*?)\);", body, re.S)
    rows = re.findall(r"\"([^\"]*)\"", vm.group(1))
    nums = [float(x) for x in rows[row].split(",")]
    old = nums[col]
    nums[col] = fn(old)
    new_row = ", ".join(repr(v) for v in nums)
    new_vals = vm.group(1).replace(f'"{rows[row]}"', f'"{new_row}"', 1)
    new_body = body[:vm.start(1)] + new_vals + body[vm.end(1):]
    start = m.start(1)
    return text[:start] + new_body + text[m.end(1):], old, nums[col]


def _replace_attr(text: str, pattern: str, fn) -> tuple[str, float, float]:
    m = re.search(pattern, text)
    old = float(m.group(1))
    new = fn(old)
    return text[:m.start(1)] + repr(new) + text[m.end(1):], old, new


# ----------------------------------------------------------------------------------------- committed file content

def test_committed_liberty_structure(lib_text):
    lib = liberty.parse(lib_text)
    assert lib.args == [PATHS["name"]]
    vmap = {a.value[0]: float(a.value[1]) for a in lib.attrs() if a.name == "voltage_map"}
    assert vmap == {"VDD": 1.2, "VDDL": 0.4, "VSS": 0.0}
    for e in ("rise", "fall"):
        assert float(lib.attr(f"input_threshold_pct_{e}")) == 50
        assert float(lib.attr(f"output_threshold_pct_{e}")) == 50
        assert float(lib.attr(f"slew_lower_threshold_pct_{e}")) == 20
        assert float(lib.attr(f"slew_upper_threshold_pct_{e}")) == 80
    assert float(lib.attr("slew_derate_from_library")) == 1
    c = liberty.find_cell(lib, CELL)
    assert c.attr("is_level_shifter") == "true" and c.attr("level_shifter_type") == "LH"
    pg = {g.args[0]: g.attr("pg_type") for g in c.groups("pg_pin")}
    assert pg == {"VDD": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground"}
    assert c.attr("cell_leakage_power") is None   # per pg pin complete `when` sets instead (toolchain notes)
    leak = liberty.leakage(lib, CELL)
    assert set(leak) == {"VDD", "VDDL"} and all(set(v) == {"A", "!A"} for v in leak.values())
    assert all(v > 0 for d in leak.values() for v in d.values())
    a, x = c.group("pin", "A"), c.group("pin", "X")
    assert a.attr("related_power_pin") == "VDDL" and a.attr("related_ground_pin") == "VSS"
    assert a.attr("level_shifter_data_pin") == "true" and a.attr("input_signal_level") == "VDDL"
    assert x.attr("related_power_pin") == "VDD" and x.attr("related_ground_pin") == "VSS"
    assert x.attr("function") == "A"
    t = x.groups("timing")
    assert len(t) == 1 and t[0].attr("timing_sense") == "positive_unate" and t[0].attr("related_pin") == "A"
    arcs = liberty.arc_tables(lib, CELL)
    assert arcs["cell_rise"][0] == lc.INDEX_SLEW_NS and arcs["cell_rise"][1] == lc.INDEX_LOAD_FF
    for k, (_, _, rows) in arcs.items():
        assert all(v > 0 for r in rows for v in r), k
        # delay and transition grow with the load
        assert all(r[0] < r[-1] for r in rows), k
    ip = liberty.internal_power_tables(lib, CELL)
    assert set(ip) == {"VDD", "VDDL"}
    assert float(a.attr("rise_capacitance")) > 1.0 and float(a.attr("fall_capacitance")) > 1.0


def test_area_is_lef_size(lib_text):
    lef = ROOT / "cells" / CELL / f"{CELL}.lef"
    w, h = lc.area_from_lef(lef, CELL)
    area = float(liberty.find_cell(liberty.parse(lib_text), CELL).attr("area"))
    assert area == pytest.approx(w * h, rel=1e-6)


def _vmin(lo=0.21, spots=(0.225, 0.6), fail_at=None) -> dict:
    pts = [{"vddl_nominal_v": v, "pass": v != fail_at} for v in spots]
    case = {"corner": "mos_tt", "temp_c": 27.0, "vdd_v": 1.2, "vddl_factor": 1.0, "lowest_vddl_nominal_v": lo,
            "lowest_vddl_applied_v": lo, "spot_check_pass": fail_at is None, "spot_points": pts, "runs": 9}
    other = dict(case, corner="mos_ss", lowest_vddl_nominal_v=0.3)
    return {"schema": "kuls.vmin/2", "cell": "kuls_t", "netlist_kind": "pex", "resolution_v": 0.005,
            "cases": {"ss_27C": other, "tt_27C": case}}


def test_writer_states_the_measured_vddl_range():
    got = liberty.measured_vddl_range(_vmin(), "mos_tt", 27.0, 1.2, "v.json")
    assert got["input_voltage_range_v"] == [0.21, 0.6] and "tt_27C" in got["input_voltage_range_source"]
    text = liberty.write_liberty(dict(_synthetic(), **got))
    a = liberty.find_cell(liberty.parse(text), "kuls_t").group("pin", "A")
    assert a.attr("input_voltage_range") == ["0.21", "0.6"]
    # a hole in the spot check, a missing corner, or a range that leaves out the Liberty's own VDDL: refused
    with pytest.raises(ValueError):
        liberty.measured_vddl_range(_vmin(fail_at=0.6), "mos_tt", 27.0, 1.2)
    with pytest.raises(ValueError):
        liberty.measured_vddl_range(_vmin(), "mos_ff", 27.0, 1.2)
    for bad in ([0.41, 0.6], [0.21, 0.39], None):
        with pytest.raises(ValueError):
            liberty.write_liberty(dict(_synthetic(), input_voltage_range_v=bad))


def test_writer_roundtrip_and_deterministic():
    data = _synthetic()
    t1 = liberty.write_liberty(data)
    assert t1 == liberty.write_liberty(data)
    lib = liberty.parse(t1)
    assert lib.args == ["kuls_t_typ_1p20V_0p40V_27C"]
    arcs = liberty.arc_tables(lib, "kuls_t")
    for k in liberty.TIMING_TABLES:
        assert arcs[k] == (data["index_slew_ns"], data["index_load_ff"], data[k])
    ip = liberty.internal_power_tables(lib, "kuls_t")
    assert ip["VDDL"]["rise"][2] == data["energy_fj"]["VDDL"]["rise"]
    assert liberty.leakage(lib, "kuls_t") == data["leakage_nw"]
    assert viewcheck.compare(t1, t1) == []
    d2 = dict(data, cell_fall=[[5.0, 6.0], [7.0, 8.0 * 1.02]])
    assert viewcheck.compare(t1, liberty.write_liberty(d2))


def test_reader_rejects_truncated(lib_text):
    with pytest.raises(liberty.LibertySyntaxError):
        liberty.parse(lib_text[: len(lib_text) // 2])


# ----------------------------------------------------------------------------------------- viewcheck gate cases

def test_gate_unchanged_copy_passes(lib_text, tmp_path):
    copy = tmp_path / "copy.lib"
    shutil.copyfile(LIB, copy)
    assert viewcheck.compare(lib_text, copy.read_text()) == []


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_gate_non_time_figure_scaled_fails(lib_text, factor):
    # leakage (VDD, when A): a non-time figure, 1 % rule
    bad, old, new = _replace_attr(lib_text, r'when : "A";\s*value : ([0-9.eE+-]+);', lambda v: v * factor)
    assert new != old
    probs = viewcheck.compare(lib_text, bad)
    assert len(probs) == 1 and "leakage_power" in probs[0], probs


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_gate_delay_scaled_fails(lib_text, factor):
    # cell_fall at the largest point: several ns, so 1.1 % is far above the 0.5 ps floor
    bad, old, new = _replace_table_entry(lib_text, "cell_fall", -1, -1, lambda v: v * factor)
    assert abs(new - old) > 0.0005
    probs = viewcheck.compare(lib_text, bad)
    assert len(probs) == 1 and "cell_fall" in probs[0], probs


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_gate_capacitance_scaled_fails(lib_text, factor):
    bad, _, _ = _replace_attr(lib_text, r"rise_capacitance : ([0-9.eE+-]+);", lambda v: v * factor)
    assert viewcheck.compare(lib_text, bad)


def test_gate_delay_halved_fails(lib_text):
    bad, _, _ = _replace_table_entry(lib_text, "cell_rise", 1, 1, lambda v: v / 2)
    probs = viewcheck.compare(lib_text, bad)
    assert probs and "cell_rise" in probs[0]


def test_gate_within_one_percent_passes(lib_text):
    bad, _, _ = _replace_table_entry(lib_text, "cell_fall", -1, -1, lambda v: v * 1.009)
    assert viewcheck.compare(lib_text, bad) == []
    bad, _, _ = _replace_attr(lib_text, r'when : "A";\s*value : ([0-9.eE+-]+);', lambda v: v * 0.991)
    assert viewcheck.compare(lib_text, bad) == []


def test_gate_time_floor_half_ps():
    # the 0.5 ps floor only binds below 50 ps (no committed entry is that fast): a synthetic table with a 20 ps
    # transition; +0.4 ps (2 %) passes on the floor, +0.6 ps fails; a 20 fF capacitance has no floor (1 % rule)
    data = _synthetic()
    ref = liberty.write_liberty(data)
    for delta, ok in ((0.0004, True), (-0.0004, True), (0.0006, False), (-0.0006, False)):
        d = _synthetic()
        d["rise_transition"][0][0] += delta
        assert (viewcheck.compare(ref, liberty.write_liberty(d)) == []) is ok, delta
    d = _synthetic()
    d["cap_ff"]["rise"] *= 1.02
    assert viewcheck.compare(ref, liberty.write_liberty(d))
    # the index_1 (input transition, a time) and index_2 (load, not a time) of the templates and tables
    d = _synthetic()
    d["index_slew_ns"] = [0.5004, 6.0]
    assert viewcheck.compare(ref, liberty.write_liberty(d)) == []
    d = _synthetic()
    d["index_load_ff"] = [2.03, 100.0]
    assert viewcheck.compare(ref, liberty.write_liberty(d))


def test_gate_structural_differences_fail(lib_text):
    # a missing attribute
    assert viewcheck.compare(lib_text, lib_text.replace("      related_pg_pin : VDDL;\n", "", 1))
    # a missing group (one leakage state)
    m = re.search(r"    leakage_power \(\) \{.*?\n    \}\n", lib_text, re.S)
    assert viewcheck.compare(lib_text, lib_text[:m.start()] + lib_text[m.end():])
    # a changed word
    assert viewcheck.compare(lib_text, lib_text.replace("positive_unate", "negative_unate"))
    assert viewcheck.compare(lib_text, lib_text.replace('when : "A";', 'when : "!A";', 1))
    # an extra attribute
    assert viewcheck.compare(lib_text, lib_text.replace("    area :", "    dont_use : true;\n    area :", 1))


# ----------------------------------------------------------------------------------------- OpenSTA

def test_sta_reads_committed_without_warning():
    assert viewcheck.sta_read(LIB) == []


def test_sta_check_sees_damage(lib_text, tmp_path):
    bad = tmp_path / "trunc.lib"
    bad.write_text(lib_text[: len(lib_text) * 2 // 3])
    assert viewcheck.sta_read(bad)
    short = tmp_path / "short.lib"
    m = re.search(r"cell_rise \([^)]*\) \{.*?values \( \\\n\s*\"([^\"]*)\"", lib_text, re.S)
    row = m.group(1)
    short.write_text(lib_text[:m.start(1)] + row.rsplit(",", 1)[0] + lib_text[m.end(1):])
    assert viewcheck.sta_read(short), "a short table row must give a warning line"


# ----------------------------------------------------------------------------------------- Verilog

def test_verilog_regenerates_identically(lib_text):
    assert VLOG.read_text() == verilog.write_verilog(lib_text, LIB.name, CELL)


def test_verilog_specify_from_liberty(lib_text):
    lib = liberty.parse(lib_text)
    arcs = liberty.arc_tables(lib, CELL)
    m = re.search(r"\(A => X\) = \((\d+):(\d+):(\d+), (\d+):(\d+):(\d+)\);", VLOG.read_text())
    assert m
    r = [int(x) for x in m.groups()]
    for (lo, typ, hi), kind in ((r[:3], "cell_rise"), (r[3:], "cell_fall")):
        i1, i2, rows = arcs[kind]
        flat = [v for row in rows for v in row]
        assert lo == round(min(flat) * 1000) and hi == round(max(flat) * 1000)
        assert typ == round(liberty.lookup(i1, i2, rows, 6.0, 100.0) * 1000)
    assert "`timescale 1ps/1ps" in VLOG.read_text()


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_yosys_reads_verilog(defines, tmp_path):
    script = f"read_verilog {' '.join(defines)} -specify {VLOG}; hierarchy -top {CELL}; write_json {tmp_path}/n.json"
    p = subprocess.run(["yosys", "-p", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       timeout=120)
    assert p.returncode == 0, p.stdout[-2000:]
    bad = [ln for ln in p.stdout.splitlines() if re.search(r"warning|error", ln, re.I)]
    assert not bad, bad
    import json

    ports = set(json.loads((tmp_path / "n.json").read_text())["modules"][CELL]["ports"])
    assert ports == ({"A", "X", "VDD", "VDDL", "VSS"} if defines else {"A", "X"})


def test_iverilog_x_follows_a(tmp_path):
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ps/1ps\nmodule tb; reg a; wire x;\n kuls_tscwls_x1 u(.A(a), .X(x));\n"
                  " initial begin a = 0; #20000; if (x !== 1'b0) $display(\"BAD0\"); a = 1; #5000;\n"
                  "  if (x !== 1'b0) $display(\"BADEARLY\"); #10000; if (x !== 1'b1) $display(\"BAD1\");\n"
                  "  $display(\"DONE\"); $finish; end\nendmodule\n")
    subprocess.run(["iverilog", "-gspecify", "-T", "typ", "-o", str(tmp_path / "s"), str(VLOG), str(tb)], check=True,
                   timeout=60)
    out = subprocess.run(["vvp", str(tmp_path / "s")], stdout=subprocess.PIPE, text=True, timeout=60).stdout
    assert "DONE" in out and "BAD" not in out, out


# ------------------------------------------------------------------- Verilog function against the netlist (vfunc)

def _view_damage():
    import importlib.util
    spec = importlib.util.spec_from_file_location("view_damage", ROOT / "tests/cases/view_damage.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def netlist_x(tmp_path_factory):
    """X (V) of the cell's netlist at the end of each A state of vfunc.STATES (one ngspice run)."""
    return vfunc.simulate_netlist(vfunc.default_netlist(CELL), CELL, tmp_path_factory.mktemp("vfunc") / "spice")


def test_netlist_follows_a(netlist_x):
    assert vfunc.STATES == [0, 1, 0, 1]
    assert [vfunc.classify(v) for v in netlist_x] == ["0", "1", "0", "1"], netlist_x


def test_verilog_function_committed(netlist_x, tmp_path):
    r = vfunc.check(CELL, VLOG, workdir=tmp_path, spice_v=netlist_x)
    assert r["pass"], r["problems"]
    assert r["verilog_X"] == {"plain": ["0", "1", "0", "1"], "USE_POWER_PINS": ["0", "1", "0", "1"]}


@pytest.mark.parametrize("kind", sorted(_view_damage().VERILOG))
def test_damaged_verilog_writer_is_caught(kind, lib_text, netlist_x, tmp_path):
    # the writer damaged (tests/cases/view_damage.py), the view rebuilt as `make views` does: viewcheck's
    # regeneration comparison passes (the fault is in both), the function check must fail
    out = tmp_path / f"{CELL}.v"
    with _view_damage().VERILOG[kind]():
        assert verilog.main(["--lib", str(LIB), "--out", str(out)]) == 0
        assert verilog.write_verilog(lib_text, LIB.name, CELL) == out.read_text()
    assert out.read_text() != VLOG.read_text()
    r = vfunc.check(CELL, out, workdir=tmp_path / "run", spice_v=netlist_x)
    assert not r["pass"]
    tags = {p.split(")")[0].split("(")[1] for p in r["problems"]}
    assert tags == ({"USE_POWER_PINS"} if kind == "powered_stuck_vss" else {"plain", "USE_POWER_PINS"}), r["problems"]


@pytest.mark.parametrize("v,level", [
    (vfunc.HI * vfunc.VDD + 0.001, "1"), (vfunc.HI * vfunc.VDD - 0.001, "x"),
    (vfunc.LO * vfunc.VDD - 0.001, "0"), (vfunc.LO * vfunc.VDD + 0.001, "x"), (None, "x"),
])
def test_vfunc_levels_just_past(v, level):
    assert vfunc.classify(v) == level
    # the model agreeing with the level passes; a netlist sample that is no logic level fails whatever the model
    spice_v = [0.0, 1.2, 0.0, v]
    probs = vfunc.compare(spice_v, {"plain": ["0", "1", "0", level if level != "x" else "1"]})
    assert (probs == []) is (level != "x"), probs


def test_vfunc_each_state_compared():
    good = [0.0, 1.2, 0.0, 1.2]
    assert vfunc.compare(good, {"plain": ["0", "1", "0", "1"], "USE_POWER_PINS": ["0", "1", "0", "1"]}) == []
    for k in range(4):
        for bad in ("x", "z", "1" if k % 2 == 0 else "0"):
            model = ["0", "1", "0", "1"]
            model[k] = bad
            probs = vfunc.compare(good, {"USE_POWER_PINS": model})
            assert len(probs) == 1 and f"(state {k})" in probs[0], (k, bad, probs)


def test_vfunc_catches_a_wrong_netlist(netlist_x, tmp_path):
    # the other side: the committed model against a netlist whose X is stuck low fails at the A = 1 states
    stub = tmp_path / "stuck.spice"
    stub.write_text(f".SUBCKT {CELL} A X VDD VDDL VSS\nR1 X VSS 1k\nR2 A VSS 1meg\nR3 VDD VDDL 1meg\n.ENDS\n")
    r = vfunc.check(CELL, VLOG, stub, workdir=tmp_path / "run")
    assert not r["pass"] and r["netlist_X"] == ["0", "0", "0", "0"]
    assert sum("(state 1)" in p or "(state 3)" in p for p in r["problems"]) == 4, r["problems"]


# ----------------------------------------------------------------------------------------- datasheet

def test_datasheet_matches_committed_liberty(lib_text):
    ds = (ROOT / "cells" / CELL / "datasheet.md").read_text()
    arcs = liberty.arc_tables(liberty.parse(lib_text), CELL)
    i1, i2, rows = arcs["cell_rise"]
    _, _, frows = arcs["cell_fall"]
    assert f"{rows[-1][-1]:.3f} / {frows[-1][-1]:.3f}" in ds
    assert LIB.name in ds
    w, h = lc.area_from_lef(ROOT / "cells" / CELL / f"{CELL}.lef", CELL)
    assert f"{w:.2f} x {h:.2f} um" in ds


# ----------------------------------------------------------------------------------------- characteriser maths

def test_char_measures_synthetic_waveforms():
    """measure_tran on hand-made waveforms with known answers: delays 7 / 9 ns, 20-80 % transitions 0.5 / 0.3 ns,
    a charge pulse per supply and edge, 10 fF worth of input charge. (The rectangular 1 ns pulses sit on a 5 ps
    grid: charges are exact to ~0.5 %.)"""
    import numpy as np

    c = lc.CORNER
    slew, load = 6.0, 100.0
    ramp, w, starts, tstop = lc.edge_times(slew)
    t = np.linspace(0, tstop * 1e-9, 400001)
    va = np.interp(t, [0] + [x * 1e-9 for s in starts for x in (s, s + ramp)] + [tstop * 1e-9],
                   [0, 0, 0.4, 0.4, 0, 0, 0.4, 0.4, 0, 0])
    vx = np.zeros_like(t)
    idd, idl, ia = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    level = 0.0
    for k, s in enumerate(starts):
        rising = k % 2 == 0
        t50 = (s + ramp / 2 + (7.0 if rising else 9.0)) * 1e-9
        tr = (0.5 if rising else 0.3) * 1e-9 / 0.6           # full linear edge for a 20-80 % time of 0.5 / 0.3 ns
        target = 1.2 if rising else 0.0
        seg = np.clip((t - (t50 - tr / 2)) / tr, 0, 1)
        vx = np.where(t >= t50 - tr / 2, level + (target - level) * seg, vx)
        level = target
        win = (t >= s * 1e-9) & (t < (s + 1.0) * 1e-9)     # 1 ns current pulses at each edge start
        idd[win] -= (200e-15 if rising else 30e-15) / 1e-9   # supply delivers 200 / 30 fC
        idl[win] -= 5e-15 / 1e-9
        ia[win] -= (4e-15 if rising else -4e-15) / 1e-9      # 4 fC into A on a rise, out on a fall
    r = lc.measure_tran({"time": t, "v(a)": va, "v(x)": vx, "i(vvdd)": idd, "i(vvddl)": idl, "i(va)": ia},
                        slew, load, c)
    assert r["rise"]["delay_ns"] == pytest.approx(7.0, abs=1e-3)
    assert r["fall"]["delay_ns"] == pytest.approx(9.0, abs=1e-3)
    assert r["rise"]["transition_ns"] == pytest.approx(0.5, abs=1e-3)
    assert r["fall"]["transition_ns"] == pytest.approx(0.3, abs=1e-3)
    # VDD rise: 200 fC * 1.2 V = 240 fJ minus the load's 100 fF * 1.44 V^2 = 144 fJ
    assert r["rise"]["energy_fj"]["VDD"] == pytest.approx(240 - 144, rel=5e-3)
    assert r["fall"]["energy_fj"]["VDD"] == pytest.approx(36, rel=5e-3)
    assert r["rise"]["energy_fj"]["VDDL"] == pytest.approx(2.0, rel=5e-3)
    assert r["rise"]["cap_ff"] == pytest.approx(10.0, rel=5e-3)
    assert r["fall"]["cap_ff"] == pytest.approx(10.0, rel=5e-3)


def test_char_deck_and_ports(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".SUBCKT kuls_t VDDL A\n+ VDD X VSS\nM1 a b c d e\n.ENDS\n")
    assert lc.subckt_ports(net, "kuls_t") == ["VDDL", "A", "VDD", "X", "VSS"]
    assert lc.dut_line(net, "kuls_t") == "XDUT vddl a vdd x vss kuls_t"
    deck = lc.tran_deck(net, "kuls_t", 6.0, 100.0, lc.CORNER, fine=[(1000.0, 1000.01)])
    assert ".lib cornerMOSlv.lib mos_tt" in deck and "set num_threads=1" in deck and "method=gear" in deck
    assert "Cload x 0 100f" in deck and "Vgrid" in deck
    bad = tmp_path / "b.spice"
    bad.write_text(".subckt kuls_t A X VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        lc.dut_line(bad, "kuls_t")

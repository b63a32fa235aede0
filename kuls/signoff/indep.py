"""Independent check of a Liberty file: read it the way a timing tool does, re-simulate with a hand-written bench,
compare in SI.

Independent of the characteriser on purpose: this module imports neither kuls.char nor kuls.views (nothing from
kuls at all). It has its own deck templates (tests/indep/arc.sp, leak.sp, vrange.sp: ngspice `.meas` measurements,
method gear at reltol 1e-6 with adaptive steps, instead of the characteriser's wrdata + numpy on a forced 2 ps
grid at the default reltol), its own reading of the netlist's port order and its own Liberty reader below.
What it shares with the characteriser is the definition of the figures (Liberty semantics), as this reader takes
them from the Liberty file, like a tool:

  units      time_unit, voltage_unit, current_unit, leakage_power_unit, capacitive_load_unit must all be declared
             (a tool would silently default a missing one); internal power is energy in capacitive_load_unit x
             voltage_unit^2 (what OpenSTA reads). No figure of this file is a current: current_unit is parsed and
             validated only.
  thresholds input_threshold_pct_{rise,fall} of the input pin's related_power_pin voltage (VDDL for A),
             output_threshold_pct_{rise,fall} of the output pin's (VDD for X), slew_{lower,upper}_threshold_pct_
             {rise,fall} and slew_derate_from_library (Liberty defaults 50 / 50 / 20 / 80 / 1 when absent): the
             simulated input ramp of a table's input transition s has its lower->upper time = derate x s, and a
             table transition is the simulated lower->upper time / derate.
  tables     the template's variable_1/variable_2 say which index is the input transition and which the load
             (a table whose template swaps them is read transposed, as a tool would); a table's own index_1/2
             override the template's.
  figures    cell_rise/cell_fall: A through its input threshold -> X through its output threshold, per output edge;
             rise/fall_transition; internal energy per related_pg_pin = that supply's energy over the edge's half
             period (500 ns: the characterisation's 1 MHz), minus C_load x VDD^2 for VDD and a rising X; input
             capacitance = charge the A source delivers over the half period / VDDL; leakage per related_pg_pin
             and `when` state of A.

Compared (Liberty figure L, simulated S, both SI; pass iff |S - L| <= max(rel x |L|, abs), TOL below):
  every timing and internal_power table at its four corners (smallest and largest input transition x smallest
  and largest load), the inner point (n1//2, n2//2), and one point on every other row and column (none for 3x3):
  cell_rise, cell_fall, rise/fall_transition, rise/fall_power per related_pg_pin;
  A's rise_capacitance, fall_capacitance (mean over the simulated points) and the plain capacitance (rule: the
  larger of rise and fall);
  every leakage_power `when` per related_pg_pin (each pg pin VDD and VDDL must have A and !A exactly once), long
  transient per A state (300 us, mean over the last 50 us) instead of the characteriser's DC operating point;
  max_transition (A) and default_max_transition = the largest characterised input transition, max_capacitance
  (X) = the largest characterised load (RULE_LIMITS; the Liberty's header comment states it too);
  input_voltage_range of A = (lowest converting VDDL measured at this corner, top of its spot check) from the
  committed vmin result (reports/results/vmin_<cell>.json, schema kuls.vmin/2, the case at mos_tt, 27 C, VDD
  1.2 V, VDDL factor 1), and the cell must convert in this bench at both ends; output_voltage_range of X =
  (VDD, VDD) of that case;
  conditions (voltage_map, nom_temperature, nom_voltage, operating_conditions), pg pins, timing_sense and
  function against the simulation (X follows A).
For each comparison the report also lists which wrong Liberty values the tolerance rejects there ("catches":
x2, x0.5, the other edge's entry, the other pg pin's or state's, the table's min or max, the transposed entry, the
row clamped by +-5 %, the sign flipped) and which it cannot ("does_not_catch"), and sums up per entry type the
wrong kinds that no compared point can tell apart (e.g. rise vs fall capacitance of a balanced input).

A row cell (the tap, a fill: its family in docs/catalogue.yaml is tap or fill; run_row) has no arc: its own
extraction here is Magic's (batch, the kit's magicrc, an extraction script of this module's own, `ext2spice lvs`)
of build/<cell>/<cell>.gds, whose subckt must hold no element and only the supply ports; the hand-written
tests/indep/leak_row.sp takes its DC operating point, and each supply's power (V x I) is compared with the
Liberty's leakage_power of that related_pg_pin (one each for VDD and VDDL, no `when`: TOL leakage) and their sum
with cell_leakage_power; besides: the conditions and pg_pins as above, no pin group, area = the LEF's SIZE
(COND_REL), and is_filler_cell / is_tap_cell as the family says (fill: filler, tap: tap cell, never both).

    python -m kuls.signoff.indep --cell kuls_tscwls_x1 [--lib L] [--netlist N] [--vmin J] [--jobs 2] [--out DIR]
Runs go to build/indep/<cell>/runs/<deck>-<hash>/ and are reused while the deck text and the netlist are unchanged
(one progress line per run); the comparison goes to build/results/indep_<cell>.json; exit 1 on any failure.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "tests" / "indep"
TEMPLATE_FILES = ("arc.sp", "leak.sp", "vrange.sp", "leak_row.sp")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# the conditions this bench simulates; the Liberty must state the same (checked)
PROCESS, TEMP_C, VDD_V, VDDL_V = "mos_tt", 27.0, 1.2, 0.4
HALF_PERIOD_S = 500e-9      # edge to edge: the characterisation's 1 MHz (energies include the whole half period)
T0_S = 5e-9                 # first edge
SWING = 0.10                # X must end each half period within 10 % of VDD of its rail
# adaptive steps, tight tolerances: at reltol 1e-6 a 40 ps transition and a 5.5 ns delay move by < 0.2 % from
# 1e-5, and a 3 us deck runs in ~10 s (a fixed 5 ps step took 130 s for 2 us)
SPICE_OPTIONS = "method=gear reltol=1e-6 abstol=1e-15 chgtol=1e-17"
# conversion at the range ends is a yes/no question: the default-accuracy gear run answers it in a third of the time
VRANGE_OPTIONS = "method=gear reltol=1e-4 abstol=1e-14"
TSTEP_S, TMAX_S = 1e-12, 100e-12
LEAK_HOLD_US, LEAK_AVG_US = 300.0, 50.0

# Tolerances (rel, abs in SI) and why. Measured on kuls_tscwls_x1 (extracted) against the committed Liberty when
# these were set, the worst agreement per entry type was 0.39 % (cell_rise at the fastest input transition: the
# characteriser runs at ngspice's default reltol), 0.07 % transitions, 0.46 % energies, 0.21 % pin capacitances,
# < 0.001 % leakage; the report prints it per entry type on every run and the tests require it inside the
# tolerance. The nearest wrong value a table tolerance must reject is one row clamped by 5 %: with agreement a it
# lies (5 % - a) / 1.05 from the Liberty figure, 4.3 % at a = 0.46 %. 2.5 % sits between the two; a swapped edge
# (delays >= 4.7 % apart at every compared point, energies and the corner transitions much further) and x2 lie
# far outside. The absolute floors only guard figures near zero: each is below 2.5 % of the smallest figure of
# its kind (a 40 ps transition, a 0.66 fJ energy), so it never widens a comparison of this cell.
# Leakage has no rows; its nearest wrong value is the other A state (36 % apart on VDDL): 10 % leaves room for
# a settling difference between this bench's long transient and the characteriser's DC point.
TOL = {
    "delay": (0.025, 0.2e-12),
    "transition": (0.025, 0.2e-12),
    "energy": (0.025, 10e-18),
    "capacitance": (0.025, 0.0),
    "leakage": (0.10, 2e-12),
}
# limits are a stated rule, equal up to the 6 significant digits a Liberty figure is written with
RULE_LIMITS = ("max_transition of every input pin and default_max_transition = the largest input transition "
               "(index) of the pin's tables; max_capacitance of every output pin = the largest load (index)")
LIMIT_REL = 1e-5
# voltage range ends: the vmin figures lie on a 5 mV grid; 1 mV rejects the neighbouring grid point either way
VRANGE_ABS_V = 1e-3
# conditions: the Liberty states the simulated ones exactly (written with 6 significant digits)
COND_REL = 1e-5
COND_ABS_C = 0.01
# Liberty defaults when a threshold is absent (Liberty reference; OpenSTA uses the same)
THR_DEFAULTS = {"input_threshold_pct": 50.0, "output_threshold_pct": 50.0,
                "slew_lower_threshold_pct": 20.0, "slew_upper_threshold_pct": 80.0}
DISPLAY = {"delay": (1e-9, "ns"), "transition": (1e-9, "ns"), "energy": (1e-15, "fJ"),
           "capacitance": (1e-15, "fF"), "leakage": (1e-9, "nW"), "limit_t": (1e-9, "ns"),
           "limit_c": (1e-15, "fF"), "voltage": (1.0, "V")}


class LibertyError(ValueError):
    pass


# ------------------------------------------------------------------------------------------ Liberty (own reader)

_TOK = re.compile(r'"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


class Group:
    def __init__(self, kind: str, args: list[str]):
        self.kind, self.args = kind, args
        self.simple: dict[str, str] = {}
        self.complex: dict[str, list[list[str]]] = {}
        self.groups: list[Group] = []

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, arg: str | None = None) -> "Group | None":
        gs = [g for g in self.sub(kind) if arg is None or (g.args and g.args[0] == arg)]
        if len(gs) > 1:
            raise LibertyError(f"{kind}({arg or ''}) appears {len(gs)} times in {self.kind}({', '.join(self.args)})")
        return gs[0] if gs else None


def _tokens(text: str) -> list[tuple[str, str]]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    out = []
    for m in _TOK.finditer(text):
        if m.group(1) is not None:
            out.append(("s", m.group(1)))
        elif m.group(2) is not None:
            out.append(("p", m.group(2)))
        else:
            out.append(("w", m.group(3)))
    return out


def parse(text: str) -> Group:
    """The `library` group of a Liberty text (groups, simple and complex attributes)."""
    toks = _tokens(text)
    root = Group("<file>", [])
    stack = [root]
    i, n = 0, len(toks)

    def at(k):
        return toks[k] if k < n else ("eof", "")

    while i < n:
        typ, val = toks[i]
        if (typ, val) == ("p", "}"):
            if len(stack) == 1:
                raise LibertyError("unbalanced '}'")
            stack.pop()
            i += 1
            continue
        if typ == "p":
            raise LibertyError(f"unexpected {val!r}")
        nxt = at(i + 1)
        if nxt == ("p", ":"):
            j = i + 2
            vals = []
            while at(j) != ("p", ";"):
                if at(j)[0] == "eof" or at(j) in (("p", "{"), ("p", "}")):
                    raise LibertyError(f"attribute {val} without ';'")
                vals.append(at(j)[1])
                j += 1
            stack[-1].simple[val] = " ".join(vals)
            i = j + 1
        elif nxt == ("p", "("):
            j = i + 2
            args = []
            while at(j) != ("p", ")"):
                if at(j)[0] == "eof":
                    raise LibertyError(f"{val}( not closed")
                if at(j) != ("p", ","):
                    args.append(at(j)[1])
                j += 1
            j += 1
            if at(j) == ("p", "{"):
                g = Group(val, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 1
            else:
                stack[-1].complex.setdefault(val, []).append(args)
                i = j + 1 if at(j) == ("p", ";") else j
        else:
            raise LibertyError(f"cannot read {val!r} followed by {nxt[1]!r}")
    if len(stack) != 1:
        raise LibertyError("a group is not closed")
    libs = root.sub("library")
    if len(libs) != 1:
        raise LibertyError(f"expected one library group, found {len(libs)}")
    return libs[0]


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(decl: str | None, base: str, what: str) -> float:
    """SI value of one declared unit, e.g. ("1ns", "s") -> 1e-9, ("10pW", "W") -> 1e-11 (the prefix is case
    sensitive: m is milli; the base letter is not)."""
    if decl is None:
        raise LibertyError(f"{what} is not declared")
    m = re.fullmatch(r"\s*(1|10|100)\s*([fpnumk]?)(?i:" + base + r")\s*", decl)
    if not m:
        raise LibertyError(f"{what} {decl!r} is not 1, 10 or 100 of a prefixed {base}")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def _num(s: str | None, what: str) -> float:
    try:
        v = float(s)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {s!r} is not a number") from None
    if not math.isfinite(v):
        raise LibertyError(f"{what}: {s!r} is not finite")
    return v


def _nums(s: str, what: str) -> list[float]:
    return [_num(x, what) for x in s.replace(",", " ").split()]


TRANSITION_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


def _table(g: Group, templates: dict, scale_v: float, units: dict, where: str) -> dict:
    """One table in SI as (input transition, load) -> value, whatever the template's variable order."""
    name = g.args[0] if g.args else ""
    tpl = templates.get(name)
    if tpl is None:
        raise LibertyError(f"{where}: template {name!r} not defined")
    v1, v2 = tpl.simple.get("variable_1"), tpl.simple.get("variable_2")
    if "variable_3" in tpl.simple:
        raise LibertyError(f"{where}: a 3-variable template is not read here")

    def idx(k):
        c = g.complex.get(f"index_{k}") or tpl.complex.get(f"index_{k}")
        if not c:
            raise LibertyError(f"{where}: no index_{k}")
        return _nums(" ".join(c[0]), f"{where} index_{k}")

    i1, i2 = idx(1), idx(2)
    rows = [_nums(r, f"{where} values") for r in (g.complex.get("values") or [[]])[0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"{where}: {len(rows)} rows do not fit {len(i1)} x {len(i2)} indices")
    for ix in (i1, i2):
        if any(b <= a for a, b in zip(ix, ix[1:])):
            raise LibertyError(f"{where}: an index does not increase")
    if v1 in TRANSITION_VARS and v2 in LOAD_VARS:
        slews, loads, v = i1, i2, rows
    elif v1 in LOAD_VARS and v2 in TRANSITION_VARS:
        slews, loads, v = i2, i1, [list(c) for c in zip(*rows)]
    else:
        raise LibertyError(f"{where}: template variables {v1}, {v2} are not input transition and load")
    return {"slew": [x * units["time"] for x in slews], "load": [x * units["cap"] for x in loads],
            "v": [[x * scale_v for x in r] for r in v]}


def read_liberty(text: str, cell: str) -> dict:
    """Everything this check compares, in SI, read the way a tool reads it (see the module doc)."""
    lib = parse(text)
    s = lib.simple
    cl = lib.complex.get("capacitive_load_unit")
    if not cl or len(cl[0]) != 2:
        raise LibertyError("capacitive_load_unit is not declared")
    cunit = {"ff": 1e-15, "pf": 1e-12}.get(cl[0][1].lower())
    if cunit is None:
        raise LibertyError(f"capacitive_load_unit {cl[0]}: unit must be ff or pf")
    units = {"time": unit_scale(s.get("time_unit"), "s", "time_unit"),
             "voltage": unit_scale(s.get("voltage_unit"), "V", "voltage_unit"),
             "current": unit_scale(s.get("current_unit"), "A", "current_unit"),
             "leakage": unit_scale(s.get("leakage_power_unit"), "W", "leakage_power_unit"),
             "cap": _num(cl[0][0], "capacitive_load_unit") * cunit}
    units["energy"] = units["cap"] * units["voltage"] ** 2
    declared = {k: s.get(k) for k in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit")}
    declared["capacitive_load_unit"] = f"({', '.join(cl[0])})"
    thr = {}
    for key, dflt in THR_DEFAULTS.items():
        for e in ("rise", "fall"):
            v = _num(s.get(f"{key}_{e}", dflt), f"{key}_{e}")
            if not 0.0 < v < 100.0:
                raise LibertyError(f"{key}_{e} {v} is not a percentage inside (0, 100)")
            thr[f"{key}_{e}"] = v / 100.0
    for e in ("rise", "fall"):
        if thr[f"slew_lower_threshold_pct_{e}"] >= thr[f"slew_upper_threshold_pct_{e}"]:
            raise LibertyError(f"slew_lower_threshold_pct_{e} is not below slew_upper_threshold_pct_{e}")
    thr["derate"] = _num(s.get("slew_derate_from_library", 1.0), "slew_derate_from_library")
    if not thr["derate"] > 0:
        raise LibertyError("slew_derate_from_library must be positive")
    vmap = {a[0]: _num(a[1], f"voltage_map {a[0]}") * units["voltage"] for a in lib.complex.get("voltage_map", [])}
    templates = {g.args[0]: g for k in ("lu_table_template", "power_lut_template") for g in lib.sub(k) if g.args}
    opc = {g.args[0] if g.args else "": g for g in lib.sub("operating_conditions")}
    dflt_opc = s.get("default_operating_conditions")
    res = {"units": units, "declared": declared, "thr": thr, "voltage_map": vmap,
           "nom_temperature": _num(s.get("nom_temperature"), "nom_temperature"),
           "nom_voltage": _num(s.get("nom_voltage"), "nom_voltage") * units["voltage"],
           "default_max_transition": (_num(s["default_max_transition"], "default_max_transition") * units["time"]
                                      if "default_max_transition" in s else None)}
    if dflt_opc is not None:
        g = opc.get(dflt_opc)
        if g is None:
            raise LibertyError(f"default_operating_conditions {dflt_opc} is not defined")
        res["opc"] = {"voltage": _num(g.simple.get("voltage"), "operating voltage") * units["voltage"],
                      "temperature": _num(g.simple.get("temperature"), "operating temperature")}
    c = lib.one("cell", cell)
    if c is None:
        raise LibertyError(f"no cell {cell}")
    res["pg_pins"] = {g.args[0]: {"voltage_name": g.simple.get("voltage_name"), "pg_type": g.simple.get("pg_type")}
                      for g in c.sub("pg_pin")}
    res["leakage"] = []
    for g in c.sub("leakage_power"):
        res["leakage"].append({"when": (g.simple.get("when") or "").strip(), "pg": g.simple.get("related_pg_pin"),
                               "W": _num(g.simple.get("value"), "leakage_power value") * units["leakage"]})
    if "cell_leakage_power" in c.simple:
        res["cell_leakage_W"] = _num(c.simple["cell_leakage_power"], "cell_leakage_power") * units["leakage"]
    res["pins"], res["tables"], res["timing"] = {}, [], []
    for p in c.sub("pin"):
        name = p.args[0]
        ps = p.simple
        d = {"direction": ps.get("direction"), "related_power_pin": ps.get("related_power_pin"),
             "function": ps.get("function")}
        for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if k in ps:
                d[k] = _num(ps[k], f"pin {name} {k}") * units["cap"]
        if "max_transition" in ps:
            d["max_transition"] = _num(ps["max_transition"], f"pin {name} max_transition") * units["time"]
        for k in ("input_voltage_range", "output_voltage_range"):
            if k in p.complex:
                a = p.complex[k][0]
                if len(a) != 2:
                    raise LibertyError(f"pin {name} {k} needs two voltages")
                d[k] = tuple(_num(x, f"pin {name} {k}") * units["voltage"] for x in a)
        res["pins"][name] = d
        for t in p.sub("timing"):
            rp = t.simple.get("related_pin")
            res["timing"].append({"pin": name, "related_pin": rp, "sense": t.simple.get("timing_sense"),
                                  "type": t.simple.get("timing_type")})
            for kind in TIMING_KINDS:
                for g in t.sub(kind):
                    tab = _table(g, templates, units["time"], units, f"pin {name} timing {kind}")
                    tab.update(kind=kind, pin=name, related_pin=rp, pg=None)
                    res["tables"].append(tab)
        for ip in p.sub("internal_power"):
            pg = ip.simple.get("related_pg_pin")
            for kind in POWER_KINDS:
                for g in ip.sub(kind):
                    tab = _table(g, templates, units["energy"], units, f"pin {name} internal_power[{pg}] {kind}")
                    tab.update(kind=kind, pin=name, related_pin=ip.simple.get("related_pin"), pg=pg)
                    res["tables"].append(tab)
    return res


def when_state(expr: str) -> bool | None:
    """The A level a `when` of this single-input cell selects (True: A high), or None if it is not A or !A."""
    e = expr.replace(" ", "")
    while e.startswith("(") and e.endswith(")"):
        e = e[1:-1]
    if e == "A":
        return True
    if e in ("!A", "A'", "!(A)", "(A)'"):
        return False
    return None


# ------------------------------------------------------------------------------------------ points and decks

def compared_indices(n1: int, n2: int) -> list[tuple[int, int]]:
    """(row, column) pairs compared in an n1 x n2 table: the four corners, the inner point (n1//2, n2//2) and one
    point on every row and column not yet visited (on the middle column / row), so that a clamp of any one row or
    column is seen. For 3x3: the corners and (1, 1)."""
    m1, m2 = n1 // 2, n2 // 2
    pts = [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (m1, m2)]
    pts += [(i, m2) for i in range(n1) if i not in {p[0] for p in pts}]
    pts += [(m1, j) for j in range(n2) if j not in {p[1] for p in pts}]
    out = []
    for p in pts:
        if p not in out:
            out.append(p)
    return out


def _k(x: float) -> float:
    return float(f"{x:.9g}")


def sim_points(lib: dict) -> list[tuple[float, float]]:
    """Every (input transition s, load F) compared in some table of the Liberty (SI, 9 significant digits)."""
    pts = []
    for t in lib["tables"]:
        for i, j in compared_indices(len(t["slew"]), len(t["load"])):
            p = (_k(t["slew"][i]), _k(t["load"][j]))
            if p not in pts:
                pts.append(p)
    return pts


def ports_of(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    m = re.search(r"^\s*\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise ValueError(f"{netlist}: .subckt {cell} not found")
    ports = [p for p in m.group(1).split() if "=" not in p]
    if sorted(p.upper() for p in ports) != ["A", "VDD", "VDDL", "VSS", "X"]:
        raise ValueError(f"{netlist}: ports {ports} of {cell} are not A X VDD VDDL VSS")
    return ports


def _port_nets(netlist: Path, cell: str, nets: dict) -> str:
    return " ".join(nets[p.upper()] for p in ports_of(netlist, cell))


def _ramp(slew_s: float, thr: dict, edge: str) -> float:
    """0-100 % time of a linear input edge whose Liberty input transition is slew_s."""
    span = thr[f"slew_upper_threshold_pct_{edge}"] - thr[f"slew_lower_threshold_pct_{edge}"]
    return thr["derate"] * slew_s / span


def _t(x: float) -> str:
    return f"{x:.12g}"


def _edges(slews: list[float], thr: dict, vhigh: float):
    """PWL points and edge list [(start, rising, slew, ramp)] of a warm-up pair then one pair per slew."""
    pts, edges, t, lvl = ["0 0"], [], T0_S, 0.0
    for s in [slews[0]] + list(slews):
        for rising in (True, False):
            r = _ramp(s, thr, "rise" if rising else "fall")
            if not 0 < r < 0.5 * HALF_PERIOD_S:
                raise ValueError(f"input ramp {r:g} s for transition {s:g} s does not fit the {HALF_PERIOD_S:g} s "
                                 "half period")
            new = vhigh if rising else 0.0
            pts += [f"{_t(t)} {lvl:g}", f"{_t(t + r)} {new:g}"]
            edges.append((t, rising, s, r))
            lvl = new
            t += HALF_PERIOD_S
    return " ".join(pts), edges, t


def _edge_meas(tag: str, t0: float, rising: bool, thr: dict, vin_hi: float, nin: str, nout: str,
               sources: dict) -> list[str]:
    e = "rise" if rising else "fall"
    d = "RISE" if rising else "FALL"
    vin = thr[f"input_threshold_pct_{e}"] * vin_hi
    vout = thr[f"output_threshold_pct_{e}"] * VDD_V
    lo, hi = thr[f"slew_lower_threshold_pct_{e}"] * VDD_V, thr[f"slew_upper_threshold_pct_{e}"] * VDD_V
    first, second = (lo, hi) if rising else (hi, lo)
    t1 = t0 + HALF_PERIOD_S
    lines = [f".meas tran {tag}_d TRIG v({nin}) VAL={vin:.9g} TD={_t(t0)} {d}=1 TARG v({nout}) VAL={vout:.9g} "
             f"TD={_t(t0)} {d}=1",
             f".meas tran {tag}_tx WHEN v({nout})={vout:.9g} TD={_t(t0)} {d}=1",
             f".meas tran {tag}_t TRIG v({nout}) VAL={first:.9g} TD={_t(t0)} {d}=1 TARG v({nout}) VAL={second:.9g} "
             f"TD={_t(t0)} {d}=1",
             f".meas tran {tag}_x FIND v({nout}) AT={_t(t1)}"]
    for name, src in sources.items():
        lines.append(f".meas tran {tag}_q{name} INTEG i({src}) FROM={_t(t0)} TO={_t(t1)}")
    return lines


def arc_deck(netlist: Path, cell: str, load_f: float, slews: list[float], thr: dict) -> tuple[str, list]:
    """Deck of one load: warm-up pair, then a rise/fall pair per input transition (see tests/indep/arc.sp)."""
    pwl, edges, tend = _edges(slews, thr, VDDL_V)
    meas, pairs = [], []
    for k in range(1, len(slews) + 1):
        pair = {"slew": _k(slews[k - 1])}
        for rising in (True, False):
            t0 = edges[2 * k + (0 if rising else 1)][0]
            tag = f"p{k}{'r' if rising else 'f'}"
            meas += _edge_meas(tag, t0, rising, thr, VDDL_V, "nin", "nout", {"hi": "VHI", "lo": "VLO", "in": "VIN"})
            pair["rise_tag" if rising else "fall_tag"] = tag
            pair["rise_t0" if rising else "fall_t0"] = t0
        pairs.append(pair)
    nets = {"A": "nin", "X": "nout", "VDD": "nvdd", "VDDL": "nvddl", "VSS": "nvss"}
    deck = Template((TEMPLATES / "arc.sp").read_text()).substitute(
        half_ns=f"{HALF_PERIOD_S * 1e9:g}", load_ff=f"{load_f * 1e15:.9g}", process=PROCESS,
        netlist=str(netlist.resolve()), temp=f"{TEMP_C:g}", options=SPICE_OPTIONS, vdd=f"{VDD_V:g}",
        vddl=f"{VDDL_V:g}", pwl=pwl, ports=_port_nets(netlist, cell, nets), cell=cell,
        tstep_ps=f"{TSTEP_S * 1e12:g}p", tstop_ns=f"{tend * 1e9 + 1:.9g}n", tmax_ps=f"{TMAX_S * 1e12:g}p",
        measures="\n".join(meas))
    return deck, pairs


def leak_deck(netlist: Path, cell: str) -> str:
    nets = {"A": "nin", "X": "nout", "VDD": "nvdd", "VDDL": "nvddl", "VSS": "nvss"}
    tf = LEAK_HOLD_US
    return Template((TEMPLATES / "leak.sp").read_text()).substitute(
        process=PROCESS, netlist=str(netlist.resolve()), temp=f"{TEMP_C:g}", vdd=f"{VDD_V:g}", vddl=f"{VDDL_V:g}",
        ports=_port_nets(netlist, cell, nets), cell=cell, hold_us=f"{LEAK_HOLD_US:g}", avg_us=f"{LEAK_AVG_US:g}",
        t_fall_us=f"{tf:g}", t_fall_end_us=f"{tf + 0.01:g}", tstop_us=f"{2 * tf:g}",
        a1_from_us=f"{tf - LEAK_AVG_US:g}", a0_from_us=f"{2 * tf - LEAK_AVG_US:g}")


def vrange_deck(netlist: Path, cell: str, vddls: list[float], slew_s: float, load_f: float, thr: dict):
    """One copy of the cell per VDDL, each with a warm-up pair and a judged pair (tests/indep/vrange.sp)."""
    duts, meas, judged = [], [], []
    tend = 0.0
    for n, vl in enumerate(vddls):
        pwl, edges, tend = _edges([slew_s], thr, vl)
        nets = {"A": f"nin{n}", "X": f"nout{n}", "VDD": "nvdd", "VDDL": f"nvddl{n}", "VSS": "nvss"}
        duts += [f"VLO{n} nvddl{n} 0 {vl:.9g}", f"VIN{n} nin{n} 0 PWL({pwl})",
                 f"XU{n} {_port_nets(netlist, cell, nets)} {cell}", f"CX{n} nout{n} 0 {load_f * 1e15:.9g}f"]
        tags = {}
        for rising, (t0, _, _, _) in ((True, edges[2]), (False, edges[3])):
            tag = f"v{n}{'r' if rising else 'f'}"
            meas += _edge_meas(tag, t0, rising, thr, vl, f"nin{n}", f"nout{n}", {})
            tags["rise" if rising else "fall"] = (tag, t0)
        judged.append({"vddl": vl, "tags": tags})
    deck = Template((TEMPLATES / "vrange.sp").read_text()).substitute(
        half_ns=f"{HALF_PERIOD_S * 1e9:g}", process=PROCESS, netlist=str(netlist.resolve()), temp=f"{TEMP_C:g}",
        options=VRANGE_OPTIONS, vdd=f"{VDD_V:g}", duts="\n".join(duts), tstep_ps=f"{TSTEP_S * 1e12:g}p",
        tstop_ns=f"{tend * 1e9 + 1:.9g}n", tmax_ps=f"{TMAX_S * 1e12:g}p", measures="\n".join(meas))
    return deck, judged


# ------------------------------------------------------------------------------------------ runs

def _parse_meas(text: str) -> dict:
    vals = {}
    for name, val in re.findall(r"^\s*([a-z_0-9]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text, re.M):
        vals.setdefault(name, float(val))
    return vals


def _say(line: str) -> None:
    # one write per line: runs finish in parallel threads
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def _run(out: Path, name: str, deck: str, netlist: Path) -> dict:
    """Run one deck in out/runs/<name>-<hash>/ unless that folder holds its result (same deck and netlist)."""
    h = hashlib.sha256((deck + "\0").encode() + netlist.read_bytes()).hexdigest()[:12]
    folder = out / "runs" / f"{name}-{h}"
    done = folder / "result.json"
    if done.is_file():
        res = json.loads(done.read_text())
        _say(f"indep: {name}: reused {folder.relative_to(out)} ({res['runtime_s']} s when run)")
        return res
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "bench.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, errors="replace", timeout=3600)
    (folder / "ngspice.out").write_text(p.stdout)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (rc {p.returncode})")
    res = {"meas": _parse_meas(p.stdout), "runtime_s": round(time.monotonic() - t0, 1)}
    done.write_text(json.dumps(res, indent=1) + "\n")
    _say(f"indep: {name}: ran in {res['runtime_s']} s ({folder.relative_to(out)})")
    return res


def _edge_figures(m: dict, tag: str, t0: float, rising: bool, load_f: float, thr: dict) -> dict:
    """SI figures of one measured edge, or why it has none."""
    tx, x = m.get(f"{tag}_tx"), m.get(f"{tag}_x")
    want_hi = rising
    ok_end = x is not None and (x >= (1 - SWING) * VDD_V if want_hi else x <= SWING * VDD_V)
    ok_cross = tx is not None and t0 < tx < t0 + HALF_PERIOD_S
    f = {"x_end_v": x, "complete": bool(ok_end and ok_cross)}
    if not f["complete"]:
        f["why"] = (f"X ends the half period at {x} V" if not ok_end else
                    "X does not cross its output threshold within the half period")
        return f
    f["delay_s"] = m.get(f"{tag}_d")
    t = m.get(f"{tag}_t")
    f["transition_s"] = None if t is None else t / thr["derate"]
    if f"{tag}_qhi" in m:
        qh, ql, qi = m.get(f"{tag}_qhi"), m.get(f"{tag}_qlo"), m.get(f"{tag}_qin")
        if None not in (qh, ql, qi):
            e_vdd = -VDD_V * qh - (load_f * VDD_V * VDD_V if rising else 0.0)
            f["energy_j"] = {"VDD": e_vdd, "VDDL": -VDDL_V * ql}
            f["cap_f"] = (-qi if rising else qi) / VDDL_V
    return f


def simulate(lib: dict, netlist: Path, cell: str, out: Path, jobs: int = 2) -> dict:
    """Run this bench at every compared point of the Liberty, the leakage states and the voltage-range ends."""
    thr = lib["thr"]
    points = sim_points(lib)
    loads: dict[float, list[float]] = {}
    for s, c in points:
        loads.setdefault(c, []).append(s)
    work, errors = [], {}
    for c, slews in sorted(loads.items()):
        name = f"arc_{c * 1e15:.6g}fF_{len(slews)}pt"
        try:
            deck, pairs = arc_deck(netlist, cell, c, slews, thr)
        except ValueError as e:       # e.g. a ramp longer than the half period: those points stay unsimulated
            errors[name] = str(e)
            continue
        work.append(("arc", name, deck, {"load": c, "pairs": pairs}))
    work.append(("leak", "leak", leak_deck(netlist, cell), {}))
    a = lib["pins"].get("A", {})
    x = lib["pins"].get("X", {})
    vr = a.get("input_voltage_range")
    if vr and a.get("max_transition") and x.get("max_capacitance"):
        # one deck per end: a Liberty that moves one end re-runs that end only
        for v in sorted(set(_k(v) for v in vr)):
            name = f"vrange_{v * 1e3:.6g}mV"
            try:
                deck, judged = vrange_deck(netlist, cell, [v], a["max_transition"], x["max_capacitance"], thr)
            except ValueError as e:
                errors[name] = str(e)
                continue
            work.append(("vrange", name, deck, {"judged": judged}))
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()

    def one(w):
        try:
            return _run(out, w[1], w[2], netlist)
        except (RuntimeError, subprocess.TimeoutExpired) as e:
            errors[w[1]] = str(e)
            return {"meas": {}, "runtime_s": None}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        results = list(ex.map(one, work))
    sim = {"points": {}, "errors": errors, "runs": {}, "thr": thr}
    for (kind, name, _, info), r in zip(work, results):
        sim["runs"][name] = r["runtime_s"]
        m = r["meas"]
        if kind == "arc":
            c = info["load"]
            for p in info["pairs"]:
                rise = _edge_figures(m, p["rise_tag"], p["rise_t0"], True, c, thr)
                fall = _edge_figures(m, p["fall_tag"], p["fall_t0"], False, c, thr)
                sim["points"][f"{p['slew']!r},{c!r}"] = {"slew": p["slew"], "load": c, "rise": rise, "fall": fall}
        elif kind == "leak":
            need = ("i_hi_a1", "i_lo_a1", "i_hi_a0", "i_lo_a0", "x_a1", "x_a0")
            if all(k in m for k in need):
                sim["leakage_w"] = {"VDD": {True: -VDD_V * m["i_hi_a1"], False: -VDD_V * m["i_hi_a0"]},
                                    "VDDL": {True: -VDDL_V * m["i_lo_a1"], False: -VDDL_V * m["i_lo_a0"]}}
                sim["leak_x_v"] = {True: m["x_a1"], False: m["x_a0"]}
        else:
            sim.setdefault("vrange", [])
            for j in info["judged"]:
                r_ = _edge_figures(m, *j["tags"]["rise"], True, 0.0, thr)
                f_ = _edge_figures(m, *j["tags"]["fall"], False, 0.0, thr)
                sim["vrange"].append({"vddl": j["vddl"], "converts": r_["complete"] and f_["complete"],
                                      "rise": r_, "fall": f_})
    sim["wall_s"] = round(time.monotonic() - t0, 1)
    return sim


def sim_at(sim: dict, s: float, c: float) -> dict | None:
    return sim["points"].get(f"{_k(s)!r},{_k(c)!r}")


# ------------------------------------------------------------------------------------------ comparison

def within(lib_value: float, sim_value: float, rel: float, abs_: float) -> bool:
    """|sim - lib| <= max(rel * |lib|, abs) -- the tolerance is taken on the Liberty figure."""
    return abs(sim_value - lib_value) <= max(rel * abs(lib_value), abs_)


def _check(name: str, kind: str, entry: str, lib_v, sim_v, wrong: dict, disp: str | None = None,
           why_missing: str | None = None) -> dict:
    rel, ab = TOL[kind]
    scale, unit = DISPLAY[disp or kind]
    if lib_v is None or sim_v is None:
        return {"name": name, "kind": kind, "entry": entry, "unit": unit, "liberty": lib_v, "simulated": sim_v,
                "pass": False, "note": why_missing or ("not in the Liberty" if lib_v is None else "not simulated"),
                "catches": [], "does_not_catch": []}
    ok = within(lib_v, sim_v, rel, ab)
    catches, misses = [], []
    for why, w in wrong.items():
        if w is None:
            continue
        (misses if within(w, sim_v, rel, ab) else catches).append(why)
    return {"name": name, "kind": kind, "entry": entry, "unit": unit, "liberty": lib_v / scale,
            "simulated": sim_v / scale, "diff_pct": (sim_v - lib_v) / lib_v * 100 if lib_v else None,
            "tolerance": f"max({rel * 100:g} %, {ab / scale:g} {unit})", "pass": ok,
            "catches": catches, "does_not_catch": misses}


def _plain(name: str, kind: str, ok: bool, liberty, simulated, note: str = "", catches=(), misses=()) -> dict:
    return {"name": name, "kind": kind, "entry": name, "liberty": liberty, "simulated": simulated, "pass": bool(ok),
            "note": note, "catches": list(catches), "does_not_catch": list(misses)}


PARTNER = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
           "fall_transition": "rise_transition", "rise_power": "fall_power", "fall_power": "rise_power"}


def _find_table(lib: dict, kind: str, pin: str, pg) -> dict | None:
    for t in lib["tables"]:
        if t["kind"] == kind and t["pin"] == pin and t["pg"] == pg:
            return t
    return None


def _at(t: dict | None, s: float, c: float):
    if t is None:
        return None
    for i, x in enumerate(t["slew"]):
        if math.isclose(x, s, rel_tol=1e-8):
            for j, y in enumerate(t["load"]):
                if math.isclose(y, c, rel_tol=1e-8):
                    return t["v"][i][j]
    return None


def _table_checks(lib: dict, sim: dict) -> list[dict]:
    checks = []
    for t in lib["tables"]:
        kind = t["kind"]
        power = kind in POWER_KINDS
        out_edge = "rise" if kind.startswith("rise") or kind == "cell_rise" else "fall"
        ck = "energy" if power else ("delay" if kind.startswith("cell") else "transition")
        entry = f"{kind}[{t['pg']}]" if power else kind
        flat = [v for r in t["v"] for v in r]
        partner = _find_table(lib, PARTNER[kind], t["pin"], t["pg"])
        other_pg = None
        if power:
            pgs = sorted({u["pg"] for u in lib["tables"] if u["kind"] in POWER_KINDS and u["pg"] != t["pg"]})
            other_pg = _find_table(lib, kind, t["pin"], pgs[0]) if pgs else None
        n1, n2 = len(t["slew"]), len(t["load"])
        for i, j in compared_indices(n1, n2):
            s, c = t["slew"][i], t["load"][j]
            v = t["v"][i][j]
            tag = f"@({s * 1e9:g} ns, {c * 1e15:g} fF)"
            p = sim_at(sim, s, c)
            f = p[out_edge] if p else None
            if f is None or not f.get("complete"):
                checks.append(_check(f"{entry}{tag}", ck, entry, v, None, {}, why_missing=(
                    f.get("why") if f else "this point was not simulated")))
                continue
            if power:
                sv = (f.get("energy_j") or {}).get(t["pg"])
            else:
                sv = f.get("delay_s" if ck == "delay" else "transition_s")
            wrong = {"x2": 2 * v, "x0.5": 0.5 * v, "edge swapped": _at(partner, s, c),
                     "table min (min for max)": min(flat) if min(flat) != v else None,
                     "table max (max for min)": max(flat) if max(flat) != v else None,
                     "transposed": t["v"][j][i] if n1 == n2 and i != j else None,
                     "row +5 %": 1.05 * v, "row -5 %": 0.95 * v}
            if power:
                wrong["pg pin swapped"] = _at(other_pg, s, c)
                wrong["sign flipped"] = -v
            checks.append(_check(f"{entry}{tag}", ck, entry, v, sv, wrong))
    return checks


def _cap_checks(lib: dict, sim: dict) -> list[dict]:
    a = lib["pins"].get("A", {})
    caps = {e: [p[e]["cap_f"] for p in sim["points"].values() if p[e].get("complete") and "cap_f" in p[e]]
            for e in ("rise", "fall")}
    mean = {e: (sum(v) / len(v) if v else None) for e, v in caps.items()}
    checks = []
    for e in ("rise", "fall"):
        ne = "fall" if e == "rise" else "rise"
        v = a.get(f"{e}_capacitance")
        wrong = {} if v is None else {"x2": 2 * v, "x0.5": 0.5 * v, "edge swapped": a.get(f"{ne}_capacitance"),
                                      "+5 %": 1.05 * v, "-5 %": 0.95 * v}
        checks.append(_check(f"A.{e}_capacitance (mean of {len(caps[e])} simulated edges)", "capacitance",
                             f"A.{e}_capacitance", v, mean[e], wrong))
    v = a.get("capacitance")
    big = None if None in mean.values() else max(mean.values())
    wrong = {} if v is None else {"x2": 2 * v, "x0.5": 0.5 * v, "+5 %": 1.05 * v, "-5 %": 0.95 * v}
    if v is not None and None not in (a.get("rise_capacitance"), a.get("fall_capacitance")):
        wrong["min of rise/fall (min for max)"] = min(a["rise_capacitance"], a["fall_capacitance"])
    checks.append(_check("A.capacitance (rule: the larger of rise and fall)", "capacitance", "A.capacitance",
                         v, big, wrong))
    spread = [x for v_ in caps.values() for x in v_]
    if spread and mean["rise"]:
        checks[-1]["note"] = (f"simulated input capacitance over the points: {min(spread) * 1e15:.4g}.."
                              f"{max(spread) * 1e15:.4g} fF")
    return checks


def _leak_checks(lib: dict, sim: dict) -> list[dict]:
    checks, seen = [], {}
    lw = sim.get("leakage_w")
    for g in lib["leakage"]:
        st = when_state(g["when"])
        name = f"leakage_power[{g['pg']}, when {g['when']}]"
        if st is None or g["pg"] not in ("VDD", "VDDL"):
            checks.append(_plain(name, "leakage", False, g["W"], None,
                                 f"`when` {g['when']!r} / related_pg_pin {g['pg']!r} is not A or !A of VDD or VDDL"))
            continue
        seen.setdefault(g["pg"], []).append(st)
        v = g["W"]
        others = {(u["pg"], when_state(u["when"])): u["W"] for u in lib["leakage"]}
        opg = "VDDL" if g["pg"] == "VDD" else "VDD"
        wrong = {"x2": 2 * v, "x0.5": 0.5 * v, "state swapped": others.get((g["pg"], not st)),
                 "pg pin swapped": others.get((opg, st))}
        checks.append(_check(name, "leakage", f"leakage_power[{g['pg']}]", v,
                             lw[g["pg"]][st] if lw else None, wrong,
                             why_missing=None if lw else "leakage bench failed"))
    lx = sim.get("leak_x_v")
    held = bool(lx) and lx[True] >= (1 - SWING) * VDD_V and lx[False] <= SWING * VDD_V
    checks.append(_plain("leakage bench holds X = A in each state", "sense", held,
                         None, None if not lx else {"A": lx[True], "!A": lx[False]}))
    for pg in ("VDD", "VDDL"):
        got = sorted(seen.get(pg, []))
        checks.append(_plain(f"leakage_power states of {pg} (A and !A, once each)", "coverage",
                             got == [False, True], ", ".join("A" if x else "!A" for x in got) or "none", "A, !A"))
    return checks


def _limit_checks(lib: dict) -> list[dict]:
    checks = []
    a, x = lib["pins"].get("A", {}), lib["pins"].get("X", {})
    slews = [v for t in lib["tables"] if t["related_pin"] == "A" for v in t["slew"]]
    loads = [v for t in lib["tables"] if t["pin"] == "X" for v in t["load"]]
    for name, got, idx, disp in (("A.max_transition", a.get("max_transition"), slews, "limit_t"),
                                 ("default_max_transition", lib.get("default_max_transition"), slews, "limit_t"),
                                 ("X.max_capacitance", x.get("max_capacitance"), loads, "limit_c")):
        scale, unit = DISPLAY[disp]
        want = max(idx) if idx else None
        ok = got is not None and want is not None and math.isclose(got, want, rel_tol=LIMIT_REL)
        wrong = {"smallest index (min for max)": min(idx) if idx else None, "x2": 2 * want if want else None}
        catches = [k for k, w in wrong.items() if w is not None and not math.isclose(w, want, rel_tol=LIMIT_REL)]
        checks.append(_plain(f"{name} (rule: largest characterised index)", "limit",
                             ok, None if got is None else f"{got / scale:.6g} {unit}",
                             None if want is None else f"{want / scale:.6g} {unit}",
                             f"{RULE_LIMITS}; equal within {LIMIT_REL:g} relative", catches))
    return checks


def vmin_range(vmin: dict | None) -> tuple[float, float, str] | tuple[None, None, str]:
    """(lowest converting VDDL, top of the spot check, why) of the vmin case at this bench's corner."""
    if not vmin:
        return None, None, "no vmin result"
    if vmin.get("schema") != "kuls.vmin/2":
        return None, None, f"vmin schema {vmin.get('schema')!r} is not kuls.vmin/2"
    for name, c in (vmin.get("cases") or {}).items():
        if (c.get("corner") == PROCESS and math.isclose(c.get("temp_c", -999), TEMP_C)
                and math.isclose(c.get("vdd_v", -1), VDD_V) and math.isclose(c.get("vddl_factor", -1), 1.0)):
            lo = c.get("lowest_vddl_nominal_v")
            spots = c.get("spot_points") or []
            if lo is None or not spots:
                return None, None, f"case {name}: no lowest VDDL or no spot points"
            if not c.get("spot_check_pass") or not all(p.get("pass") for p in spots):
                return None, None, f"case {name}: a spot point above the lowest VDDL fails"
            return lo, max(p["vddl_nominal_v"] for p in spots), f"case {name} of the vmin result"
    return None, None, f"no vmin case at {PROCESS}, {TEMP_C:g} C, VDD {VDD_V:g} V, VDDL factor 1"


def _range_checks(lib: dict, sim: dict, vmin: dict | None) -> list[dict]:
    checks = []
    a, x = lib["pins"].get("A", {}), lib["pins"].get("X", {})
    lo, hi, src = vmin_range(vmin)
    got = a.get("input_voltage_range")
    res = (vmin or {}).get("resolution_v")
    for k, want, end in ((0, lo, "low"), (1, hi, "high")):
        v = None if got is None else got[k]
        ok = v is not None and want is not None and abs(v - want) <= VRANGE_ABS_V
        wrong = {} if want is None else {"Liberty VDDL (a point range)": VDDL_V,
                                         "one vmin grid step lower": want - res if res else None,
                                         "one vmin grid step higher": want + res if res else None}
        catches = [w for w, val in wrong.items() if val is not None and abs(val - want) > VRANGE_ABS_V]
        misses = [w for w, val in wrong.items() if val is not None and abs(val - want) <= VRANGE_ABS_V]
        checks.append(_plain(f"A.input_voltage_range {end} end vs measured ({src})", "voltage_range", ok,
                             None if v is None else round(v, 6), want,
                             f"|Liberty - measured| <= {VRANGE_ABS_V * 1e3:g} mV", catches, misses))
    if got is not None:
        inside = got[0] <= VDDL_V <= got[1]
        checks.append(_plain("A.input_voltage_range holds the Liberty's VDDL", "voltage_range", inside,
                             list(got), VDDL_V))
        conv = {round(r["vddl"], 6): r for r in sim.get("vrange", [])}
        for v in sorted(set(got)):
            r = conv.get(round(_k(v), 6))
            ok = bool(r and r["converts"])
            note = "" if ok else ("not simulated" if not r else
                                  "; ".join(r[e].get("why", "") for e in ("rise", "fall") if not r[e]["complete"]))
            checks.append(_plain(f"converts at VDDL {v:g} V (this bench, max_transition, max_capacitance)",
                                 "voltage_range", ok, v, "X follows A" if ok else "X does not follow A", note))
    ov = x.get("output_voltage_range")
    want = VDD_V if vmin_range(vmin)[0] is not None else None
    ok = ov is not None and want is not None and all(abs(e - want) <= VRANGE_ABS_V for e in ov)
    checks.append(_plain("X.output_voltage_range = VDD of the vmin case (the only VDD measured)", "voltage_range",
                         ok, None if ov is None else list(ov), want, f"each end within {VRANGE_ABS_V * 1e3:g} mV"))
    return checks


def _condition_checks(lib: dict, sim: dict) -> list[dict]:
    checks = []
    vm = lib["voltage_map"]
    for name, want in (("VDD", VDD_V), ("VDDL", VDDL_V), ("VSS", 0.0)):
        got = vm.get(name)
        ok = got is not None and abs(got - want) <= (COND_REL * abs(want) if want else 1e-6)
        checks.append(_plain(f"voltage_map {name} (V)", "conditions", ok, got, want))
    for name, got, want, absol in (
            ("nom_temperature (C)", lib["nom_temperature"], TEMP_C, COND_ABS_C),
            ("nom_voltage (V)", lib["nom_voltage"], VDD_V, COND_REL * VDD_V),
            ("operating_conditions temperature (C)", lib.get("opc", {}).get("temperature"), TEMP_C, COND_ABS_C),
            ("operating_conditions voltage (V)", lib.get("opc", {}).get("voltage"), VDD_V, COND_REL * VDD_V)):
        checks.append(_plain(name, "conditions", got is not None and abs(got - want) <= absol, got, want))
    pg = lib["pg_pins"]
    want_pg = {"VDD": ("VDD", "primary_power"), "VDDL": ("VDDL", "primary_power"), "VSS": ("VSS", "primary_ground")}
    got_pg = {k: (v["voltage_name"], v["pg_type"]) for k, v in pg.items()}
    checks.append(_plain("pg_pins (voltage_name, pg_type)", "conditions", got_pg == want_pg, got_pg, want_pg))
    a, x = lib["pins"].get("A", {}), lib["pins"].get("X", {})
    rel = (a.get("related_power_pin"), x.get("related_power_pin"))
    checks.append(_plain("related_power_pin of A / X (threshold rails)", "conditions", rel == ("VDDL", "VDD"),
                         list(rel), ["VDDL", "VDD"]))
    return checks


def _sense_checks(lib: dict, sim: dict) -> list[dict]:
    edges = [p[e] for p in sim["points"].values() for e in ("rise", "fall")]
    follows = bool(edges) and all(f.get("complete") for f in edges)
    arcs = [t for t in lib["timing"] if t["pin"] == "X" and t["related_pin"] == "A"]
    lib_pos = (len(arcs) == 1 and arcs[0]["sense"] == "positive_unate" and arcs[0]["type"] in (None, "combinational")
               and (lib["pins"].get("X", {}).get("function") or "").replace(" ", "") in ("A", "(A)"))
    return [_plain("sense: X follows A in the simulation; Liberty has one A->X arc, positive_unate, function A",
                   "sense", follows and lib_pos,
                   f"{[t['sense'] for t in arcs]}, function {lib['pins'].get('X', {}).get('function')!r}",
                   "X follows A at every simulated edge" if follows else "X does not follow A at every edge",
                   catches=["negative_unate", "non_unate", "function !A"])]


def _coverage_checks(lib: dict) -> list[dict]:
    have = {(t["kind"], t["pg"]) for t in lib["tables"] if t["pin"] == "X" and t["related_pin"] == "A"}
    want = {(k, None) for k in TIMING_KINDS} | {(k, pg) for k in POWER_KINDS for pg in ("VDD", "VDDL")}
    miss = sorted(f"{k}[{pg}]" if pg else k for k, pg in want - have)
    extra = sorted(f"{k}[{pg}]" if pg else k for k, pg in have - want)
    return [_plain("tables of A -> X present (4 timing, rise/fall_power per VDD and VDDL)", "coverage",
                   not miss and not extra, f"missing {miss}, unexpected {extra}", "none missing")]


def compare(lib: dict, sim: dict, vmin: dict | None) -> list[dict]:
    """Every comparison of the module doc."""
    return (_condition_checks(lib, sim) + _coverage_checks(lib) + _sense_checks(lib, sim) + _table_checks(lib, sim)
            + _cap_checks(lib, sim) + _leak_checks(lib, sim) + _limit_checks(lib) + _range_checks(lib, sim, vmin))


def summary(checks: list[dict]) -> dict:
    """Per entry type: worst agreement and the wrong kinds no compared point can tell apart."""
    by: dict = {}
    for c in checks:
        if c.get("diff_pct") is None or c["kind"] not in TOL:
            continue
        e = by.setdefault(c["entry"], {"kind": c["kind"], "n": 0, "worst_pct": 0.0, "caught": set(), "missed": set()})
        e["n"] += 1
        e["worst_pct"] = max(e["worst_pct"], abs(c["diff_pct"]))
        e["caught"].update(c["catches"])
        e["missed"].update(c["does_not_catch"])
    out = {}
    for entry, e in sorted(by.items()):
        rel = TOL[e["kind"]][0] * 100
        out[entry] = {"points": e["n"], "worst_agreement_pct": round(e["worst_pct"], 4), "tolerance_pct": rel,
                      "never_told_apart": sorted(e["missed"] - e["caught"]),
                      "told_apart_at_some_points_only": sorted(e["missed"] & e["caught"])}
    return out


# ------------------------------------------------------------------------------------------------- row cells

ROW_FLAGS = {"tap": {"is_filler_cell": "false", "is_tap_cell": "true"},
             "fill": {"is_filler_cell": "true", "is_tap_cell": "false"}}
MAGIC_TCL = """# kuls.signoff.indep: Magic's extraction of one cell, for the row-cell leakage bench
gds read $::env(KULS_INDEP_GDS)
load $::env(KULS_INDEP_TOP)
select top cell
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o $::env(KULS_INDEP_SPICE)
puts stdout KULS-INDEP-MAGIC-DONE
quit -noprompt
"""


def family(cell: str) -> str | None:
    import yaml

    cat = yaml.safe_load((ROOT / "docs" / "catalogue.yaml").read_text())
    return {c["name"]: c["family"] for c in cat["cells"]}.get(cell)


def magic_extract(gds: Path, cell: str, folder: Path) -> Path:
    """Magic's extraction of gds/cell into folder/<cell>.spice (no parasitics)."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    out = folder / f"{cell}.spice"
    (folder / "extract.tcl").write_text(MAGIC_TCL)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), KULS_INDEP_GDS=str(Path(gds).resolve()),
               KULS_INDEP_TOP=cell, KULS_INDEP_SPICE=str(out))
    rc = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(folder / "extract.tcl")],
                       cwd=folder, env=env, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    (folder / "magic.out.txt").write_text(p.stdout + p.stderr)
    if "KULS-INDEP-MAGIC-DONE" not in p.stdout or not out.is_file():
        raise RuntimeError(f"Magic wrote no extraction of {cell} (see {folder / 'magic.out.txt'})")
    return out


def row_subckt(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, element lines) of the extraction's .subckt cell."""
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    m = re.search(r"^\s*\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)\n(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        raise ValueError(f"{netlist}: .subckt {cell} not found")
    body = [ln for ln in m.group(2).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    return [p for p in m.group(1).split() if "=" not in p], body


def run_row(cell: str, lib_text: str, gds: Path, lef_text: str, out: Path | None = None) -> dict:
    """The row-cell comparisons of the module doc."""
    out = out or ROOT / "build" / "indep" / cell
    rep = {"cell": cell, "gds": str(gds)}
    try:
        lib = read_liberty(lib_text, cell)
    except LibertyError as e:
        rep.update({"pass": False, "checks": [_plain("read the Liberty", "read", False, str(e), None)], "summary": {}})
        return rep
    fam = family(cell)
    c = parse(lib_text).one("cell", cell)
    checks = [ch for ch in _condition_checks(lib, {}) if not ch["name"].startswith("related_power_pin")]
    checks.append(_plain("no pin group (a row cell has no signal pin)", "coverage", not lib["pins"],
                         sorted(lib["pins"]), []))
    flags = {k: c.simple.get(k) for k in ("is_filler_cell", "is_tap_cell")}
    checks.append(_plain(f"is_filler_cell / is_tap_cell of a {fam} cell", "flags", flags == ROW_FLAGS.get(fam),
                         flags, ROW_FLAGS.get(fam)))
    m = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text, re.S | re.M)
    area = float(m.group(1)) * float(m.group(2)) if m else None
    la = _num(c.simple.get("area"), "area") if "area" in c.simple else None
    checks.append(_plain("area = the LEF's SIZE (um2)", "area", area is not None and la is not None
                         and abs(la - area) <= COND_REL * area, la, area))
    net = magic_extract(gds, cell, out / "magic")
    ports, body = row_subckt(net, cell)
    checks.append(_plain("Magic's extraction: no element, the supply ports", "extraction",
                         not body and sorted(p.upper() for p in ports) == ["VDD", "VDDL", "VSS"],
                         {"ports": ports, "elements": body[:5]}, {"ports": ["VDD", "VDDL", "VSS"], "elements": []}))
    nets = {"VDD": "nvdd", "VDDL": "nvddl", "VSS": "nvss"}
    deck = Template((TEMPLATES / "leak_row.sp").read_text()).substitute(
        process=PROCESS, netlist=str(net.resolve()), temp=f"{TEMP_C:g}", vdd=f"{VDD_V:g}", vddl=f"{VDDL_V:g}",
        ports=" ".join(nets[p.upper()] for p in ports), cell=cell)
    meas = _run(out, "leak_row", deck, net)["meas"]
    sim = {"VDD": -VDD_V * meas["i_hi"], "VDDL": -VDDL_V * meas["i_lo"]} if {"i_hi", "i_lo"} <= set(meas) else None
    groups = {}
    for g in lib["leakage"]:
        groups.setdefault(g["pg"], []).append(g)
    for pg in ("VDD", "VDDL"):
        gs = groups.get(pg, [])
        ok_one = len(gs) == 1 and not gs[0]["when"]
        checks.append(_plain(f"leakage_power of {pg}: one, no `when`", "coverage", ok_one, len(gs), 1))
        if gs:
            v = gs[0]["W"]
            other = groups.get("VDDL" if pg == "VDD" else "VDD", [{}])[0].get("W")
            checks.append(_check(f"leakage_power[{pg}]", "leakage", f"leakage_power[{pg}]", v,
                                 sim[pg] if sim else None, {"pg pin swapped": other},
                                 why_missing=None if sim else "leakage bench printed no currents"))
    tot = sum(g["W"] for g in lib["leakage"])
    cl = lib.get("cell_leakage_W")
    checks.append(_plain("cell_leakage_power = the sum of leakage_power (W)", "leakage",
                         cl is not None and abs(cl - tot) <= max(COND_REL * abs(tot), 1e-18), cl, tot))
    rep.update({"units": lib["declared"], "netlist": net.name, "simulated_w": sim,
                "pass": all(ch["pass"] for ch in checks), "checks": checks, "summary": summary(checks)})
    return rep


def default_netlist(cell: str) -> Path:
    pex = ROOT / "build" / cell / "pex" / f"{cell}.pex.spice"
    return pex if pex.is_file() else ROOT / "cells" / cell / f"{cell}.spice"


def default_lib(cell: str) -> Path:
    libs = sorted((ROOT / "cells" / cell).glob(f"{cell}_typ_*.lib"))
    if len(libs) != 1:
        raise FileNotFoundError(f"expected one cells/{cell}/{cell}_typ_*.lib, found {len(libs)}")
    return libs[0]


def default_vmin(cell: str) -> Path:
    return ROOT / "reports" / "results" / f"vmin_{cell}.json"


def run(cell: str, lib_text: str, netlist: Path, jobs: int, out: Path | None = None,
        vmin: dict | None = None) -> dict:
    """Read, simulate, compare. A Liberty this reader cannot read fails with the reason."""
    out = out or ROOT / "build" / "indep" / cell
    rep = {"cell": cell, "netlist": netlist.name}
    try:
        lib = read_liberty(lib_text, cell)
    except LibertyError as e:
        rep.update({"pass": False, "checks": [_plain("read the Liberty", "read", False, str(e), None)],
                    "summary": {}})
        return rep
    sim = simulate(lib, netlist, cell, out, jobs)
    checks = compare(lib, sim, vmin)
    if sim["errors"]:
        checks.append(_plain("every ngspice run finished", "runs", False, sim["errors"], None))
    rep.update({"units": lib["declared"], "thresholds": lib["thr"], "sim_wall_s": sim["wall_s"],
                "runs_s": sim["runs"], "pass": all(c["pass"] for c in checks), "checks": checks,
                "summary": summary(checks)})
    return rep


def _fmt(v) -> str:
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def print_report(rep: dict) -> None:
    for c in rep["checks"]:
        line = f"{'PASS' if c['pass'] else 'FAIL'} {c['name']}: "
        if c.get("diff_pct") is not None:
            line += (f"lib {c['liberty']:.6g} sim {c['simulated']:.6g} {c['unit']} ({c['diff_pct']:+.2f} %, "
                     f"tol {c['tolerance']})")
        else:
            line += f"lib {_fmt(c['liberty'])} / sim {_fmt(c['simulated'])}"
        if c.get("note"):
            line += f" [{c['note']}]"
        if c["does_not_catch"]:
            line += f"  [tolerance does not catch here: {', '.join(c['does_not_catch'])}]"
        print(line)
    if rep.get("summary"):
        print("agreement per entry type (worst |sim - lib| / lib over the compared points) and wrong values no "
              "compared point can tell apart:")
        for entry, s in rep["summary"].items():
            never, some = s["never_told_apart"], s["told_apart_at_some_points_only"]
            print(f"  {entry:<28} {s['points']:2d} pts  worst {s['worst_agreement_pct']:.3f} %  "
                  f"(tol {s['tolerance_pct']:g} %)" + (f"  CANNOT TELL APART: {', '.join(never)}" if never else "")
                  + (f"  (apart at some points only: {', '.join(some)})" if some else ""))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="independent re-simulation of a Liberty file")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--lib", type=Path)
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--vmin", type=Path, help="kuls.vmin/2 result (default reports/results/vmin_<cell>.json)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    ap.add_argument("--out", type=Path, help="run folder (default build/indep/<cell>)")
    ap.add_argument("--report", type=Path, help="report JSON (default build/results/indep_<cell>.json)")
    a = ap.parse_args(argv)
    lib_path = a.lib or default_lib(a.cell)
    if family(a.cell) in ROW_FLAGS:
        t0 = time.monotonic()
        gds = ROOT / "build" / a.cell / f"{a.cell}.gds"
        rep = run_row(a.cell, lib_path.read_text(), gds, (ROOT / "cells" / a.cell / f"{a.cell}.lef").read_text(),
                      a.out)
        rep.update({"liberty": str(lib_path), "wall_s": round(time.monotonic() - t0, 1)})
        dest = a.report or ROOT / "build" / "results" / f"indep_{a.cell}.json"
        dest.parent.mkdir(parents=True, exist_ok=True)
        dest.write_text(json.dumps(rep, indent=1, default=str) + "\n")
        print_report(rep)
        print(f"indep {a.cell}: {'PASS' if rep['pass'] else 'FAIL'} ({lib_path.name}, Magic's extraction of "
              f"{gds.name}, {rep['wall_s']} s) -> {dest}")
        return 0 if rep["pass"] else 1
    netlist = a.netlist or default_netlist(a.cell)
    vpath = a.vmin or default_vmin(a.cell)
    vmin = json.loads(vpath.read_text()) if vpath.is_file() else None
    t0 = time.monotonic()
    rep = run(a.cell, lib_path.read_text(), netlist, a.jobs, a.out, vmin)
    rep.update({"liberty": str(lib_path), "vmin": str(vpath), "wall_s": round(time.monotonic() - t0, 1)})
    dest = a.report or ROOT / "build" / "results" / f"indep_{a.cell}.json"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps(rep, indent=1, default=str) + "\n")
    print_report(rep)
    print(f"indep {a.cell}: {'PASS' if rep['pass'] else 'FAIL'} ({lib_path.name}, netlist {netlist.name}, "
          f"{rep['wall_s']} s) -> {dest}")
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())

"""Independent check of the committed Liberty: re-simulate with a hand-written bench and compare.

Independent of the characteriser on purpose: this module imports neither kuls.char nor kuls.views. It has its
own deck templates (tests/indep/arc.sp, tests/indep/leak.sp: PULSE stimulus, `.meas` measurements in ngspice,
method gear with reltol 1e-4 and a fixed 5 ps step, instead of the characteriser's PWL + wrdata + numpy with an
adaptive grid), its own reading of the netlist's port order, and its own small Liberty reader below.
What it shares with the characteriser is the definition of the figures (Liberty semantics): 50 % of VDDL at A to
50 % of VDD at X; 20-80 % transitions; A edges 500 ns apart (1 MHz) so the cell has switched before each measured
edge; internal energy = supply energy over the edge's half period, minus C_load*VDD^2 for VDD and a rising X;
input capacitance = charge the A source delivers over the half period / VDDL; leakage per pg pin and A state.

Compared (each Liberty figure against its own simulation):
  arc points P1 = (largest input transition, largest load) [the paper's 6 ns / 100 fF] and
             P2 = (largest input transition, smallest load) [off the diagonal: catches transposed indices]:
    cell_rise, cell_fall, rise_transition, fall_transition   |d| <= max(5 %, 2 ps)
    internal_power rise/fall, related_pg_pin VDD and VDDL    |d| <= max(5 %, 0.05 fJ)
    rise/fall_capacitance of A                               |d| <= 5 %
  leakage_power per related_pg_pin (VDD, VDDL) and when (A, !A), long transient (300 us per state, mean over
  the last 50 us) instead of a DC point:                     |d| <= max(10 %, 0.002 nW)
  sense: X must be high after A rises and low after A falls; the Liberty must say function "A" and
  timing_sense positive_unate.
For every comparison the report also says which wrong Liberty values its tolerance would reject (x2, x0.5, the
other edge's entry, the other supply's or state's entry, the table's min and max, the transposed point): the
check is only meaningful where those differ from the right value by more than the tolerance, and the report
names every case where they do not (e.g. rise vs fall input capacitance, equal within 0.2 %).

    python -m kuls.signoff.indep --cell kuls_tscwls_x1 [--lib L] [--netlist N] [--jobs 2]
Writes build/indep/<cell>/indep.json (simulated figures, cached by the hash of netlist + templates) and
build/results/indep_<cell>.json (the comparison); exit 1 on any failed comparison.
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
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# the conditions this check expects the Liberty to state (the library's typical corner)
PROCESS, TEMP, VDD, VDDL = "mos_tt", 27.0, 1.2, 0.4
HALF_PERIOD_NS = 500.0
TD_NS = 5.0
LEAK_HOLD_US, LEAK_AVG_US = 300.0, 50.0

# tolerances: (relative, absolute in the Liberty unit)
TOL = {
    "delay": (0.05, 0.002),          # ns: 5 % or 2 ps
    "transition": (0.05, 0.002),
    "energy": (0.05, 0.05),          # fJ: 5 % or 0.05 fJ
    "capacitance": (0.05, 0.0),      # fF
    "leakage": (0.10, 0.002),        # nW: 10 % or 2 pW
}


# ------------------------------------------------------------------------------------------ Liberty (own reader)

def _strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")


def _blocks(text: str, head: str):
    """(argument, body) of every `head (arg) { ... }` at any depth (brace matching)."""
    for m in re.finditer(r"\b" + re.escape(head) + r"\s*\(([^)]*)\)\s*\{", text):
        depth, i = 1, m.end()
        while depth and i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        yield m.group(1).strip().strip('"'), text[m.end():i - 1]


def _own_level(body: str) -> str:
    """The body with every nested { ... } removed (attributes of this group only)."""
    out, depth = [], 0
    for ch in body:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif depth == 0:
            out.append(ch)
    return "".join(out)


def _attr(body: str, name: str):
    m = re.search(r"\b" + re.escape(name) + r"\s*:\s*\"?([^;\"]*)\"?\s*;", _own_level(body))
    return m.group(1).strip() if m else None


def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]


def _tab(body: str) -> dict:
    i1 = _nums(re.search(r"index_1\s*\(([^)]*)\)", body).group(1))
    i2 = _nums(re.search(r"index_2\s*\(([^)]*)\)", body).group(1))
    rows = [_nums(r) for r in re.findall(r"\"([^\"]*)\"", re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise ValueError("table shape does not match its indices")
    return {"i1": i1, "i2": i2, "v": rows}


def read_liberty(text: str, cell: str) -> dict:
    """The figures this check compares, straight from the text."""
    t = _strip_comments(text)
    cells = dict(_blocks(t, "cell"))
    if cell not in cells:
        raise KeyError(f"no cell {cell} in the Liberty")
    c = cells[cell]
    pins = dict(_blocks(c, "pin"))
    a, x = pins["A"], pins["X"]
    vmap = {k: float(v) for k, v in re.findall(r"voltage_map\s*\(\s*(\w+)\s*,\s*([-0-9.eE+]+)\s*\)", t)}
    res = {"voltage_map": vmap, "temperature": float(re.search(r"nom_temperature\s*:\s*([-0-9.eE+]+)", t).group(1)),
           "function": _attr(x, "function"), "cap": {"rise": float(_attr(a, "rise_capacitance")),
                                                     "fall": float(_attr(a, "fall_capacitance"))},
           "timing": {}, "energy": {}, "leakage": {}}
    for _, tb in _blocks(x, "timing"):
        if _attr(tb, "related_pin") != "A":
            continue
        res["timing_sense"] = _attr(tb, "timing_sense")
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            res["timing"][kind] = _tab(next(_blocks(tb, kind))[1])
    for _, ib in _blocks(x, "internal_power"):
        pg = _attr(ib, "related_pg_pin")
        res["energy"][pg] = {"rise": _tab(next(_blocks(ib, "rise_power"))[1]),
                             "fall": _tab(next(_blocks(ib, "fall_power"))[1])}
    for _, lb in _blocks(c, "leakage_power"):
        res["leakage"].setdefault(_attr(lb, "related_pg_pin"), {})[_attr(lb, "when")] = float(_attr(lb, "value"))
    return res


# ------------------------------------------------------------------------------------------ netlist and runs

def ports_of(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    m = re.search(r"^\s*\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise ValueError(f"{netlist}: .subckt {cell} not found")
    return [p for p in m.group(1).split() if "=" not in p]


NETS = {"A": "nin", "X": "nout", "VDD": "nvdd", "VDDL": "nvddl", "VSS": "nvss"}


def _run(folder: Path, deck: str) -> dict:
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
    vals = {}
    for name, val in re.findall(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
        vals[name] = float(val)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (rc {p.returncode})")
    vals["runtime_s"] = round(time.monotonic() - t0, 1)
    return vals


def arc_deck(netlist: Path, cell: str, slew_ns: float, load_ff: float) -> str:
    t_edge = slew_ns / 0.6
    w1 = TD_NS + 2 * HALF_PERIOD_NS
    ports = " ".join(NETS[p.upper()] for p in ports_of(netlist, cell))
    return Template((TEMPLATES / "arc.sp").read_text()).substitute(
        process=PROCESS, netlist=str(netlist.resolve()), temp=f"{TEMP:g}", vdd=f"{VDD:g}", vddl=f"{VDDL:g}",
        td_ns=f"{TD_NS:g}", t_edge_ns=f"{t_edge:.6g}", slew_ns=f"{slew_ns:g}", pw_ns=f"{HALF_PERIOD_NS - t_edge:.6g}",
        ports=ports, cell=cell, load_ff=f"{load_ff:g}", tstop_ns=f"{w1 + 2 * HALF_PERIOD_NS + 1:g}",
        vin50=f"{VDDL / 2:g}", vout50=f"{VDD / 2:g}", vout20=f"{0.2 * VDD:g}", vout80=f"{0.8 * VDD:g}",
        w1_ns=f"{w1:g}", w2_ns=f"{w1 + HALF_PERIOD_NS:g}", w3_ns=f"{w1 + 2 * HALF_PERIOD_NS:g}")


def leak_deck(netlist: Path, cell: str) -> str:
    ports = " ".join(NETS[p.upper()] for p in ports_of(netlist, cell))
    tf = LEAK_HOLD_US
    return Template((TEMPLATES / "leak.sp").read_text()).substitute(
        process=PROCESS, netlist=str(netlist.resolve()), temp=f"{TEMP:g}", vdd=f"{VDD:g}", vddl=f"{VDDL:g}",
        ports=ports, cell=cell, hold_us=f"{LEAK_HOLD_US:g}", avg_us=f"{LEAK_AVG_US:g}", t_fall_us=f"{tf:g}",
        t_fall_end_us=f"{tf + 0.01:g}", tstop_us=f"{2 * tf:g}", a1_from_us=f"{tf - LEAK_AVG_US:g}",
        a0_from_us=f"{2 * tf - LEAK_AVG_US:g}")


def arc_figures(v: dict, load_ff: float) -> dict:
    """Liberty-unit figures (ns, fJ, fF) of one arc run."""
    return {
        "cell_rise": v["d_rise"] * 1e9, "cell_fall": v["d_fall"] * 1e9,
        "rise_transition": v["t_rise"] * 1e9, "fall_transition": v["t_fall"] * 1e9,
        "energy": {"VDD": {"rise": (-VDD * v["q_hi_rise"] - load_ff * 1e-15 * VDD * VDD) * 1e15,
                           "fall": -VDD * v["q_hi_fall"] * 1e15},
                   "VDDL": {"rise": -VDDL * v["q_lo_rise"] * 1e15, "fall": -VDDL * v["q_lo_fall"] * 1e15}},
        "cap": {"rise": -v["q_in_rise"] / VDDL * 1e15, "fall": v["q_in_fall"] / VDDL * 1e15},
        "x_after_a_rise": v["x_after_a_rise"], "x_after_a_fall": v["x_after_a_fall"],
    }


def inputs_hash(netlist: Path) -> str:
    h = hashlib.sha256()
    h.update(netlist.read_bytes())
    for p in sorted(TEMPLATES.glob("*.sp")):
        h.update(p.read_bytes())
    h.update(json.dumps([PROCESS, TEMP, VDD, VDDL, HALF_PERIOD_NS, TD_NS, LEAK_HOLD_US, LEAK_AVG_US]).encode())
    return h.hexdigest()[:16]


def simulate(netlist: Path, cell: str, points: list[tuple[float, float]], out: Path, jobs: int = 2) -> dict:
    """Run the arc points and the leakage bench (cached in out/indep.json by inputs + points)."""
    key = {"hash": inputs_hash(netlist), "points": [list(p) for p in points]}
    cache = out / "indep.json"
    if cache.is_file():
        old = json.loads(cache.read_text())
        if old.get("key") == key:
            return old
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        f_leak = ex.submit(_run, out / "leak", leak_deck(netlist, cell))
        f_arcs = [ex.submit(_run, out / f"arc_{k}", arc_deck(netlist, cell, s, c)) for k, (s, c) in enumerate(points)]
        arcs = [f.result() for f in f_arcs]
        leak = f_leak.result()
    need = ["d_rise", "d_fall", "t_rise", "t_fall", "q_hi_rise", "q_hi_fall", "q_lo_rise", "q_lo_fall",
            "q_in_rise", "q_in_fall", "x_after_a_rise", "x_after_a_fall"]
    for k, v in enumerate(arcs):
        miss = [n for n in need if n not in v]
        if miss:
            raise RuntimeError(f"arc_{k}: measures missing {miss} (see {out}/arc_{k}/ngspice.out)")
    for n in ("i_hi_a1", "i_lo_a1", "i_hi_a0", "i_lo_a0", "x_a0", "x_a1"):
        if n not in leak:
            raise RuntimeError(f"leak: measure {n} missing (see {out}/leak/ngspice.out)")
    res = {
        "key": key, "netlist": netlist.name, "wall_s": round(time.monotonic() - t0, 1),
        "points": [{"slew_ns": s, "load_ff": c, "figures": arc_figures(v, c), "raw": v}
                   for (s, c), v in zip(points, arcs)],
        "leakage": {"VDD": {"A": -VDD * leak["i_hi_a1"] * 1e9, "!A": -VDD * leak["i_hi_a0"] * 1e9},
                    "VDDL": {"A": -VDDL * leak["i_lo_a1"] * 1e9, "!A": -VDDL * leak["i_lo_a0"] * 1e9}},
        "leak_x": {"A": leak["x_a1"], "!A": leak["x_a0"]}, "leak_raw": leak,
    }
    cache.write_text(json.dumps(res, indent=1) + "\n")
    return res


# ------------------------------------------------------------------------------------------ comparison

def within(lib_value: float, sim_value: float, rel: float, abs_: float) -> bool:
    """|sim - lib| <= max(rel * |lib|, abs) -- the tolerance is taken on the Liberty figure."""
    return abs(sim_value - lib_value) <= max(rel * abs(lib_value), abs_)


def _entry(tab: dict, s: float, c: float) -> float:
    i = min(range(len(tab["i1"])), key=lambda k: abs(tab["i1"][k] - s))
    j = min(range(len(tab["i2"])), key=lambda k: abs(tab["i2"][k] - c))
    if not (math.isclose(tab["i1"][i], s, rel_tol=1e-9) and math.isclose(tab["i2"][j], c, rel_tol=1e-9)):
        raise KeyError(f"({s}, {c}) is not a table point")
    return tab["v"][i][j]


def _transposed(tab: dict, s: float, c: float):
    i = tab["i1"].index(s)
    j = tab["i2"].index(c)
    n1, n2 = len(tab["i1"]), len(tab["i2"])
    if n1 != n2 or i == j:
        return None
    return tab["v"][j][i]


def _check(name: str, kind: str, lib_v: float, sim_v: float, wrong: dict) -> dict:
    rel, ab = TOL[kind]
    ok = within(lib_v, sim_v, rel, ab)
    catches, misses = [], []
    for why, w in wrong.items():
        if w is None:
            continue
        (misses if within(w, sim_v, rel, ab) else catches).append(why)
    return {"name": name, "kind": kind, "liberty": lib_v, "simulated": sim_v,
            "diff_pct": (sim_v - lib_v) / lib_v * 100 if lib_v else None,
            "tolerance": f"max({rel * 100:g} %, {ab:g})", "pass": ok, "catches": catches, "does_not_catch": misses}


def compare(lib: dict, sim: dict) -> list[dict]:
    """Every comparison of the module doc, with what its tolerance would catch."""
    checks = []
    for p in sim["points"]:
        s, c, f = p["slew_ns"], p["load_ff"], p["figures"]
        tag = f"@({s:g} ns, {c:g} fF)"
        for kind, partner in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise"),
                              ("rise_transition", "fall_transition"), ("fall_transition", "rise_transition")):
            tab = lib["timing"][kind]
            v = _entry(tab, s, c)
            flat = [x for r in tab["v"] for x in r]
            wrong = {"x2": 2 * v, "x0.5": 0.5 * v, f"{partner} entry (edge swapped)":
                     _entry(lib["timing"][partner], s, c),
                     "table min": min(flat) if min(flat) != v else None,
                     "table max": max(flat) if max(flat) != v else None,
                     "transposed point": _transposed(tab, s, c)}
            checks.append(_check(f"{kind}{tag}", "delay" if kind.startswith("cell") else "transition",
                                 v, f[kind], wrong))
        for pg in ("VDD", "VDDL"):
            other = "VDDL" if pg == "VDD" else "VDD"
            for e in ("rise", "fall"):
                ne = "fall" if e == "rise" else "rise"
                tab = lib["energy"][pg][e]
                v = _entry(tab, s, c)
                flat = [x for r in tab["v"] for x in r]
                wrong = {"x2": 2 * v, "x0.5": 0.5 * v, f"{ne}_power entry (edge swapped)":
                         _entry(lib["energy"][pg][ne], s, c),
                         f"{other} entry (pg pin swapped)": _entry(lib["energy"][other][e], s, c),
                         "table min": min(flat) if min(flat) != v else None,
                         "table max": max(flat) if max(flat) != v else None,
                         "sign flipped": -v}
                checks.append(_check(f"internal_power[{pg}].{e}_power{tag}", "energy", v,
                                     f["energy"][pg][e], wrong))
        for e in ("rise", "fall"):
            ne = "fall" if e == "rise" else "rise"
            v = lib["cap"][e]
            checks.append(_check(f"A.{e}_capacitance (run {tag})", "capacitance", v, f["cap"][e],
                                 {"x2": 2 * v, "x0.5": 0.5 * v, f"{ne}_capacitance (edge swapped)": lib["cap"][ne]}))
    for pg in ("VDD", "VDDL"):
        other = "VDDL" if pg == "VDD" else "VDD"
        for w in ("A", "!A"):
            nw = "!A" if w == "A" else "A"
            v = lib["leakage"][pg][w]
            checks.append(_check(f"leakage_power[{pg}, when {w}]", "leakage", v, sim["leakage"][pg][w],
                                 {"x2": 2 * v, "x0.5": 0.5 * v, f"when {nw} (state swapped)": lib["leakage"][pg][nw],
                                  f"{other} (pg pin swapped)": lib["leakage"][other][w]}))
    # sense: X follows A in the simulation, and the Liberty says so
    sim_pos = all(p["figures"]["x_after_a_rise"] > 0.9 * VDD and p["figures"]["x_after_a_fall"] < 0.1 * VDD
                  for p in sim["points"])
    lib_pos = lib.get("timing_sense") == "positive_unate" and lib.get("function") == "A"
    checks.append({"name": "sense (X follows A; Liberty positive_unate, function \"A\")", "kind": "sense",
                   "liberty": f"{lib.get('timing_sense')}, function {lib.get('function')!r}",
                   "simulated": "X follows A" if sim_pos else "X does not follow A", "pass": sim_pos and lib_pos,
                   "catches": ["negative_unate", "function !A"], "does_not_catch": []})
    # conditions
    cond_ok = (math.isclose(lib["voltage_map"].get("VDD", -1), VDD) and math.isclose(lib["voltage_map"].get("VDDL", -1), VDDL)
               and math.isclose(lib["temperature"], TEMP))
    checks.append({"name": "conditions (voltage_map VDD/VDDL, nom_temperature)", "kind": "conditions",
                   "liberty": f"{lib['voltage_map']}, {lib['temperature']:g} C", "simulated": f"VDD {VDD}, VDDL {VDDL}, {TEMP:g} C",
                   "pass": cond_ok, "catches": [], "does_not_catch": []})
    return checks


def table_points(lib: dict) -> list[tuple[float, float]]:
    t = lib["timing"]["cell_rise"]
    return [(max(t["i1"]), max(t["i2"])), (max(t["i1"]), min(t["i2"]))]


def default_netlist(cell: str) -> Path:
    pex = ROOT / "build" / cell / "pex" / f"{cell}.pex.spice"
    return pex if pex.is_file() else ROOT / "cells" / cell / f"{cell}.spice"


def default_lib(cell: str) -> Path:
    libs = sorted((ROOT / "cells" / cell).glob(f"{cell}_typ_*.lib"))
    if len(libs) != 1:
        raise FileNotFoundError(f"expected one cells/{cell}/{cell}_typ_*.lib, found {len(libs)}")
    return libs[0]


def run(cell: str, lib_path: Path, netlist: Path, jobs: int, out: Path | None = None) -> dict:
    lib = read_liberty(lib_path.read_text(), cell)
    out = out or ROOT / "build" / "indep" / cell
    sim = simulate(netlist, cell, table_points(lib), out, jobs)
    checks = compare(lib, sim)
    return {"cell": cell, "liberty": lib_path.name, "netlist": netlist.name, "sim_wall_s": sim["wall_s"],
            "pass": all(c["pass"] for c in checks), "checks": checks}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="independent re-simulation of the committed Liberty")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--lib", type=Path)
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    a = ap.parse_args(argv)
    lib_path = a.lib or default_lib(a.cell)
    netlist = a.netlist or default_netlist(a.cell)
    rep = run(a.cell, lib_path, netlist, a.jobs)
    res = ROOT / "build" / "results"
    res.mkdir(parents=True, exist_ok=True)
    (res / f"indep_{a.cell}.json").write_text(json.dumps(rep, indent=1) + "\n")
    for c in rep["checks"]:
        lv, sv = c["liberty"], c["simulated"]
        num = isinstance(lv, float)
        print(f"{'PASS' if c['pass'] else 'FAIL'} {c['name']}: " + (
            f"lib {lv:.6g} sim {sv:.6g} ({c['diff_pct']:+.2f} %, tol {c['tolerance']})" if num else f"{lv} / {sv}")
            + (f"  [tolerance does not catch: {', '.join(c['does_not_catch'])}]" if c["does_not_catch"] else ""))
    print(f"indep {a.cell}: {'PASS' if rep['pass'] else 'FAIL'} (netlist {netlist.name}, sim {rep['sim_wall_s']} s)")
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())

"""viewcheck: the committed Liberty and Verilog views must be what the flow regenerates.

1. Liberty: characterise again (full run, kuls.char.liberty_char) into build/viewcheck/<cell>/ and compare the
   regenerated file with the committed one, group by group and attribute by attribute:
   - structure: the same groups (kind and name) and attributes, in the same order; any missing or extra group or
     attribute, or a differing word/string, fails;
   - numbers: a time figure (ns: the values of cell_rise / cell_fall / rise_transition / fall_transition, every
     index_1 of a table or template whose variable_1 is an input transition, max_transition and
     default_max_transition) passes if |new - committed| <= max(1 % of |committed|, 0.5 ps);
     every other figure (capacitance, energy, leakage, voltage, area, loads, ...) passes if
     |new - committed| <= 1 % of |committed| (so a committed 0 must come back 0).
   Comments are not compared (they name the netlist file, nothing else).
2. OpenSTA (`sta`) reads the committed and the regenerated Liberty: any line with "Warning" or "Error" fails.
3. Verilog: kuls.views.verilog run on the committed Liberty must give the committed Verilog, byte for byte, and
   the committed model must do what the transistor netlist does (kuls.signoff.vfunc: ngspice against Icarus
   Verilog at A = 0, 1, 0, 1, with and without USE_POWER_PINS).

A row cell (its committed Liberty's cell is_filler_cell or is_tap_cell): 1. regenerates through kuls.char.row_char
(extraction, DC operating point) from build/<cell>/<cell>.gds, compared by the same rules (a committed 0 must come
back 0); 2. as above; 3. the Verilog regenerated as above, and its model elaborated by kuls.signoff.vfunc.check_row
(no function: the pg pins its only ports).

    python -m kuls.signoff.viewcheck --cell kuls_tscwls_x1 [--jobs 2] [--no-regen --regen-lib FILE]
Exit 0 when everything passes; the report goes to build/results/viewcheck_<cell>.json.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from kuls.views import liberty

ROOT = Path(__file__).resolve().parents[2]
REL_TOL = 0.01
TIME_ABS_NS = 0.0005
TIME_ATTRS = {"max_transition", "default_max_transition", "min_transition"}
TRANSITION_VARS = {"input_net_transition", "input_transition_time"}


def _num(s: str):
    try:
        v = float(s)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def _within(a: float, b: float, is_time: bool) -> bool:
    tol = REL_TOL * abs(a)
    if is_time:
        tol = max(tol, TIME_ABS_NS)
    return abs(b - a) <= tol * (1 + 1e-12) + 1e-300


def _templates(lib: liberty.Group) -> dict:
    res = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.groups(kind):
            res[g.args[0] if g.args else ""] = g.attr("variable_1")
    return res


def _cmp_value(path: str, ref: str, new: str, is_time: bool, problems: list[str]) -> None:
    """Compare two attribute strings (a number list, a number, or words)."""
    rt = ref.replace(",", " ").split()
    nt = new.replace(",", " ").split()
    if len(rt) != len(nt):
        problems.append(f"{path}: {len(rt)} items committed, {len(nt)} regenerated ({ref!r} / {new!r})")
        return
    for k, (a, b) in enumerate(zip(rt, nt)):
        x, y = _num(a), _num(b)
        if x is None or y is None:
            if a != b:
                problems.append(f"{path}: {a!r} committed, {b!r} regenerated")
            continue
        if not _within(x, y, is_time):
            unit = " (time rule: 1 % or 0.5 ps)" if is_time else " (1 % rule)"
            problems.append(f"{path}[{k}]: {x:g} committed, {y:g} regenerated{unit}")


def compare(ref_text: str, new_text: str) -> list[str]:
    """Problems (empty list = equal within the rules of the module doc) between two Liberty texts."""
    ref, new = liberty.parse(ref_text), liberty.parse(new_text)
    tmpl = _templates(ref)
    problems: list[str] = []

    def walk(a: liberty.Group, b: liberty.Group, path: str, table_time: bool, idx1_time: bool):
        if a.kind != b.kind or a.args != b.args:
            problems.append(f"{path}: group {a.kind}({', '.join(a.args)}) committed, "
                            f"{b.kind}({', '.join(b.args)}) regenerated")
            return
        ka = [(type(x).__name__, x.kind if isinstance(x, liberty.Group) else x.name) for x in a.items]
        kb = [(type(x).__name__, x.kind if isinstance(x, liberty.Group) else x.name) for x in b.items]
        if ka != kb:
            missing = [f"{k[1]}" for k in ka if k not in kb]
            extra = [f"{k[1]}" for k in kb if k not in ka]
            problems.append(f"{path}: contents differ (missing {missing or '-'}, extra {extra or '-'}"
                            f"{', order' if not missing and not extra else ''})")
            return
        for x, y in zip(a.items, b.items):
            if isinstance(x, liberty.Group):
                sub = f"{path}/{x.kind}({', '.join(x.args)})"
                tags = [f"{k}={x.attr(k)}" for k in ("when", "related_pg_pin", "related_pin") if x.attr(k)]
                if tags:
                    sub += "[" + ",".join(tags) + "]"
                t_time = x.kind in liberty.TIMING_TABLES
                i_time = False
                if x.args and x.args[0] in tmpl:
                    i_time = tmpl[x.args[0]] in TRANSITION_VARS
                if x.kind in ("lu_table_template", "power_lut_template"):
                    i_time = x.attr("variable_1") in TRANSITION_VARS
                walk(x, y, sub, t_time, i_time)
                continue
            sub = f"{path}/{x.name}"
            if x.complex != y.complex:
                problems.append(f"{sub}: simple/complex attribute form differs")
                continue
            is_time = (x.name in TIME_ATTRS or (x.name == "values" and table_time)
                       or (x.name == "index_1" and idx1_time))
            if x.complex:
                if len(x.value) != len(y.value):
                    problems.append(f"{sub}: {len(x.value)} arguments committed, {len(y.value)} regenerated")
                    continue
                for k, (p, q) in enumerate(zip(x.value, y.value)):
                    _cmp_value(f"{sub}#{k}", p, q, is_time, problems)
            else:
                _cmp_value(sub, x.value, y.value, is_time, problems)

    walk(ref, new, f"library({', '.join(ref.args)})", False, False)
    return problems


def sta_read(lib_path: Path, timeout: float = 120.0) -> list[str]:
    """Lines with Warning/Error when OpenSTA reads the file (plus a note if sta itself failed)."""
    exe = shutil.which("sta")
    if not exe:
        return ["sta (OpenSTA) not found on PATH"]
    script = f"read_liberty {lib_path.resolve()}\nputs KULS_STA_READ_DONE\nexit\n"
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit"], input=script, text=True, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, timeout=timeout)
    bad = [ln for ln in p.stdout.splitlines() if "warning" in ln.lower() or "error" in ln.lower()]
    if "KULS_STA_READ_DONE" not in p.stdout:
        bad.append(f"sta did not finish reading (rc={p.returncode})")
    return bad


def committed_paths(cell: str) -> dict:
    from kuls.char.liberty_char import CORNER

    name = liberty.library_name(cell, CORNER["corner"], CORNER["vdd"], CORNER["vddl"], CORNER["temp"])
    d = ROOT / "cells" / cell
    return {"lib": d / f"{name}.lib", "v": d / f"{cell}.v", "name": name}


def main(argv=None) -> int:
    from kuls.views import verilog

    ap = argparse.ArgumentParser(description="regenerate the Liberty/Verilog views and compare with the committed ones")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--regen-lib", type=Path, help="compare this Liberty instead of characterising again")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    paths = committed_paths(a.cell)
    report: dict = {"cell": a.cell, "committed_lib": str(paths["lib"].relative_to(ROOT)), "checks": {}}
    ok = True
    if not paths["lib"].is_file():
        print(f"FAIL: committed Liberty {paths['lib']} missing")
        return 1
    t0 = time.monotonic()
    committed_cell = liberty.find_cell(liberty.read(paths["lib"]), a.cell)
    row = "true" in (committed_cell.attr("is_filler_cell"), committed_cell.attr("is_tap_cell"))
    if a.regen_lib:
        regen = a.regen_lib
        report["regenerated_from"] = str(regen)
    elif row:
        from kuls.char import row_char

        out = a.out or ROOT / "build" / "viewcheck" / a.cell
        if out.exists():
            shutil.rmtree(out)
        data = row_char.characterise(a.cell, ROOT / "build" / a.cell / f"{a.cell}.gds", out)
        regen = out / f"{paths['name']}.lib"
        regen.write_text(liberty.write_liberty(data))
        report["regenerated_from"] = f"kuls.char.row_char on build/{a.cell}/{a.cell}.gds, {data['wall_s']} s"
    else:
        from kuls.char import liberty_char as lc

        out = a.out or ROOT / "build" / "viewcheck" / a.cell
        if out.exists():
            shutil.rmtree(out)
        netlist = a.netlist or lc.default_netlist(a.cell)
        data = lc.characterise(a.cell, netlist, out, jobs=a.jobs)
        regen = out / f"{paths['name']}.lib"
        regen.write_text(liberty.write_liberty(data))
        report["regenerated_from"] = f"full characterisation of {netlist.name}, {a.jobs} jobs, {data['wall_s']} s"
    diffs = compare(paths["lib"].read_text(), regen.read_text())
    report["checks"]["liberty_compare"] = {"pass": not diffs, "problems": diffs[:200]}
    ok &= not diffs
    for tag, p in (("sta_committed", paths["lib"]), ("sta_regenerated", regen)):
        bad = sta_read(p)
        report["checks"][tag] = {"pass": not bad, "lines": bad[:50]}
        ok &= not bad
    if paths["v"].is_file():
        want = verilog.write_verilog(paths["lib"].read_text(), paths["lib"].name, a.cell)
        same = want == paths["v"].read_text()
        report["checks"]["verilog_regenerated"] = {"pass": same}
    else:
        same = False
        report["checks"]["verilog_regenerated"] = {"pass": False, "problems": [f"{paths['v']} missing"]}
    ok &= same
    # the regeneration runs the same writer: the model's function is checked against the netlist as well
    if paths["v"].is_file() and row:
        from kuls.signoff import vfunc

        vf = vfunc.check_row(a.cell, paths["v"], [g.args[0] for g in committed_cell.groups("pg_pin")],
                             ROOT / "build" / "viewcheck" / a.cell / "vfunc")
        report["checks"]["verilog_function"] = vf
        ok &= vf["pass"]
    elif paths["v"].is_file():
        from kuls.signoff import vfunc

        vf = vfunc.check(a.cell, paths["v"], a.netlist)
        report["checks"]["verilog_function"] = vf
        ok &= vf["pass"]
    report["pass"] = bool(ok)
    report["runtime_s"] = round(time.monotonic() - t0, 1)
    res = ROOT / "build" / "results"
    res.mkdir(parents=True, exist_ok=True)
    (res / f"viewcheck_{a.cell}.json").write_text(json.dumps(report, indent=1) + "\n")
    for k, v in report["checks"].items():
        print(f"{'PASS' if v['pass'] else 'FAIL'} {k}")
        for ln in (v.get("problems") or v.get("lines") or [])[:20]:
            print("    ", ln)
    print(f"viewcheck {a.cell}: {'PASS' if ok else 'FAIL'} ({report['runtime_s']} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

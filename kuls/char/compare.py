"""TSCWLS x1 against the paper's reference WLS x1: the same bench, in the same run, on both extracted netlists.

    build/venv/bin/python -m kuls.char.compare --jobs 2            # run, write the committed result and report
    build/venv/bin/python -m kuls.char.compare --jobs 2 --check    # CI: run again, compare, write nothing committed
    build/venv/bin/python -m kuls.char.compare --from-json         # rewrite the report from the committed result
    build/venv/bin/python -m kuls.char.compare --refresh-vmin      # re-read the committed vmin files (no simulation)

Bench: kuls.char.bench (paper, Sec. 3: 1 MHz, 10 ns edges, 100 fF, VDD 1.2 V), mos_tt 27 C, at VDDL = POINTS
(0.30, 0.40, 0.60 V); the transient and the static (long holds) runs of kuls.char.bench.run_bench for each cell
and point, at most --jobs ngspice runs at a time (one thread each), each run in build/compare/<cell>/<point>/.
Figures per cell and point: delay_s (mean of rise and fall), energy_j (energy per transition), static_w, edp_js
(delay x energy), duty, and the judge's verdict. The EDP ratio of a point is CELL's edp_js / REFERENCE's edp_js
(below 1: TSCWLS is better; the paper's figure for it is quoted from the reference file, PAPER_QUOTE); null when
either cell did not convert there.

The lowest converting VDDL of each cell is NOT simulated here: it is read from the committed
reports/results/vmin_<cell>.json (schema kuls.vmin/2, `make vmin`), cases tt_27C, ss_27C and the paper's worst
corner sf_m25C_vddl-10pc_vdd+10pc; a cell without that file is "not measured yet".

Output: the committed reports/results/compare.json (schema kuls.compare/1, below) and reports/compare.md, which is
written from compare.json alone (kuls/signoff/figcheck.py traces each of its numbers to compare.json, the vmin
files and the reference file). --check re-runs the benches into build/results/compare.json and fails when a
checked figure (CHECKED, and the ratio) differs from the committed one by more than CHECK_RELTOL of the committed
value, when a verdict differs, when the committed vmin section or quote is not what the committed vmin files and
the reference file give now, or when reports/compare.md is not the report of the committed result.

kuls.compare/1:
  schema, cell (kuls_tscwls_x1), reference (kuls_wls_x1), netlist_kind (pex), netlists {cell: path},
  setup (kuls.char.bench.BenchSetup without vddl), check_reltol,
  points {vddl_0p30: {vddl_v, cells {<cell>: {figures {...}, judge {pass, reasons}}}, edp_ratio}, ...},
  vmin_columns {tt, ss, worst: case}, vmin_cases {case: {corner, temp_c, vdd_v, vddl_factor}} (kuls.char.vmin.CASES),
  vmin {<cell>: {file, measured, cases {case: {lowest_vddl_nominal_v, lowest_vddl_applied_v, spot_check_pass}}}},
  paper {dir, file, sha256, lines [first, last], text [the lines as they stand]}
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

from kuls.char import bench, spice, vmin

ROOT = Path(__file__).resolve().parents[2]
SCHEMA = "kuls.compare/1"
CELL = "kuls_tscwls_x1"
REFERENCE = "kuls_wls_x1"
CELLS = (CELL, REFERENCE)
POINTS = (0.30, 0.40, 0.60)
CORNER = "mos_tt"
RESULT = Path("reports/results/compare.json")
REPORT = Path("reports/compare.md")
# the report's lowest-VDDL columns: the three cases of kuls.char.vmin; "worst" is the paper's worst PVT corner
VMIN_COLUMNS = {"tt": "tt_27C", "ss": "ss_27C", "worst": "sf_m25C_vddl-10pc_vdd+10pc"}
VMIN_CASES = tuple(VMIN_COLUMNS.values())
VMIN_KEYS = ("lowest_vddl_nominal_v", "lowest_vddl_applied_v", "spot_check_pass")
NOT_MEASURED = "not measured yet"
# --check: the same netlists and decks give the same figures on one machine; another CPU's floating point moves
# them in the 10th digit, a changed cell or bench by far more (kuls.char.bench.CHECK_RELTOL, the same reasoning)
CHECK_RELTOL = 1e-3
CHECKED = ("delay_s", "delay_rise_s", "delay_fall_s", "energy_j", "static_w", "edp_js", "duty")
# the paper's ratio: the reference file (INDEX.md of the directory lists it with its SHA-256), the lines quoted
REFERENCE_DIR = Path(os.environ.get("KULS_REFERENCE", "/work/shared/reference"))
PAPER_QUOTE = {"file": "000_55609e4b94bb0ee3.txt", "sha256_prefix": "e2f06cd5038b0743", "lines": (271, 273)}


class CompareError(RuntimeError):
    pass


def point_key(vddl: float) -> str:
    """0.3 -> vddl_0p30"""
    return "vddl_" + f"{vddl:.2f}".replace(".", "p")


def edp_ratio(edp_cell: float | None, edp_ref: float | None) -> float | None:
    """CELL's EDP over REFERENCE's (below 1: CELL better); None when either is missing."""
    if edp_cell is None or edp_ref is None or edp_ref <= 0:
        return None
    return edp_cell / edp_ref


# ---------------------------------------------------------------- inputs that are read, not simulated

def read_vmin(root: Path, cell: str) -> dict:
    """The committed lowest-VDDL figures of a cell, or {measured: false} when its file is missing."""
    rel = f"reports/results/vmin_{cell}.json"
    path = root / rel
    if not path.is_file():
        return {"file": rel, "measured": False}
    data = json.loads(path.read_text())
    if data.get("schema") != vmin.SCHEMA or data.get("cell") != cell:
        raise CompareError(f"{rel}: schema {data.get('schema')!r} cell {data.get('cell')!r}, "
                           f"expected {vmin.SCHEMA!r} {cell!r}")
    cases = {}
    for name in VMIN_CASES:
        c = data.get("cases", {}).get(name)
        if c is None:
            raise CompareError(f"{rel}: no case {name}")
        cases[name] = {k: c[k] for k in VMIN_KEYS}
    return {"file": rel, "measured": True, "netlist_kind": data.get("netlist_kind"),
            "resolution_v": data.get("resolution_v"), "cases": cases}


def vmin_cases() -> dict:
    return {n: {"corner": vmin.CASES[n].corner, "temp_c": vmin.CASES[n].temp_c, "vdd_v": vmin.CASES[n].vdd,
                "vddl_factor": vmin.CASES[n].vddl_factor} for n in VMIN_CASES}


def read_paper(ref_dir: Path = REFERENCE_DIR) -> dict:
    """The paper's lines on the normalised EDP at its design target, as they stand in the reference file."""
    path = ref_dir / PAPER_QUOTE["file"]
    if not path.is_file():
        raise CompareError(f"reference file {path} missing")
    raw = path.read_bytes()
    sha = hashlib.sha256(raw).hexdigest()
    if not sha.startswith(PAPER_QUOTE["sha256_prefix"]):
        raise CompareError(f"{path}: SHA-256 {sha[:16]} is not the indexed {PAPER_QUOTE['sha256_prefix']}: "
                           f"the quoted line numbers would not hold")
    a, b = PAPER_QUOTE["lines"]
    lines = raw.decode("utf-8").splitlines()
    return {"dir": str(ref_dir), "file": PAPER_QUOTE["file"], "sha256": sha, "lines": [a, b],
            "text": lines[a - 1:b]}


# ---------------------------------------------------------------- simulation

def run_point(netlist: Path, cell: str, s: bench.BenchSetup, run_dir: Path) -> dict:
    """The bench (transient + static) at one VDDL -> its figures (the seam the tests replace)."""
    return bench.run_bench(netlist, cell, s, run_dir, static=True)["figures"]


def base_setup() -> bench.BenchSetup:
    return bench.BenchSetup(corner=CORNER, max_step_s=bench.FIGURE_MAX_STEP_S)   # the bench's figure step


def simulate(netlists: dict[str, Path], build: Path, jobs: int, log=print) -> dict:
    """Every (cell, point) on the same bench; {point key: {cell: {figures, judge}}}."""
    s0 = base_setup()
    todo = [(c, v) for v in POINTS for c in CELLS]

    def one(cv):
        c, v = cv
        s = replace(s0, vddl=v)
        f = run_point(netlists[c], c, s, build / "compare" / c / point_key(v))
        verdict = bench.judge(f)
        log(f"compare {c} VDDL {v:.2f} V: {'PASS' if verdict.ok else 'FAIL'}  {bench._fmt(f)}")
        return cv, {"figures": f, "judge": {"pass": verdict.ok, "reasons": verdict.reasons}}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        done = dict(ex.map(one, todo))
    return {point_key(v): {c: done[(c, v)] for c in CELLS} for v in POINTS}


def _short(f: dict) -> dict:
    return {k: v for k, v in f.items() if not (isinstance(v, (list, tuple)) and len(v) > 4)}


def assemble(runs: dict, netlists: dict[str, Path], root: Path = ROOT, paper: dict | None = None) -> dict:
    points = {}
    for v in POINTS:
        k = point_key(v)
        cells = {c: {"figures": _short(runs[k][c]["figures"]), "judge": runs[k][c]["judge"]} for c in CELLS}
        points[k] = {"vddl_v": v, "cells": cells,
                     "edp_ratio": edp_ratio(cells[CELL]["figures"].get("edp_js"),
                                            cells[REFERENCE]["figures"].get("edp_js"))}
    nl = {}
    for c, p in netlists.items():
        try:
            nl[c] = str(Path(p).resolve().relative_to(root))
        except ValueError:
            nl[c] = str(p)
    setup = {k: v for k, v in asdict(base_setup()).items() if k != "vddl"}
    return {"schema": SCHEMA, "cell": CELL, "reference": REFERENCE, "netlist_kind": "pex", "netlists": nl,
            "setup": setup, "check_reltol": CHECK_RELTOL, "points": points, "vmin_columns": dict(VMIN_COLUMNS),
            "vmin_cases": vmin_cases(),
            "vmin": {c: read_vmin(root, c) for c in CELLS}, "paper": paper if paper is not None else read_paper()}


# ---------------------------------------------------------------- check

def check_against(committed: dict, fresh: dict, reltol: float | None = None) -> list[str]:
    """Differences between the committed kuls.compare/1 result and a fresh one ([] = agree): a CHECKED figure or
    a ratio off by more than reltol (default: the committed check_reltol) x |committed value|, a verdict, the
    setup, the vmin section or the quote not equal."""
    tol = committed.get("check_reltol") if reltol is None else reltol
    if not isinstance(tol, (int, float)) or tol <= 0:
        return [f"committed check_reltol {tol!r} is not a positive number"]
    out = []
    for k in ("schema", "cell", "reference", "netlist_kind", "setup", "vmin_columns", "vmin_cases", "vmin", "paper"):
        if committed.get(k) != fresh.get(k):
            out.append(f"{k}: committed {committed.get(k)!r}, fresh {fresh.get(k)!r}")

    def num(what, a, b):
        if a is None or b is None:
            if a is not b:
                out.append(f"{what}: committed {a}, fresh {b}")
        elif abs(a - b) > tol * abs(a):
            out.append(f"{what}: committed {a:.6g}, fresh {b:.6g} (differ by {abs(a - b) / abs(a):.3g} "
                       f"relative > {tol:g})")

    cp, fp = committed.get("points", {}), fresh.get("points", {})
    if sorted(cp) != sorted(fp):
        out.append(f"points: committed {sorted(cp)}, fresh {sorted(fp)}")
    for k in sorted(set(cp) & set(fp)):
        num(f"{k}.edp_ratio", cp[k].get("edp_ratio"), fp[k].get("edp_ratio"))
        for c in CELLS:
            a, b = cp[k].get("cells", {}).get(c), fp[k].get("cells", {}).get(c)
            if a is None or b is None:
                out.append(f"{k}.{c}: missing from the {'committed' if a is None else 'fresh'} result")
                continue
            for f in CHECKED:
                num(f"{k}.{c}.{f}", a["figures"].get(f), b["figures"].get(f))
            if a["figures"].get("x_edges") != b["figures"].get("x_edges"):
                out.append(f"{k}.{c}.x_edges: committed {a['figures'].get('x_edges')}, "
                           f"fresh {b['figures'].get('x_edges')}")
            if a["judge"].get("pass") != b["judge"].get("pass"):
                out.append(f"{k}.{c}.judge: committed {a['judge']}, fresh {b['judge']}")
    return out


# ---------------------------------------------------------------- the report (from compare.json only)

def _f(v, scale: float, digits: int) -> str:
    return "-" if v is None else f"{v * scale:.{digits}f}"


def _vmin_cell(entry: dict, case: str) -> str:
    if not entry.get("measured"):
        return NOT_MEASURED
    c = entry["cases"][case]
    if c["lowest_vddl_nominal_v"] is None:
        return "none: did not convert at the top of the range"
    s = f"{c['lowest_vddl_nominal_v']:.3f}"
    if c["lowest_vddl_applied_v"] != c["lowest_vddl_nominal_v"]:
        s += f" (applied {c['lowest_vddl_applied_v']:.3f})"
    if not c["spot_check_pass"]:
        s += " (spot check failed)"
    return s


def render(d: dict) -> str:
    s, cell, ref = d["setup"], d["cell"], d["reference"]
    out = [f"# {cell} against {ref}", "",
           f"Generated by `make compare` (kuls/char/compare.py) from `{RESULT}` alone; `make figcheck` traces every "
           "number below to that file, the vmin files it names and the reference file.", "",
           f"Both cells on the same bench in the same run, extracted netlists ({d['netlist_kind']}): "
           f"{s['corner']}, {s['temp_c']:g} °C, VDD {s['vdd']:g} V, A {s['freq_hz'] / 1e6:g} MHz with "
           f"{s['edge_s'] * 1e9:g} ns edges, {s['cload_f'] * 1e15:g} fF load. Energy per transition: both supplies, "
           f"mean of the two output edges; static: mean of the two input levels after {s['hold_s'] * 1e3:g} ms holds; "
           f"EDP = delay × energy per transition. Ratio = EDP of {cell} / EDP of {ref} (below one: {cell} is better). "
           "Targets on the ratio and on the lowest VDDL are in docs/targets.yaml; a figure not met is a row of "
           "docs/pending.yaml."]
    for k, p in d["points"].items():
        out += ["", f"## VDDL {p['vddl_v']:.2f} V", "",
                "| cell | delay ns (rise / fall) | E/transition fJ | static nW | EDP fJ·ns | duty | converts |",
                "|---|---|---|---|---|---|---|"]
        for c in (cell, ref):
            f, ok = p["cells"][c]["figures"], p["cells"][c]["judge"]["pass"]
            out.append(f"| {c} | {_f(f.get('delay_s'), 1e9, 2)} ({_f(f.get('delay_rise_s'), 1e9, 2)} / "
                       f"{_f(f.get('delay_fall_s'), 1e9, 2)}) | {_f(f.get('energy_j'), 1e15, 1)} | "
                       f"{_f(f.get('static_w'), 1e9, 3)} | {_f(f.get('edp_js'), 1e24, 1)} | "
                       f"{_f(f.get('duty'), 1, 3)} | {'yes' if ok else 'NO'} |")
        out += ["", f"EDP ratio {cell} / {ref}: {_f(p['edp_ratio'], 1, 3)}"]
    cols, vc = d["vmin_columns"], d["vmin_cases"]
    tt, ss, wc = (vc[cols[k]] for k in ("tt", "ss", "worst"))
    out += ["", "## Lowest converting VDDL (nominal, V)", "",
            f"Read from each cell's committed `make vmin` result, not simulated here. tt: {tt['corner']}, "
            f"{tt['temp_c']:g} °C, VDD {tt['vdd_v']:g} V; ss: {ss['corner']}, {ss['temp_c']:g} °C, VDD "
            f"{ss['vdd_v']:g} V; worst (the paper's worst corner): {wc['corner']}, {wc['temp_c']:g} °C, VDD "
            f"{wc['vdd_v']:g} V, VDDL applied = nominal × {wc['vddl_factor']:g}.", "",
            "| cell | " + " | ".join(cols) + " | from |", "|---|" + "---|" * len(cols) + "---|"]
    for c in (cell, ref):
        e = d["vmin"][c]
        src = f"`{e['file']}`" + ("" if e["measured"] else " (missing)")
        out.append(f"| {c} | " + " | ".join(_vmin_cell(e, n) for n in cols.values()) + f" | {src} |")
    pq = d["paper"]
    out += ["", "## The paper's figure", "",
            f"The paper's normalised EDP of TSCWLS against WLS, quoted from lines {pq['lines'][0]}–{pq['lines'][1]} "
            f"of `{pq['file']}` ({pq['dir']}):", ""]
    out += [f"> {ln}" for ln in pq["text"]]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- command line

def _write(root: Path, d: dict, result: bool = True) -> None:
    if result:
        (root / RESULT).parent.mkdir(parents=True, exist_ok=True)
        (root / RESULT).write_text(json.dumps(d, indent=1) + "\n")
    (root / REPORT).write_text(render(d))
    print(f"-> {f'{RESULT}, ' if result else ''}{REPORT}")


def _summary(d: dict) -> None:
    for k, p in d["points"].items():
        print(f"compare {k}: EDP ratio {CELL} / {REFERENCE} = {_f(p['edp_ratio'], 1, 3)}")
    for c, e in d["vmin"].items():
        print(f"compare vmin {c}: " + ("; ".join(f"{n} {_vmin_cell(e, n)}" for n in VMIN_CASES)
                                      if e["measured"] else f"{NOT_MEASURED} ({e['file']} missing)"))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")),
                    help="ngspice runs at a time, one thread each (default NUM_CORES)")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--root", type=Path, default=ROOT, help="repository root (committed files)")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--check", action="store_true", help="run again and compare with the committed result "
                      f"(figures within {CHECK_RELTOL:g} relative); writes nothing committed (CI's gate)")
    mode.add_argument("--from-json", action="store_true", help="rewrite the report from the committed result")
    mode.add_argument("--refresh-vmin", action="store_true",
                      help="re-read the committed vmin files into the committed result and rewrite the report")
    args = ap.parse_args(argv)
    root, build = args.root, Path(args.build)
    try:
        if args.from_json or args.refresh_vmin:
            d = json.loads((root / RESULT).read_text())
            if args.refresh_vmin:
                d["vmin"] = {c: read_vmin(root, c) for c in CELLS}
            _write(root, d, result=args.refresh_vmin)
            _summary(d)
            return 0
        netlists = {}
        for c in CELLS:
            try:
                netlists[c] = spice.cell_netlist(build, c)
            except FileNotFoundError as e:
                raise CompareError(f"{e} (make cells pex CELLS=\"{' '.join(CELLS)}\")") from e
        committed = None
        if args.check:
            try:
                committed = json.loads((root / RESULT).read_text())
            except (OSError, ValueError) as e:
                raise CompareError(f"cannot read the committed {RESULT}: {e} (run `make compare`)") from e
        print(f"compare {CELL} vs {REFERENCE}: {len(POINTS)} VDDL points x {len(CELLS)} cells at {CORNER}, "
              f"{args.jobs} ngspice at a time", flush=True)
        d = assemble(simulate(netlists, build, args.jobs, log=lambda m: print(m, flush=True)), netlists, root)
    except (CompareError, spice.SpiceError, OSError, ValueError) as e:
        print(f"compare: {e}", file=sys.stderr)
        return 2
    out = build / "results" / "compare.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(d, indent=1) + "\n")
    _summary(d)
    if committed is None:
        _write(root, d)
        return 0
    why = check_against(committed, d)
    report = root / REPORT
    if not report.is_file() or report.read_text() != render(committed):
        why.append(f"{REPORT} is not the report of the committed {RESULT} (python -m kuls.char.compare --from-json)")
    for w in why:
        print(f"compare-check: {w}")
    print(f"compare-check: {'FAIL' if why else 'PASS'} against {RESULT} (relative tolerance "
          f"{committed.get('check_reltol')}) -> {out}")
    return 1 if why else 0


if __name__ == "__main__":
    sys.exit(main())

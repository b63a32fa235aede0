"""Lowest converting VDDL of a level shifter: bisection to a fixed resolution, then a spot check above it.

    build/venv/bin/python -m kuls.char.vmin --cell kuls_tscwls_x1 [--netlist N --kind schematic] [--jobs 2]
        [--report reports/results] [--check reports/results/vmin_<cell>.json] [--cases tt_27C ...]

"Converts" at a VDDL = the paper's bench transient (kuls.char.bench, 1 MHz, 100 fF, last of 3 periods) with
VDDL and A's high level at that VDDL passes kuls.char.bench.judge (duty 0.45..0.55, X within 10 % of each
rail, X follows A, exactly 2 X edges per period). No static run: conversion is a transient property.

Cases (CASES): tt_27C (mos_tt, 27 C, VDD 1.2 V), ss_27C (mos_ss, 27 C, VDD 1.2 V) and the paper's worst PVT
corner sf_m25C_vddl-10pc_vdd+10pc (mos_sf, -25 C, VDD 1.32 V, applied VDDL = nominal x 0.9). Every figure is
the NOMINAL VDDL; the applied one (nominal x factor) is reported beside it.

Procedure per case, by count (never by time), on the grid lo + k * resolution (default [0.10, 0.60] V, 5 mV:
k = 0..100):
 1. the top (0.60 V): if it fails, the case has no figure (null) and stops;
 2. the bottom (0.10 V): if it passes, the bisection point is 0.10 V ("converts at the bottom of the range");
 3. else bisection on k with fail at a, pass at b until b - a = 1 step: at most ceil(log2(100)) = 7 runs, so
    the boundary is known to one grid step (5 mV): it lies in (b - 5 mV, b];
 4. spot check: every multiple of SPOT_STEP (25 mV) above b, and the top, must convert (points already
    simulated by the bisection are reused, not re-run). 25 mV because (a) the bench's figures change smoothly
    with VDDL away from the boundary (the input pair works in sub-threshold, ~70..90 mV per decade of current,
    so 25 mV is about a third of a decade: a failure window narrower than that would be a window in which the
    pull-down/pull-up ratio moves by less than 2x), and (b) it costs at most 20 transients per case (0.10..0.60),
    about 10 from a figure near 0.35 V, which the CI time bound allows at NUM_CORES=2; the bisection's own
    points above b are checked too.
 5. if any simulated point at or above b fails, the figure is NOT b: it is the lowest VDDL above which every
    simulated point converts, found by a second bisection between the highest failing point f and the next
    passing point above it (at most 3 runs for a 25 mV gap), so it keeps the 5 mV resolution. The failing spot
    points are listed (spot_points with pass false and the judge's reasons) and spot_check_pass is false.

Cases run in parallel threads; at most --jobs ngspice runs at a time (default NUM_CORES), one thread each.
Output: build/results/vmin_<cell>[_<kind>].json (schema kuls.vmin-full/2: every point with its figures and
reasons) and, with --report DIR, the short DIR/vmin_<cell>.json (schema kuls.vmin/2, SUMMARY_KEYS below).
--check FILE re-runs the procedure and exits 1 if any case's fresh figure differs from FILE's by more than
FILE's resolution (or one is null and the other not, or the netlist kind / resolution differ).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

from kuls.char import bench, spice

ROOT = Path(__file__).resolve().parents[2]
SCHEMA = "kuls.vmin/2"
SCHEMA_FULL = "kuls.vmin-full/2"
LO_V, HI_V = 0.10, 0.60
RESOLUTION_V = 0.005
SPOT_STEP_V = 0.025
UV = 1_000_000  # every voltage of the procedure is an integer number of microvolts: exact comparisons


@dataclass(frozen=True)
class VminCase:
    corner: str
    temp_c: float
    vdd: float
    vddl_factor: float


CASES = {
    "tt_27C": VminCase("mos_tt", 27.0, 1.2, 1.0),
    "ss_27C": VminCase("mos_ss", 27.0, 1.2, 1.0),
    "sf_m25C_vddl-10pc_vdd+10pc": VminCase("mos_sf", -25.0, 1.32, 0.9),  # the paper's worst PVT corner
}
CASE_KEYS = ("corner", "temp_c", "vdd_v", "vddl_factor", "lowest_vddl_nominal_v", "lowest_vddl_applied_v",
             "spot_check_pass", "spot_points", "runs")
SUMMARY_KEYS = ("schema", "cell", "netlist_kind", "resolution_v", "cases")


def _uv(v: float) -> int:
    return int(round(v * UV))


def _v(uv: int) -> float:
    return round(uv / UV, 6)


# ---------------------------------------------------------------- the procedure (no simulator)

def find_vmin(evaluate: Callable[[float], dict], lo: float = LO_V, hi: float = HI_V,
              resolution: float = RESOLUTION_V, spot_step: float = SPOT_STEP_V,
              pmap: Callable[[Callable, Iterable], Iterable] = map,
              progress: Callable[[str], None] = lambda s: None) -> dict:
    """The procedure of the module doc on `evaluate(vddl_nominal_v) -> {"pass": bool, "reasons": [...], ...}`.

    pmap(f, xs) evaluates the spot points (may be parallel). Returns the case's figures (nominal volts):
    lowest_vddl_nominal_v (None if the top fails), bisection_vddl_nominal_v, spot_check_pass, spot_points,
    refined (whether a spot failure moved the figure), runs, bisection_runs, points (every evaluation)."""
    lo_uv, hi_uv, res_uv, spot_uv = _uv(lo), _uv(hi), _uv(resolution), _uv(spot_step)
    if res_uv <= 0 or hi_uv <= lo_uv or (hi_uv - lo_uv) % res_uv or spot_uv % res_uv:
        raise ValueError(f"range [{lo}, {hi}] must be a whole number of resolution steps ({resolution}) and the "
                         f"spot step ({spot_step}) a multiple of the resolution")
    n = (hi_uv - lo_uv) // res_uv
    volts = lambda k: _v(lo_uv + k * res_uv)  # noqa: E731
    pts: dict[int, dict] = {}
    lock = threading.Lock()

    def ev(k: int) -> bool:
        with lock:
            done = k in pts
        if not done:
            rec = dict(evaluate(volts(k)))
            rec["vddl_nominal_v"] = volts(k)
            with lock:
                pts[k] = rec
            progress(f"{volts(k):.3f} V nominal: {'PASS' if rec['pass'] else 'FAIL'}"
                     + ("" if rec["pass"] else f" ({'; '.join(rec.get('reasons') or [])})"))
        return pts[k]["pass"]

    def bisect(a: int, b: int) -> int:
        """a fails, b passes -> the lowest passing index once b - a == 1."""
        while b - a > 1:
            m = (a + b) // 2
            if ev(m):
                b = m
            else:
                a = m
        return b

    res = {"range_v": [lo, hi], "resolution_v": resolution, "spot_step_v": spot_step,
           "lowest_vddl_nominal_v": None, "bisection_vddl_nominal_v": None, "spot_check_pass": False,
           "spot_points": [], "refined": False, "note": ""}
    if not ev(n):
        res["note"] = f"does not convert at the top of the range ({hi} V nominal)"
        res["spot_points"] = [_spot(pts[n])]
    else:
        if ev(0):
            b = 0
            res["note"] = f"converts at the bottom of the range: lowest VDDL <= {lo} V nominal"
        else:
            b = bisect(0, n)
        res["bisection_runs"] = len(pts)
        res["bisection_vddl_nominal_v"] = volts(b)
        grid = sorted({k for k in range(b + 1, n + 1) if (lo_uv + k * res_uv) % spot_uv == 0} | {n})
        list(pmap(ev, [k for k in grid if k not in pts]))
        res["spot_points"] = [_spot(pts[k]) for k in grid]
        res["spot_check_pass"] = all(pts[k]["pass"] for k in grid)
        fig = b
        while True:  # one pass in practice: after it, every simulated point above the figure passes
            failing = [k for k in pts if k >= fig and not pts[k]["pass"]]
            if not failing:
                break
            f = max(failing)
            g = min(k for k in pts if k > f)  # exists: the top passed; passes, since f is the highest failure
            fig = bisect(f, g)
            res["refined"] = True
        res["lowest_vddl_nominal_v"] = volts(fig)
        if res["refined"]:
            bad = [p["vddl_nominal_v"] for p in res["spot_points"] if not p["pass"]]
            res["note"] = (f"spot check failed at {bad} V nominal above the bisection's {volts(b)} V: the figure "
                           f"is the lowest VDDL above which every simulated point converts")
        elif not res["note"]:
            res["note"] = "bisection point; every spot point above it converts"
    res["runs"] = len(pts)
    res["points"] = [pts[k] for k in sorted(pts)]
    return res


def verify_figure(evaluate: Callable[[float], dict], figure: float | None, lo: float = LO_V, hi: float = HI_V,
                  resolution: float = RESOLUTION_V, spot_step: float = SPOT_STEP_V,
                  pmap: Callable[[Callable, Iterable], Iterable] = map) -> dict:
    """CI's quick gate on a committed figure F, with the tolerance of `compare` (one resolution step), without
    the bisection: a fresh run's figure lies within F +- resolution exactly when F + resolution converts and
    F - 2 x resolution does not; and every spot point above (the grid of spot_step, and the top) must convert,
    as the procedure demands. F = null (no conversion at the top): the top must fail. Returns {"pass",
    "reasons", "points"}."""
    lo_uv, hi_uv, res_uv, spot_uv = _uv(lo), _uv(hi), _uv(resolution), _uv(spot_step)
    want: dict[int, bool] = {}
    if figure is None:
        want[hi_uv] = False
    else:
        f = _uv(figure)
        up = min(f + res_uv, hi_uv)
        want[up] = True
        if f - 2 * res_uv >= lo_uv:
            want[f - 2 * res_uv] = False
        for k in range(up + 1, hi_uv + 1):
            if (k - lo_uv) % spot_uv == 0 or k == hi_uv:
                want[k] = True
    volts = sorted(want)
    recs = list(pmap(lambda uv: dict(evaluate(_v(uv)), vddl_nominal_v=_v(uv)), volts))
    reasons = []
    for uv, r in zip(volts, recs):
        if r["pass"] != want[uv]:
            reasons.append(f"{_v(uv):.3f} V nominal: {'converts' if r['pass'] else 'fails'}, expected "
                           f"{'to convert' if want[uv] else 'to fail'}"
                           + ("" if r["pass"] else f" ({'; '.join(r.get('reasons') or [])})"))
    return {"pass": not reasons, "reasons": reasons, "points": recs}


def _spot(p: dict) -> dict:
    d = {"vddl_nominal_v": p["vddl_nominal_v"], "pass": p["pass"]}
    if not p["pass"]:
        d["reasons"] = list(p.get("reasons") or [])
    return d


def compare(committed: dict, fresh: dict) -> list[str]:
    """Problems between a committed kuls.vmin/2 summary and a fresh one ([] = agree): a case's figures differ by
    more than the committed resolution (compared in whole microvolts), a figure null on one side only, a missing
    case, or a different schema / cell / netlist kind / resolution."""
    why = []
    for k in ("schema", "cell", "netlist_kind", "resolution_v"):
        if committed.get(k) != fresh.get(k):
            why.append(f"{k}: committed {committed.get(k)!r}, fresh {fresh.get(k)!r}")
    res = committed.get("resolution_v")
    if not isinstance(res, (int, float)) or res <= 0:
        return why + [f"committed resolution_v {res!r} is not a positive number"]
    tol = _uv(res)
    for name in sorted(set(committed.get("cases", {})) | set(fresh.get("cases", {}))):
        c, f = committed.get("cases", {}).get(name), fresh.get("cases", {}).get(name)
        if c is None or f is None:
            why.append(f"{name}: case missing from the {'committed' if c is None else 'fresh'} result")
            continue
        a, b = c.get("lowest_vddl_nominal_v"), f.get("lowest_vddl_nominal_v")
        if a is None or b is None:
            if a is not b:
                why.append(f"{name}: lowest VDDL committed {a}, fresh {b}")
            continue
        if abs(_uv(a) - _uv(b)) > tol:
            why.append(f"{name}: lowest VDDL committed {a} V, fresh {b} V: differ by "
                       f"{abs(_uv(a) - _uv(b)) / 1000:.1f} mV > resolution {tol / 1000:.1f} mV")
    return why


# ---------------------------------------------------------------- simulation

def run_point(netlist: Path, cell: str, s: bench.BenchSetup, run_dir: Path) -> dict:
    """The bench transient at one VDDL -> its figures (the seam the tests replace)."""
    return bench.run_bench(netlist, cell, s, run_dir, static=False)["figures"]


def evaluate_point(netlist: Path, cell: str, case: VminCase, vnom: float, run_root: Path,
                   gate: threading.Semaphore | None = None) -> dict:
    s = bench.BenchSetup(corner=case.corner, temp_c=case.temp_c, vdd=case.vdd,
                         vddl=round(vnom * case.vddl_factor, 6))
    t = time.monotonic()
    with gate or threading.Semaphore(1):
        t_run = time.monotonic()
        try:
            f = run_point(netlist, cell, s, run_root / f"vddl_{vnom:.4f}")
            v = bench.judge(f)
            ok, why, paper, err = v.ok, v.reasons, bench.judge(f, edges=False).ok, False
        except spice.SpiceError as e:
            f, ok, paper, err = {}, False, False, True
            why = [f"simulation failed: {str(e).splitlines()[0]}"]
        t_end = time.monotonic()
    return {"vddl_applied_v": s.vddl, "pass": ok, "pass_paper_criterion": paper, "sim_error": err,
            "duty": f.get("duty"), "delay_s": f.get("delay_s"), "x_edges": f.get("x_edges"),
            "x_at_a_high_v": f.get("x_at_a_high_v"), "x_at_a_low_v": f.get("x_at_a_low_v"),
            "reasons": why, "runtime_s": round(t_end - t_run, 2), "wait_s": round(t_run - t, 2)}


def run_case(netlist: Path, cell: str, name: str, case: VminCase, run_root: Path, gate: threading.Semaphore,
             jobs: int, lo: float = LO_V, hi: float = HI_V, resolution: float = RESOLUTION_V,
             spot_step: float = SPOT_STEP_V, log: Callable[[str], None] = print) -> dict:
    t0 = time.monotonic()

    def progress(msg: str) -> None:
        log(f"vmin {cell} {name}: {msg} [{time.monotonic() - t0:.0f} s]")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        r = find_vmin(lambda v: evaluate_point(netlist, cell, case, v, run_root, gate), lo, hi, resolution,
                      spot_step, pmap=ex.map, progress=progress)
    fig = r["lowest_vddl_nominal_v"]
    out = {"corner": case.corner, "temp_c": case.temp_c, "vdd_v": case.vdd, "vddl_factor": case.vddl_factor,
           "lowest_vddl_nominal_v": fig,
           "lowest_vddl_applied_v": None if fig is None else round(fig * case.vddl_factor, 6)}
    out |= {k: v for k, v in r.items() if k != "lowest_vddl_nominal_v"}
    out["runtime_s"] = round(time.monotonic() - t0, 1)
    out["sim_runtime_s"] = round(sum(p["runtime_s"] for p in r["points"]), 1)
    return out


def summary(full: dict) -> dict:
    """The short committed form of a full result: SUMMARY_KEYS, and CASE_KEYS per case."""
    return {"schema": SCHEMA, "cell": full["cell"], "netlist_kind": full["netlist_kind"],
            "resolution_v": full["resolution_v"],
            "cases": {n: {k: c[k] for k in CASE_KEYS} for n, c in full["cases"].items()}}


def run_all(netlist: Path, cell: str, kind: str, build: Path, names: list[str], jobs: int,
            resolution: float = RESOLUTION_V, spot_step: float = SPOT_STEP_V) -> dict:
    gate = threading.Semaphore(max(1, jobs))
    lock = threading.Lock()

    def log(msg: str) -> None:
        with lock:
            print(msg, flush=True)

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(names)) as ex:
        futs = {n: ex.submit(run_case, netlist, cell, n, CASES[n],
                             build / cell / "char" / f"vmin_{kind}_{n}", gate, jobs, LO_V, HI_V, resolution,
                             spot_step, log) for n in names}
        cases = {n: f.result() for n, f in futs.items()}
    return {"schema": SCHEMA_FULL, "cell": cell, "netlist": str(netlist), "netlist_kind": kind,
            "resolution_v": resolution, "spot_step_v": spot_step, "range_v": [LO_V, HI_V], "jobs": jobs,
            "criterion": "bench transient judged by kuls.char.bench.judge (duty 0.45..0.55, X within 10 % of "
                         "each rail, X follows A, 2 X edges per period); pass_paper_criterion per point = the "
                         "same without the edge count",
            "runtime_s": round(time.monotonic() - t0, 1), "cases": cases}


def dumps(obj, _ind: str = "") -> str:
    """JSON with one line per list element (spot points), nested dicts indented by one space per level."""
    if isinstance(obj, dict) and obj:
        inner = _ind + " "
        return "{\n" + ",\n".join(f"{inner}{json.dumps(k)}: {dumps(v, inner)}" for k, v in obj.items()) \
            + f"\n{_ind}}}"
    if isinstance(obj, list) and obj and any(isinstance(x, (dict, list)) for x in obj):
        inner = _ind + " "
        return "[\n" + ",\n".join(inner + json.dumps(x) for x in obj) + f"\n{_ind}]"
    return json.dumps(obj)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="lowest converting VDDL: bisection + spot check (kuls.char.vmin)")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--netlist", help="default build/<cell>/pex/<cell>.pex.spice")
    ap.add_argument("--kind", default=None, help="pex or schematic (default: from the file name)")
    ap.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")),
                    help="ngspice runs at a time, one thread each (default NUM_CORES)")
    ap.add_argument("--resolution", type=float, default=RESOLUTION_V)
    ap.add_argument("--spot-step", type=float, default=SPOT_STEP_V)
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--report", help="also write the short summary DIR/vmin_<cell>.json (the committed one)")
    ap.add_argument("--check", help="compare with this committed summary; exit 1 when a figure moved")
    ap.add_argument("--verify", help="CI's quick gate on this committed summary: per case, the points that pin "
                    "its figure to within one resolution step and the spot points above it (verify_figure), "
                    "no bisection; exit 1 on a miss")
    args = ap.parse_args(argv)
    build = Path(args.build)
    try:
        netlist = spice.cell_netlist(build, args.cell, args.netlist)
    except FileNotFoundError as e:
        print(f"vmin: {e}", file=sys.stderr)
        return 2
    if args.verify:
        return verify_main(args, netlist)
    committed = None
    if args.check:
        try:
            committed = json.loads(Path(args.check).read_text())
        except (OSError, ValueError) as e:
            print(f"vmin-check: cannot read the committed result {args.check}: {e} (run `make vmin`)",
                  file=sys.stderr)
            return 1
    kind = args.kind or ("pex" if ".pex." in netlist.name else "schematic")
    names = [n for n in CASES if n in args.cases]
    steps = math.ceil(math.log2(round((HI_V - LO_V) / args.resolution)))
    print(f"vmin {args.cell} ({kind}): {len(names)} cases, [{LO_V}, {HI_V}] V in {args.resolution * 1e3:g} mV "
          f"steps (bisection <= {steps} runs + 2 ends), spot check every {args.spot_step * 1e3:g} mV, "
          f"{args.jobs} ngspice at a time", flush=True)
    full = run_all(netlist, args.cell, kind, build, names, args.jobs, args.resolution, args.spot_step)
    out = build / "results"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"vmin_{args.cell}{'' if kind == 'pex' else '_' + kind}.json"
    path.write_text(json.dumps(full, indent=1) + "\n")
    for n, c in full["cases"].items():
        print(f"vmin {args.cell} {n}: lowest VDDL nominal {c['lowest_vddl_nominal_v']} V (applied "
              f"{c['lowest_vddl_applied_v']} V), bisection {c['bisection_vddl_nominal_v']} V, spot check "
              f"{'PASS' if c['spot_check_pass'] else 'FAIL'}; {c['runs']} runs, {c['sim_runtime_s']} s of "
              f"simulation, {c['runtime_s']} s wall; {c['note']}")
    print(f"vmin {args.cell}: {full['runtime_s']} s wall -> {path}")
    summ = summary(full)
    if args.report:
        rp = Path(args.report) / f"vmin_{args.cell}.json"
        rp.parent.mkdir(parents=True, exist_ok=True)
        rp.write_text(dumps(summ) + "\n")
        print(f"-> {rp}")
    if all(p["sim_error"] for c in full["cases"].values() for p in c["points"]):
        print("vmin: every simulation failed (see the reasons above)", file=sys.stderr)
        return 2
    if committed is not None:
        why = compare(committed, summ)
        for w in why:
            print(f"vmin-check: {w}")
        print(f"vmin-check {args.cell}: {'FAIL' if why else 'PASS'} against {args.check}")
        return 1 if why else 0
    return 0


def verify_main(args, netlist: Path) -> int:
    try:
        committed = json.loads(Path(args.verify).read_text())
    except (OSError, ValueError) as e:
        print(f"vmin-check: cannot read the committed result {args.verify}: {e} (run `make vmin`)", file=sys.stderr)
        return 1
    kind = args.kind or ("pex" if ".pex." in netlist.name else "schematic")
    why = [f"{k}: committed {committed.get(k)!r}, this run {v!r}" for k, v in
           (("schema", SCHEMA), ("cell", args.cell), ("netlist_kind", kind), ("resolution_v", args.resolution))
           if committed.get(k) != v]
    gate = threading.Semaphore(max(1, args.jobs))
    run_root = Path(args.build) / args.cell / "vmin_verify"
    names = [n for n in CASES if n in args.cases]
    missing = [n for n in names if n not in committed.get("cases", {})]
    why += [f"{n}: case missing from the committed result" for n in missing]

    def one(name):
        case = CASES[name]
        fig = committed["cases"][name].get("lowest_vddl_nominal_v")
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
            return name, fig, verify_figure(lambda v: evaluate_point(netlist, args.cell, case, v, run_root / name, gate),
                                            fig, LO_V, HI_V, args.resolution, args.spot_step, pmap=ex.map)

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(names) or 1) as ex:
        for name, fig, r in ex.map(one, [n for n in names if n not in missing]):
            print(f"vmin-check {args.cell} {name}: committed {fig} V nominal, {len(r['points'])} runs: "
                  f"{'PASS' if r['pass'] else 'FAIL'}")
            why += [f"{name}: {w}" for w in r["reasons"]]
    for w in why:
        print(f"vmin-check: {w}")
    print(f"vmin-check {args.cell}: {'FAIL' if why else 'PASS'} against {args.verify} "
          f"({time.monotonic() - t0:.0f} s)")
    return 1 if why else 0


if __name__ == "__main__":
    sys.exit(main())

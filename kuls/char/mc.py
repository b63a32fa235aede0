"""Local-mismatch Monte Carlo of the paper's bench: conversion, delay and static power, fixed seeds, fixed count.

    build/venv/bin/python -m kuls.char.mc --cell kuls_tscwls_x1 --case tt_0p30 [--runs 200] [--seed 1]
        [--netlist N] [--jobs 2] [--report reports/results] [--gate]

Models: the kit's `.lib cornerMOSlv.lib mos_<corner>_mismatch` section = the corner's mean parameters plus
sg13g2_moslv_mismatch.lib / sg13g2_moslv_mod_mismatch.lib, whose device subckts draw per instance
    delvto ~ agauss(0, A_vt / sqrt(m*W*L[um^2]))   (nmos 3.9 mV um, pmos 2.2 mV um)
    factuo ~ agauss(1, A_u  / sqrt(m*W*L[um^2]))   (nmos 0.5 %,   pmos 0.33 %)
    w, l   ~ agauss(w|l, 4 nm | 2 nm)
(one sigma each): local (within-die) variation, as the paper's Monte Carlo.

Cases (CASES): tt_0p30 = mos_tt_mismatch, 27 C, VDD 1.2 V, VDDL 0.30 V, 200 samples by default;
sf_0p35 = mos_sf_mismatch, -25 C, VDD 1.32 V, nominal VDDL 0.35 V applied x 0.9 (0.315 V), 50 samples.

Sample i (0-based) uses `.option seed=<seed + i>` in BOTH of its decks: the bench's transient (kuls.char.bench
tran_deck) and its static deck (A held high 0.1 s, then low 0.1 s). The draw is made when ngspice expands the
netlist, in instance order, from that seed; the two decks differ only in the A source, so they draw the same
device instances. This is not assumed: each deck prints every PSP instance's delvto, factuo, w and l (`show n`)
and the sample fails ("mismatch draw differs between the decks") unless the two lists are identical and not all
delvto are zero (mismatch models active). `set rndseed` did NOT make the agauss draws repeatable here;
`.option seed` does. The sample's figures are those of both decks, judged by kuls.char.bench.judge (so X must
also sit within 10 % of each rail after the long holds).

Outputs: build/results/mc_<cell>_<case>[_gate].json (schema kuls.mc-full/2, one record per sample: seed, pass,
reasons, delays, duty, energy, static power per input level, the draw's hash, run times) and, with --report DIR,
the committed summary DIR/mc_<cell>_<case>.json (schema kuls.mc/2, SUMMARY_KEYS). Statistics: delay over the
converting samples; static power over every sample whose two decks ran (a non-converting sample still
dissipates); median and p95 by linear interpolation between order statistics (numpy's default, Hyndman-Fan
type 7). --gate (CI's `make mc-ci`): exit 1 unless every sample converts.
A progress line is printed every 10 samples.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from kuls.char import bench, spice

ROOT = Path(__file__).resolve().parents[2]
SCHEMA = "kuls.mc/2"
SCHEMA_FULL = "kuls.mc-full/2"
SUMMARY_KEYS = ("schema", "cell", "case", "runs", "seed", "converted", "static_w", "delay_s", "fail_seeds")
PROGRESS_EVERY = 10


@dataclass(frozen=True)
class McCase:
    corner: str          # a *_mismatch section of cornerMOSlv.lib
    temp_c: float
    vdd: float
    vddl_nominal: float
    vddl_factor: float   # applied VDDL = nominal x factor
    runs: int            # default sample count

    def setup(self) -> bench.BenchSetup:
        return bench.BenchSetup(corner=self.corner, temp_c=self.temp_c, vdd=self.vdd,
                                vddl=round(self.vddl_nominal * self.vddl_factor, 6))


CASES = {
    "tt_0p30": McCase("mos_tt_mismatch", 27.0, 1.2, 0.30, 1.0, 200),
    "sf_0p35": McCase("mos_sf_mismatch", -25.0, 1.32, 0.35, 0.9, 50),  # the paper's worst PVT corner
}

SHOW = "show n : delvto factuo w l\n"
_SHOW_ROW = re.compile(r"^\s*(device|delvto|factuo|w|l)\s+(\S.*)$")


def _seeded(deck: str, seed: int) -> str:
    """A bench deck with `.option seed` and the draw print (after the analysis, before .endc)."""
    if ".option method=gear\n" not in deck or ".endc\n" not in deck:
        raise ValueError("not a kuls.char.bench deck")
    return (deck.replace(".option method=gear\n", f".option method=gear\n.option seed={seed}\n", 1)
            .replace(".endc\n", SHOW + ".endc\n", 1))


def parse_draw(log: str) -> list[tuple[str, ...]]:
    """[(device, delvto, factuo, w, l), ...] (printed strings) from the `show n` blocks of an ngspice log."""
    out: list[tuple[str, ...]] = []
    block: dict[str, list[str]] = {}

    def flush():
        if block.get("device"):
            cols = [block.get(k, []) for k in ("device", "delvto", "factuo", "w", "l")]
            if len({len(c) for c in cols}) != 1:
                raise spice.SpiceError(f"unreadable `show` block: {block}")
            out.extend(zip(*cols))

    for line in log.splitlines():
        if "PSP103VA" in line:
            flush()
            block = {}
            continue
        m = _SHOW_ROW.match(line)
        if m and (block or m.group(1) == "device"):
            block[m.group(1)] = m.group(2).split()
        elif block and line.strip() and not line.lstrip().startswith("model"):
            flush()
            block = {}
    flush()
    return out


def _num(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:  # ngspice prints ????????? for a parameter the device does not have
        return None


def _draw_hash(draw: list[tuple[str, ...]]) -> str:
    return hashlib.sha1(json.dumps(draw).encode()).hexdigest()[:12]


def _run_deck(run_dir: Path, text: str) -> tuple[str, float]:
    t = time.monotonic()
    d = spice.prepare_run(run_dir)
    spice.write_deck(d, text)
    log = spice.run_ngspice(d)
    return log, time.monotonic() - t


def one_sample(netlist: Path, cell: str, s: bench.BenchSetup, seed: int, run_dir: Path,
               static: bool = True) -> dict:
    """One Monte Carlo sample: the bench transient (+ the static deck) with `.option seed=seed`, judged."""
    rec: dict = {"seed": seed}
    rt: dict = {}
    try:
        log, rt["tran"] = _run_deck(run_dir / "tran", _seeded(bench.tran_deck(netlist, cell, s), seed))
        f = bench.analyse_tran(spice.read_wrdata(run_dir / "tran" / "tran.txt"), s)
        draw = parse_draw(log)
        why = []
        if not draw:
            why.append("no mismatch draw printed (`show n` found no PSP instance)")
        elif all(_num(d[1]) in (0.0, None) for d in draw):
            why.append("every delvto is 0: the mismatch models are not active")
        if static:
            t_s = time.monotonic()
            log_s, rec["static_reltol"] = bench.run_static(
                run_dir / "static", lambda rt: _seeded(bench.static_deck(netlist, cell, s, rt), seed))
            rt["static"] = time.monotonic() - t_s
            f.update(bench.analyse_static(spice.read_wrdata(run_dir / "static" / "static.txt"), s))
            if parse_draw(log_s) != draw:
                why.append("mismatch draw differs between the transient and the static deck of this seed")
        v = bench.judge(f)
        rec.update({k: f.get(k) for k in ("delay_s", "delay_rise_s", "delay_fall_s", "duty", "x_edges",
                                          "energy_j", "static_w", "static_a_high_w", "static_a_low_w",
                                          "static_a_high_drift", "static_a_low_drift")})
        rec.update({"pass": v.ok and not why, "reasons": why + v.reasons, "draw": _draw_hash(draw),
                    "devices": len(draw)})
    except spice.SpiceError as e:
        rec.update({"pass": False, "reasons": [f"simulation failed: {str(e).splitlines()[0]}"]})
    rec["runtime_s"] = {k: round(v, 2) for k, v in rt.items()}
    return rec


# ---------------------------------------------------------------- statistics and the gate (no simulator)

def percentile(xs: list[float], q: float) -> float | None:
    """q-th percentile (0..100), linear interpolation between order statistics (numpy's default)."""
    if not xs:
        return None
    ys = sorted(xs)
    h = (len(ys) - 1) * q / 100.0
    i = math.floor(h)
    return ys[i] if i + 1 >= len(ys) else ys[i] + (h - i) * (ys[i + 1] - ys[i])


def static_stats(xs: list[float]) -> dict:
    return {"max": max(xs) if xs else None, "p95": percentile(xs, 95), "median": percentile(xs, 50)}


def delay_stats(xs: list[float]) -> dict:
    n = len(xs)
    mean = sum(xs) / n if n else None
    sigma = math.sqrt(sum((x - mean) ** 2 for x in xs) / (n - 1)) if n > 1 else (0.0 if n else None)
    return {"n": n, "mean": mean, "sigma": sigma, "min": min(xs) if xs else None, "median": percentile(xs, 50),
            "p95": percentile(xs, 95), "max": max(xs) if xs else None}


def summarise(cell: str, case: str, seed: int, recs: list[dict]) -> dict:
    """The committed summary (SUMMARY_KEYS) of a list of sample records."""
    ok = [r for r in recs if r["pass"]]
    return {"schema": SCHEMA, "cell": cell, "case": case, "runs": len(recs), "seed": seed, "converted": len(ok),
            "static_w": static_stats([r["static_w"] for r in recs if r.get("static_w") is not None]),
            "delay_s": delay_stats([r["delay_s"] for r in ok]),
            "fail_seeds": sorted(r["seed"] for r in recs if not r["pass"])}


def gate(summ: dict, runs: int) -> list[str]:
    """CI's Monte Carlo gate: [] iff the requested number of samples ran (at least one) and every one converted."""
    why = []
    if runs < 1 or summ["runs"] != runs:
        why.append(f"{summ['runs']} samples ran, {runs} requested (need >= 1, all of them)")
    if summ["converted"] != summ["runs"] or summ["fail_seeds"]:
        why.append(f"{summ['runs'] - summ['converted']} of {summ['runs']} samples do not convert: seeds "
                   f"{summ['fail_seeds']}")
    return why


# ---------------------------------------------------------------- runner

def run_mc(netlist: Path, cell: str, case: str, runs: int, seed: int, jobs: int, run_root: Path,
           log=print) -> tuple[list[dict], float]:
    c = CASES[case]
    s = c.setup()
    seeds = [seed + i for i in range(runs)]
    t0 = time.monotonic()
    recs: dict[int, dict] = {}
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(one_sample, netlist, cell, s, sd, run_root / f"seed_{sd}") for sd in seeds]
        for fut in as_completed(futs):
            r = fut.result()
            with lock:
                recs[r["seed"]] = r
                n = len(recs)
                if n % PROGRESS_EVERY == 0 or n == runs:
                    conv = sum(1 for x in recs.values() if x["pass"])
                    log(f"mc {cell} {case}: {n}/{runs} samples, {conv} converted, "
                        f"{time.monotonic() - t0:.0f} s", flush=True)
    return [recs[sd] for sd in seeds], time.monotonic() - t0


def _mean_rt(recs: list[dict], key: str) -> float | None:
    xs = [r["runtime_s"][key] for r in recs if key in r.get("runtime_s", {})]
    return round(sum(xs) / len(xs), 2) if xs else None


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="local-mismatch Monte Carlo of the paper's bench (kuls.char.mc)")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--netlist", help="default build/<cell>/pex/<cell>.pex.spice")
    ap.add_argument("--case", default="tt_0p30", choices=list(CASES))
    ap.add_argument("--runs", type=int, default=None, help="samples (default: the case's, tt_0p30 200, sf_0p35 50)")
    ap.add_argument("--seed", type=int, default=1, help="sample i uses .option seed=<seed + i>")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")),
                    help="samples at a time, one ngspice thread each (default NUM_CORES)")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--report", help="also write the short summary DIR/mc_<cell>_<case>.json (the committed one)")
    ap.add_argument("--gate", action="store_true", help="CI: exit 1 unless every sample converts")
    args = ap.parse_args(argv)
    runs = CASES[args.case].runs if args.runs is None else args.runs
    build = Path(args.build)
    try:
        netlist = spice.cell_netlist(build, args.cell, args.netlist)
    except FileNotFoundError as e:
        print(f"mc: {e}", file=sys.stderr)
        return 2
    c = CASES[args.case]
    s = c.setup()
    tag = "_gate" if args.gate else ""
    print(f"mc {args.cell} {args.case}: {runs} samples, seeds {args.seed}..{args.seed + runs - 1}, {c.corner} "
          f"{c.temp_c:g} C, VDD {c.vdd} V, VDDL {s.vddl} V applied ({c.vddl_nominal} nominal), "
          f"{args.jobs} at a time", flush=True)
    recs, wall = run_mc(netlist, args.cell, args.case, runs, args.seed, args.jobs,
                        build / args.cell / "char" / f"mc_{args.case}{tag}")
    summ = summarise(args.cell, args.case, args.seed, recs)
    full = {"schema": SCHEMA_FULL, "summary": summ, "netlist": str(netlist), "models": spice.lib_line(c.corner),
            "setup": {"vdd_v": s.vdd, "vddl_v": s.vddl, "vddl_nominal_v": c.vddl_nominal, "temp_c": s.temp_c,
                      "freq_hz": s.freq_hz, "cload_f": s.cload_f, "hold_s": s.hold_s},
            "stats_over": "delay_s: converting samples; static_w: every sample whose decks ran",
            "runtime_s": round(wall, 1), "jobs": args.jobs,
            "mean_runtime_s": {"tran": _mean_rt(recs, "tran"), "static": _mean_rt(recs, "static")},
            "samples": recs}
    out = build / "results"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"mc_{args.cell}_{args.case}{tag}.json"
    path.write_text(json.dumps(full, indent=1) + "\n")
    d, st = summ["delay_s"], summ["static_w"]
    ns = lambda x: "n/a" if x is None else f"{x * 1e9:.3f}"  # noqa: E731
    print(f"mc {args.cell} {args.case}: {summ['converted']}/{summ['runs']} converted; delay mean {ns(d['mean'])} "
          f"ns sigma {ns(d['sigma'])} ns max {ns(d['max'])} ns; static max {ns(st['max'])} nW p95 {ns(st['p95'])} "
          f"nW median {ns(st['median'])} nW; mean run time tran {full['mean_runtime_s']['tran']} s static "
          f"{full['mean_runtime_s']['static']} s; {wall:.0f} s wall -> {path}")
    for r in recs:
        if not r["pass"]:
            print(f"   seed {r['seed']}: {'; '.join(r['reasons'])}")
    if args.report:
        rp = Path(args.report) / f"mc_{args.cell}_{args.case}.json"
        rp.parent.mkdir(parents=True, exist_ok=True)
        rp.write_text(json.dumps(summ, indent=1) + "\n")
        print(f"-> {rp}")
    if args.gate:
        why = gate(summ, runs)
        for w in why:
            print(f"mc-ci: {w}")
        print(f"mc-ci {args.cell} {args.case}: {'FAIL' if why else 'PASS'}")
        return 1 if why else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Small Monte Carlo of the bench delay (local mismatch), fixed seeds, fixed count.

    build/venv/bin/python -m kuls.char.mc --cell kuls_tscwls_x1 [--netlist N] [--runs 20] [--seed 1]

Models: the kit's `.lib cornerMOSlv.lib mos_tt_mismatch` section = typical mean parameters plus
sg13g2_moslv_mismatch.lib / sg13g2_moslv_mod_mismatch.lib, whose device subckts draw per instance
    delvto ~ agauss(0, A_vt / sqrt(m*W*L[um^2]))   (nmos 3.9 mV um, pmos 2.2 mV um)
    factuo ~ agauss(1, A_u  / sqrt(m*W*L[um^2]))   (nmos 0.5 %,   pmos 0.33 %)
    w, l   ~ agauss(w|l, 4 nm | 2 nm)
(one sigma each). This is local (within-die) variation, as the paper's Monte Carlo. `--stat` takes
`mos_tt_stat` instead (global process spread from sg13g2_moslv_stat.lib, all devices moving together).

Run i uses `.option seed=<seed + i>` (ngspice's `set rndseed` did NOT make the agauss draws repeatable here;
`.option seed` does: the same seed gives the same delays). Each run is the bench's transient at VDDL 0.4 V,
VDD 1.2 V, 27 C, judged by kuls.char.bench.judge. Output build/results/mc_<cell>.json.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kuls.char import bench, spice

ROOT = Path(__file__).resolve().parents[2]


def one_run(netlist: Path, cell: str, s: bench.BenchSetup, seed: int, run_dir: Path) -> dict:
    t = time.monotonic()
    rec = {"seed": seed}
    try:
        d = spice.prepare_run(run_dir)
        deck = bench.tran_deck(netlist, cell, s).replace(".option method=gear\n",
                                                         f".option method=gear\n.option seed={seed}\n")
        spice.write_deck(d, deck)
        spice.run_ngspice(d)
        f = bench.analyse_tran(spice.read_wrdata(d / "tran.txt"), s)
        v = bench.judge(f)
        rec.update({k: f[k] for k in ("delay_s", "delay_rise_s", "delay_fall_s", "duty", "energy_j", "x_edges")})
        rec.update({"pass": v.ok, "reasons": v.reasons})
    except spice.SpiceError as e:
        rec.update({"pass": False, "reasons": [f"simulation failed: {str(e).splitlines()[0]}"]})
    rec["runtime_s"] = round(time.monotonic() - t, 2)
    return rec


def _stats(xs: list[float]) -> dict:
    n = len(xs)
    if n == 0:
        return {"n": 0, "mean": None, "sigma": None, "min": None, "max": None}
    mean = sum(xs) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in xs) / (n - 1)) if n > 1 else 0.0
    return {"n": n, "mean": mean, "sigma": sigma, "sigma_over_mean": sigma / mean if mean else None,
            "min": min(xs), "max": max(xs)}


def run_mc(netlist: Path, cell: str, runs: int = 20, seed: int = 1, corner: str = "mos_tt_mismatch",
           vddl: float = 0.4, jobs: int = 1, run_root: Path | None = None) -> dict:
    s = bench.BenchSetup(corner=corner, vddl=vddl)
    run_root = Path(run_root or ROOT / "build" / cell / "char" / "mc")
    t0 = time.monotonic()
    seeds = [seed + i for i in range(runs)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        recs = list(ex.map(lambda sd: one_run(netlist, cell, s, sd, run_root / f"seed_{sd}"), seeds))
    ok = [r for r in recs if r["pass"]]
    fails = [r for r in recs if not r["pass"]]
    return {
        "schema": "kuls.mc/1", "cell": cell, "netlist": str(netlist), "models": spice.lib_line(corner),
        "variation": "local mismatch (per device)" if "mismatch" in corner else "global process (stat)",
        "runs": runs, "seeds": [seeds[0], seeds[-1]], "setup": {"vdd_v": s.vdd, "vddl_v": s.vddl,
                                                                "temp_c": s.temp_c, "freq_hz": s.freq_hz,
                                                                "cload_f": s.cload_f},
        "delay_s": _stats([r["delay_s"] for r in ok]),
        "delay_rise_s": _stats([r["delay_rise_s"] for r in ok]),
        "delay_fall_s": _stats([r["delay_fall_s"] for r in ok]),
        "duty": _stats([r["duty"] for r in ok]),
        "fails": len(fails), "fail_seeds": [r["seed"] for r in fails],
        "stats_over": "passing runs only (a failing run has no meaningful delay)",
        "runtime_s": round(time.monotonic() - t0, 1), "per_run": recs,
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Monte Carlo of the bench delay (kit mismatch models)")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--netlist", help="default build/<cell>/pex/<cell>.pex.spice")
    ap.add_argument("--runs", type=int, default=20)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--vddl", type=float, default=0.4)
    ap.add_argument("--stat", action="store_true", help="global process spread (mos_tt_stat) instead of mismatch")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "1")),
                    help="parallel ngspice runs, one thread each (default NUM_CORES)")
    ap.add_argument("--build", default=str(ROOT / "build"))
    args = ap.parse_args(argv)
    build = Path(args.build)
    try:
        netlist = spice.cell_netlist(build, args.cell, args.netlist)
    except FileNotFoundError as e:
        print(f"mc: {e}", file=sys.stderr)
        return 2
    corner = "mos_tt_stat" if args.stat else "mos_tt_mismatch"
    r = run_mc(netlist, args.cell, args.runs, args.seed, corner, args.vddl, args.jobs,
               build / args.cell / "char" / ("mc_stat" if args.stat else "mc"))
    out = build / "results"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"mc_{args.cell}{'_stat' if args.stat else ''}.json"
    path.write_text(json.dumps(r, indent=1) + "\n")
    d = r["delay_s"]
    print(f"mc {args.cell} {corner}: {args.runs} runs, {r['fails']} fail; delay mean "
          f"{(d['mean'] or 0) * 1e9:.3f} ns sigma {(d['sigma'] or 0) * 1e9:.3f} ns "
          f"[{r['runtime_s']} s] -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

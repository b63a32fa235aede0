"""Drive strength of a higher-drive cell against its x1: the paper's bench with the load scaled by the drive.

    build/venv/bin/python -m kuls.char.drive --cell kuls_tscwls_x2 [--check]

The kit's _2 cells drive twice the load of their _1 in the same time; so a KULS xN must be no slower into N x
100 fF than its x1 into 100 fF. Both run here, in one call, on their extracted netlists
(build/<cell>/pex/<cell>.pex.spice), at mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V (the paper's bench otherwise):
the figure is ratio = delay(xN, N x 100 fF) / delay(x1, 100 fF), met when <= 1 (docs/targets.yaml).
Writes reports/results/drive_<cell>.json (schema kuls.drive/1; committed); --check re-runs and fails if a figure
differs from the committed one by more than kuls.char.bench.CHECK_RELTOL, writing nothing there (CI).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kuls.char import bench

ROOT = Path(__file__).resolve().parents[2]
SCHEMA = "kuls.drive/1"
UNIT_LOAD_F = 100e-15        # the paper's load, per unit of drive
CORNER, VDDL = "mos_tt", 0.4


def drive_of(cell: str) -> tuple[str, int]:
    """kuls_<family>_x<N> -> (its x1, N)."""
    m = re.fullmatch(r"(kuls_\w+)_x(\d+)", cell)
    if not m or int(m.group(2)) < 2:
        raise ValueError(f"{cell}: not a kuls_<family>_x<N> cell with N >= 2")
    return f"{m.group(1)}_x1", int(m.group(2))


def measure(cell: str, build: Path) -> dict:
    ref, n = drive_of(cell)
    rows = {}
    runs = ((cell, n * UNIT_LOAD_F), (ref, UNIT_LOAD_F))
    for c, _ in runs:
        if not (build / c / "pex" / f"{c}.pex.spice").is_file():
            raise FileNotFoundError(f"{build / c / 'pex' / f'{c}.pex.spice'} missing (make cells pex CELLS={c})")

    def one(run):
        c, load = run
        net = build / c / "pex" / f"{c}.pex.spice"
        # its own run folder (bench_result's is per cell and corner: the x1's committed bench uses it too)
        return net, bench.bench_result(net, c, CORNER, build / "drive" / cell, "pex", vddl=VDDL, cload_f=load)

    with ThreadPoolExecutor(max_workers=max(1, int(os.environ.get("NUM_CORES", "1")))) as ex:
        done = list(ex.map(one, runs))
    for (c, load), (net, r) in zip(runs, done):
        f = r["figures"]
        rows[c] = {"cload_f": load, "delay_s": f["delay_s"], "delay_rise_s": f["delay_rise_s"],
                   "delay_fall_s": f["delay_fall_s"], "duty": f["duty"], "judge_pass": r["judge"]["pass"],
                   "netlist": str(net.resolve().relative_to(ROOT)) if net.resolve().is_relative_to(ROOT) else str(net)}
    a, b = rows[cell], rows[ref]
    return {"schema": SCHEMA, "cell": cell, "reference": ref, "drive": n, "corner": CORNER, "temp_c": 27.0,
            "vdd_v": 1.2, "vddl_v": VDDL, "unit_load_f": UNIT_LOAD_F, "netlist_kind": "pex",
            "runs": rows, "ratio": a["delay_s"] / b["delay_s"] if a["delay_s"] and b["delay_s"] else None}


def compare(committed: dict, fresh: dict) -> list[str]:
    out = []
    for k in ("schema", "cell", "reference", "drive", "corner", "vddl_v", "unit_load_f"):
        if committed.get(k) != fresh.get(k):
            out.append(f"{k}: committed {committed.get(k)!r}, fresh {fresh.get(k)!r}")
    pairs = [("ratio", committed.get("ratio"), fresh.get("ratio"))]
    # every run of either side: a run only one of them holds is a difference too
    for c in sorted(set(committed.get("runs", {})) | set(fresh.get("runs", {}))):
        for k in ("cload_f", "delay_s", "delay_rise_s", "delay_fall_s", "duty"):
            pairs.append((f"runs.{c}.{k}", committed.get("runs", {}).get(c, {}).get(k),
                          fresh.get("runs", {}).get(c, {}).get(k)))
    for name, a, b in pairs:
        if a is None or b is None:
            if a != b:
                out.append(f"{name}: committed {a}, fresh {b}")
        elif abs(a - b) > bench.CHECK_RELTOL * max(abs(a), abs(b)):
            out.append(f"{name}: committed {a:.6g}, fresh {b:.6g}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--results", type=Path, default=ROOT / "reports" / "results")
    ap.add_argument("--check", action="store_true", help="compare with the committed result; write nothing there")
    a = ap.parse_args(argv)
    try:
        r = measure(a.cell, a.build)
    except (ValueError, FileNotFoundError) as e:
        print(f"drive: {e}", file=sys.stderr)
        return 2
    for c, row in r["runs"].items():
        print(f"drive {c}: {row['cload_f'] * 1e15:g} fF -> delay {row['delay_s'] * 1e9:.3f} ns "
              f"(rise {row['delay_rise_s'] * 1e9:.3f}, fall {row['delay_fall_s'] * 1e9:.3f}), duty {row['duty']:.3f}")
    print(f"drive {a.cell}: ratio {r['ratio']:.4f} (<= 1 met: {r['ratio'] <= 1})")
    dest = a.results / f"drive_{a.cell}.json"
    if a.check:
        if not dest.is_file():
            print(f"drive: no committed {dest}", file=sys.stderr)
            return 1
        diffs = compare(json.loads(dest.read_text()), r)
        for d in diffs:
            print(f"  differs: {d}")
        print(f"drive {a.cell}: {'equal within tolerance' if not diffs else 'DIFFERS'} ({dest})")
        return 1 if diffs else 0
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps(r, indent=1) + "\n")
    print(f"drive {a.cell}: -> {dest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Speed of the library rebuild and its parts, reported (never asserted): `make benchmark`.

Runs the library's make targets one by one, as `make library` does, and writes their wall times to
build/results/benchmark.json. CI's own step times are printed by every `make test`.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import sys
import time
from pathlib import Path

from kuls.flow.ci import ROOT, run_step

LIBRARY_STEPS = ("netlists", "cells", "lef", "pex", "bench", "char", "views")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cores", default=os.environ.get("NUM_CORES", "2"))
    args = ap.parse_args(argv)
    logdir = ROOT / "build" / "benchmark"
    logdir.mkdir(parents=True, exist_ok=True)
    rows = []
    for target in LIBRARY_STEPS:
        ok, dt = run_step(target, logdir, args.cores)
        rows.append({"step": target, "ok": ok, "seconds": round(dt, 2)})
        print(f"  {target:<10} {'ok' if ok else 'FAILED'} {dt:8.1f} s", flush=True)
    total = sum(r["seconds"] for r in rows)
    print(f"  {'library':<10}    {total:8.1f} s  (NUM_CORES={args.cores}, {os.cpu_count()} CPUs)")
    out = ROOT / "build" / "results" / "benchmark.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"when": time.strftime("%Y-%m-%d %H:%M:%S"), "host_cpus": os.cpu_count(),
                               "num_cores": int(args.cores), "python": platform.python_version(),
                               "steps": rows, "total_s": round(total, 2)}, indent=1) + "\n")
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

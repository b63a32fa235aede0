"""The extracted netlist's capacitance against a second extraction of the same layout (Magic's).

    python -m kuls.signoff.capcheck --cell X [--netlist build/X/pex/X.pex.spice] [--gds build/X/X.gds]

Every post-layout figure (bench, Liberty, lowest VDDL, Monte Carlo, both independent checks) stands on the
capacitors of klayout-pex's netlist. Here Magic (the kit's magicrc, `ext2spice cthresh 0`: every capacitor,
coupling ones included) extracts the same GDS, and each net's capacitance in the two is compared:

* the nets are paired by the device terminals they hold, not by name (the two extractors name inner nets their
  own way): a net's signature is the sorted list of (model, total W, L, terminal) of the MOS terminals on it,
  parallel fingers merged into one device; nets of the same signature are compared as one group, a net of a
  signature the other netlist lacks is a fault;
* a net's capacitance is the sum of every capacitor on it (a coupling capacitor counts on both its nets);
* the kpex value of every net, and of the whole netlist, must lie within [RATIO_LO, RATIO_HI] times Magic's.

The band: two sound extractors differ systematically here -- kpex's 2.5D gives 0.68..0.92 of Magic's value on
every net of every shifter (0.81..0.84 in total) -- and [0.55, 1.10] is a factor sqrt(2) either side of 0.78: each
net sits inside it with a margin of about 1.2, while half or twice the capacitance of any net falls outside
(tests/test_capcheck.py: the just-past cases on each side, a halved and a doubled netlist, one net doubled).
Writes build/results/capcheck_<cell>.json and exits 1 on any fault.
"""
from __future__ import annotations

import argparse
import math
import shutil
import sys
from collections import defaultdict
from pathlib import Path
from typing import Dict, List, Tuple

from kuls.signoff import write_result
from kuls.signoff.pex import mos_devices, si, subckt

ROOT = Path(__file__).resolve().parents[2]
RATIO_LO, RATIO_HI = 0.55, 1.10
W_DIGITS = 3        # total widths compared to the nm


def read(text: str, top: str) -> Tuple[List[dict], Dict[str, float], float]:
    """(MOS devices, capacitance per net in F, total capacitance in F) of subckt `top` of a SPICE text."""
    _, body = subckt(text, top)
    cap: Dict[str, float] = defaultdict(float)
    total = 0.0
    for line in body:
        t = line.split()
        if t[0][0] in "Cc" and len(t) >= 4:
            v = si(t[3])
            total += v
            a, b = (n.lstrip("\\") for n in t[1:3])
            cap[a] += v
            if b != a:
                cap[b] += v
    devs = mos_devices(body)
    for d in devs:
        d["nodes"] = [n.lstrip("\\") for n in d["nodes"]]
    return devs, dict(cap), total


def signatures(devs: List[dict]) -> Dict[str, tuple]:
    """Each net's signature: the sorted (model, W, L, terminal) of the MOS terminals on it, fingers merged."""
    merged: Dict[tuple, float] = defaultdict(float)
    for d in devs:
        dn, g, s, b = d["nodes"]
        merged[(d["model"], tuple(sorted((dn, s))), g, b, round(d["l"] * 1e6, W_DIGITS))] += d["w"] * d["m"]
    on: Dict[str, list] = defaultdict(list)
    for (model, sd, g, b, l), w in merged.items():
        dev = (model, round(w * 1e6, W_DIGITS), l)
        for n in sd:
            on[n].append((dev, "sd"))
        on[g].append((dev, "g"))
        on[b].append((dev, "b"))
    return {n: tuple(sorted(v)) for n, v in on.items()}


def compare(pex_text: str, pex_top: str, ref_text: str, ref_top: str) -> Dict:
    """Net groups paired by signature, each group's capacitance in both, its ratio, and the faults."""
    pd, pc, pt = read(pex_text, pex_top)
    rd, rc, rt = read(ref_text, ref_top)
    ps, rs = signatures(pd), signatures(rd)
    groups: Dict[tuple, Dict[str, list]] = defaultdict(lambda: {"pex": [], "ref": []})
    for n, s in ps.items():
        groups[s]["pex"].append(n)
    for n, s in rs.items():
        groups[s]["ref"].append(n)
    faults, rows = [], []
    for g in groups.values():
        if not g["pex"] or not g["ref"]:
            faults.append(f"net(s) {', '.join(g['pex'] or g['ref'])} of the {'kpex' if g['pex'] else 'Magic'} "
                          f"netlist pair with no net of the other (their devices differ)")
            continue
        c_pex = sum(pc.get(n, 0.0) for n in g["pex"])
        c_ref = sum(rc.get(n, 0.0) for n in g["ref"])
        rows.append({"pex": sorted(g["pex"]), "magic": sorted(g["ref"]), "c_pex_fF": c_pex * 1e15,
                     "c_magic_fF": c_ref * 1e15, "ratio": c_pex / c_ref if c_ref > 0 else math.inf})
    total = {"c_pex_fF": pt * 1e15, "c_magic_fF": rt * 1e15, "ratio": pt / rt if rt > 0 else math.inf}
    for r in rows + [dict(total, pex=["(total)"], magic=["(total)"])]:
        if not RATIO_LO <= r["ratio"] <= RATIO_HI:
            faults.append(f"{'/'.join(r['pex'])} (Magic {'/'.join(r['magic'])}): {r['c_pex_fF']:.3f} fF, "
                          f"{r['ratio']:.3f} x Magic's {r['c_magic_fF']:.3f} fF, outside [{RATIO_LO}, {RATIO_HI}]")
    rows.sort(key=lambda r: r["pex"])
    return {"nets": rows, "total": total, "band": [RATIO_LO, RATIO_HI], "faults": faults, "ok": not faults}


def check(cell: str, netlist: Path, gds: Path, run_dir: Path) -> Dict:
    from kuls.signoff.lvs_magic import extract

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    mag = extract(Path(gds).resolve(), cell, run_dir, caps=True)
    if not mag["ok"]:
        return {"cell": cell, "ok": False, "faults": ["Magic wrote no netlist of " + cell] + mag["errors"],
                "magic": mag}
    res = compare(Path(netlist).read_text(), f"{cell}__pex", Path(mag["spice"]).read_text(), cell)
    return dict(res, cell=cell, netlist=str(netlist), gds=str(gds), magic=mag)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--results-dir", type=Path)
    a = ap.parse_args(argv)
    b = ROOT / "build" / a.cell
    res = check(a.cell, a.netlist or b / "pex" / f"{a.cell}.pex.spice", a.gds or b / f"{a.cell}.gds",
                a.run_dir or b / "capcheck")
    out = write_result("capcheck", a.cell, res, a.results_dir)
    for r in res.get("nets", []):
        print(f"  {'/'.join(r['pex']):<12} {r['c_pex_fF']:7.3f} fF  Magic {'/'.join(r['magic']):<14} "
              f"{r['c_magic_fF']:7.3f} fF  ratio {r['ratio']:.3f}")
    if "total" in res:
        t = res["total"]
        print(f"  {'(total)':<12} {t['c_pex_fF']:7.3f} fF  Magic {'':<14} {t['c_magic_fF']:7.3f} fF  "
              f"ratio {t['ratio']:.3f}")
    for f in res["faults"]:
        print(f"  fault: {f}")
    print(f"capcheck {a.cell}: {'PASS' if res['ok'] else 'FAIL'} (band {RATIO_LO}..{RATIO_HI} x Magic) -> {out}")
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())

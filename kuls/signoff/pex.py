"""Parasitic extraction of a cell with klayout-pex (2.5D engine) into a netlist the benches include.

    build/venv/bin/python -m kuls.signoff.pex --cell kuls_tscwls_x1 [--gds G] [--cdl C] [--mode RC|CC]

runs `kpex extract --pdk ihp_sg13g2 --2.5D --mode <mode> --threads 1 --gds G --schematic C --cell <cell>` in
build/<cell>/pex/kpex_<mode>/ and writes build/<cell>/pex/<cell>.pex.spice holding

  * the extracted subckt, renamed <cell>__pex, with its own port order (read from the file), and
  * a wrapper `.subckt <cell> A X VDD VDDL VSS` (the schematic's name and port order) that instantiates it,

so a bench includes either the schematic or the extracted netlist and calls the same `<cell>` with the same ports.
A report goes to build/<cell>/pex/pex_report.json (device comparison, LVS verdict of kpex's own LVS, port order,
parasitic totals per net, runtime).

It fails (exit 1, PexError) when kpex fails, when the extracted netlist lacks a device of the CDL (count per
device model below the CDL's, or total width per model off by more than 1 %), when a cell port is missing from
the extracted subckt, when it holds no parasitic element at all, or when the layout netlist kpex extracted does
not match the CDL once parallel fingers are combined (lvs_combined; kpex's own LVS verdict does not combine
fingers and is only recorded) -- unless allow_lvs_mismatch, used for deliberately damaged copies.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL_PORTS = ("A", "X", "VDD", "VDDL", "VSS")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
      "a": 1e-18}


class PexError(RuntimeError):
    pass


def si(text: str) -> float:
    """'0.5u' -> 5e-7, '740n' -> 7.4e-7, '1.12e-06' -> 1.12e-6, '0.17f' -> 1.7e-16 (SPICE suffixes)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    suf = m.group(2).lower()
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(k):
            return float(m.group(1)) * SI[k]
    return float(m.group(1))


def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt(text: str, name: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of subckt `name` (case-insensitive) in a SPICE/CDL text."""
    lines = logical_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            for l2 in lines[i + 1:]:
                if l2.split()[0].lower() == ".ends":
                    return ports, body
                body.append(l2)
            raise PexError(f"subckt {name}: no .ENDS")
    raise PexError(f"subckt {name} not found")


def mos_devices(body: list[str]) -> list[dict]:
    """MOS devices of a subckt body, M-style (CDL) or X-style (kit subckt instance): name, model, w, l, ng, m."""
    devs = []
    for line in body:
        tok = line.split()
        if tok[0][0].upper() not in "MX":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        model = next((t for t in pos if t.lower() in MOS_MODELS), None)
        if model is None:
            continue
        par = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        try:
            devs.append({"name": tok[0], "model": model.lower(), "nodes": pos[:4], "w": si(par["w"]),
                         "l": si(par["l"]), "ng": int(float(par.get("ng", "1"))), "m": float(par.get("m", "1"))})
        except KeyError as e:
            raise PexError(f"device line without {e}: {line}") from e
    return devs


def compare_devices(cdl_devs: list[dict], ext_devs: list[dict], tol: float = 0.01) -> dict:
    """Per model and per gate length: device count and total width (x m) in the CDL and in the extraction.

    Fingers drawn as separate devices are fine (count may grow); fewer devices, or a total W per (model, L) off
    by more than tol, is a problem (a lost device, a lost finger, or a device drawn at another length)."""
    agg: dict[str, dict] = defaultdict(lambda: {"cdl_count": 0, "ext_count": 0, "cdl_w_um": 0.0, "ext_w_um": 0.0})
    for side, devs in (("cdl", cdl_devs), ("ext", ext_devs)):
        for d in devs:
            for key in (d["model"], f"{d['model']} L={d['l'] * 1e6:.3f}um"):
                a = agg[key]
                a[f"{side}_count"] += int(d["m"])
                a[f"{side}_w_um"] += d["w"] * d["m"] * 1e6
    problems = []
    for key, a in sorted(agg.items()):
        if a["ext_count"] < a["cdl_count"]:
            problems.append(f"{key}: {a['ext_count']} devices extracted, CDL has {a['cdl_count']}")
        if abs(a["ext_w_um"] - a["cdl_w_um"]) > tol * max(a["cdl_w_um"], 1e-9):
            problems.append(f"{key}: total W {a['ext_w_um']:.3f} um extracted, CDL {a['cdl_w_um']:.3f} um")
    return {"per_model": {k: {kk: round(vv, 6) for kk, vv in v.items()} for k, v in sorted(agg.items())},
            "cdl_devices": len(cdl_devs), "ext_devices": len(ext_devs), "problems": problems}


def parasitics(body: list[str]) -> dict:
    """Count of C and R elements and total C per net (node name up to the first '.', kpex's RC sub-node style)."""
    ncap = nres = 0
    cnet: dict[str, float] = defaultdict(float)
    for line in body:
        tok = line.split()
        k = tok[0][0].upper()
        if k == "C" and len(tok) >= 4:
            ncap += 1
            v = si(tok[3])
            for n in tok[1:3]:
                cnet[n.lstrip("\\").split(".")[0]] += v
        elif k == "R" and len(tok) >= 4:
            nres += 1
    return {"capacitors": ncap, "resistors": nres,
            "c_total_per_net_fF": {n: round(c * 1e15, 4) for n, c in sorted(cnet.items())}}


def wrap(ext_text: str, cell: str, ports: tuple[str, ...] = CELL_PORTS) -> tuple[str, list[str]]:
    """Rename the extracted subckt to <cell>__pex and add a wrapper <cell> with `ports` in our order."""
    ext_ports, _ = subckt(ext_text, cell)
    low = {p.lower(): p for p in ext_ports}
    missing = [p for p in ports if p.lower() not in low]
    if missing:
        raise PexError(f"extracted subckt {cell} lacks port(s) {missing} (has {ext_ports}): a pin label is missing")
    extra = [p for p in ext_ports if p.lower() not in {q.lower() for q in ports}]
    if extra:
        raise PexError(f"extracted subckt {cell} has port(s) {extra} that the cell does not have")
    core = f"{cell}__pex"
    out = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell)}(\s)", rf"\g<1>{core}\g<2>", ext_text)
    out = re.sub(rf"(?im)^(\.ends)(\s+{re.escape(cell)})?\s*$", rf"\g<1> {core}", out)
    wrapper = (f"\n* wrapper: the schematic's name and port order; the extracted subckt's own order is "
               f"{' '.join(ext_ports)}\n"
               f".subckt {cell} {' '.join(ports)}\n"
               f"Xpex {' '.join(ext_ports)} {core}\n"
               f".ends {cell}\n")
    return out.rstrip() + "\n" + wrapper, ext_ports


def lvs_verdict(run_dir: Path) -> str:
    logs = sorted(run_dir.rglob("*_lvs.log"))
    if not logs:
        return "no LVS log"
    text = logs[-1].read_text(errors="replace")
    if "Congratulations! Netlists match." in text:
        return "match"
    if "Netlists don't match" in text:
        return "mismatch"
    return "unknown"


def lvs_combined(extracted_cir: Path, cdl: Path) -> str:
    """Compare kpex's layout netlist (its *_extracted.cir) with the CDL after combining parallel/fingered devices.

    kpex runs the kit LVS deck with SIMPLIFY off, so a device drawn as several fingers stays several devices
    and kpex reports a mismatch against a CDL that lists it once; KLayout's NetlistComparer on the two netlists
    after combine_devices() checks connectivity and W/L of every device. Returns "match" or "mismatch"."""
    import klayout.db as db  # main venv only (kuls modules do not import klayout at top level)

    nets = []
    for path in (extracted_cir, cdl):
        nl = db.Netlist()
        nl.read(str(path), db.NetlistSpiceReader())
        nl.combine_devices()
        nets.append(nl)
    return "match" if db.NetlistComparer().compare(nets[0], nets[1]) else "mismatch"


def kpex_exe() -> Path:
    exe = Path(os.environ.get("KPEX", ROOT / "build/venv-kpex/bin/kpex"))
    if not exe.is_absolute():
        exe = (ROOT / exe) if (ROOT / exe).exists() else exe.resolve()
    if not exe.is_file():
        raise PexError(f"klayout-pex not found at {exe} (make setup builds build/venv-kpex)")
    return exe


def run_kpex(gds: Path, cdl: Path, cell: str, run_dir: Path, mode: str) -> tuple[Path, str, float]:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    raw = run_dir / f"{cell}.kpex.spice"
    cmd = [str(kpex_exe()), "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--mode", mode, "--threads", "1",
           "--gds", str(gds.resolve()), "--schematic", str(cdl.resolve()), "--cell", cell,
           "--out-dir", str(run_dir.resolve()), "-o", str(raw.resolve())]
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=run_dir, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       errors="replace", stdin=subprocess.DEVNULL)
    dt = time.monotonic() - t0
    (run_dir / "kpex.out").write_text(" ".join(cmd) + "\n" + p.stdout)
    if p.returncode != 0 or not raw.is_file():
        tail = "\n".join(p.stdout.splitlines()[-30:])
        raise PexError(f"kpex failed (rc={p.returncode}), see {run_dir / 'kpex.out'}\n{tail}")
    return raw, " ".join(cmd), dt


def extract(cell: str, gds: Path, cdl: Path, out_dir: Path, mode: str = "CC",
            allow_lvs_mismatch: bool = False, ports: tuple[str, ...] = CELL_PORTS) -> dict:
    """Extract, check, wrap; write <out_dir>/<cell>.pex.spice and pex_report.json; return the report."""
    for f in (gds, cdl):
        if not Path(f).is_file():
            raise PexError(f"input missing: {f}")
    out_dir.mkdir(parents=True, exist_ok=True)
    raw, cmd, dt = run_kpex(Path(gds), Path(cdl), cell, out_dir / f"kpex_{mode.lower()}", mode)
    ext_text = raw.read_text()
    ext_ports, body = subckt(ext_text, cell)
    _, cdl_body = subckt(Path(cdl).read_text(), cell)
    cmp = compare_devices(mos_devices(cdl_body), mos_devices(body))
    para = parasitics(body)
    run_dir = out_dir / f"kpex_{mode.lower()}"
    lvs = lvs_verdict(run_dir)
    cirs = sorted(run_dir.rglob(f"{cell}_extracted.cir"))
    lvs2 = lvs_combined(cirs[-1], Path(cdl)) if cirs else "no extracted netlist"
    report = {"schema": "kuls.pex/1", "cell": cell, "gds": str(gds), "cdl": str(cdl), "mode": mode,
              "command": cmd, "runtime_s": round(dt, 2), "ports_extracted_order": ext_ports,
              "ports_wrapper_order": list(ports), "kpex_lvs": lvs, "lvs_combined": lvs2, "devices": cmp, "parasitics": para,
              "netlist": str(out_dir / f"{cell}.pex.spice"), "ok": False, "problems": list(cmp["problems"])}
    if cmp["cdl_devices"] == 0:
        report["problems"].append(f"no MOS device in CDL {cdl} (X-style lines? the CDL must use M lines)")
    if para["capacitors"] == 0:
        report["problems"].append("no parasitic capacitor in the extracted netlist")
    if mode.upper() in ("RC", "R") and para["resistors"] == 0:
        report["problems"].append(f"--mode {mode} gave no resistor")
    if lvs2 != "match" and not allow_lvs_mismatch:
        report["problems"].append(f"extracted netlist against the CDL (devices combined): {lvs2}")
    try:
        wrapped, _ = wrap(ext_text, cell, ports)
    except PexError as e:
        report["problems"].append(str(e))
        wrapped = None
    out = out_dir / f"{cell}.pex.spice"
    if out.exists():
        out.unlink()
    if wrapped is not None and not report["problems"]:
        header = (f"* {cell}: parasitic netlist by klayout-pex 2.5D --mode {mode} from {gds}\n"
                  f"* generated by kuls.signoff.pex; call as X.. {' '.join(ports)} {cell}\n")
        out.write_text(header + wrapped)
        report["ok"] = True
    (out_dir / "pex_report.json").write_text(json.dumps(report, indent=1) + "\n")
    if not report["ok"]:
        raise PexError(f"PEX of {cell} failed: " + "; ".join(report["problems"]))
    return report


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--gds", help="default build/<cell>/<cell>.gds")
    ap.add_argument("--cdl", help="default cells/<cell>/<cell>.cdl")
    ap.add_argument("--out", help="default build/<cell>/pex")
    ap.add_argument("--mode", default="CC", choices=["RC", "CC"],
                    help="CC (default): devices + coupling/ground caps. RC adds the wire/contact resistor network; "
                         "its milliohm resistors can make ngspice's pA-level supply currents unreliable (static power "
                         "came out 5x off at mos_ss on an earlier layout); delay/energy agree with CC within 0.1 %%")
    ap.add_argument("--allow-lvs-mismatch", action="store_true",
                    help="extract a layout that does not match its CDL (damaged copies only)")
    args = ap.parse_args(argv)
    gds = Path(args.gds or ROOT / "build" / args.cell / f"{args.cell}.gds")
    cdl = Path(args.cdl or ROOT / "cells" / args.cell / f"{args.cell}.cdl")
    out = Path(args.out or ROOT / "build" / args.cell / "pex")
    try:
        r = extract(args.cell, gds, cdl, out, args.mode, args.allow_lvs_mismatch)
    except PexError as e:
        print(f"pex: FAIL {e}", file=sys.stderr)
        return 1
    d = r["devices"]
    print(f"pex {args.cell}: OK mode={r['mode']} devices {d['ext_devices']}/{d['cdl_devices']} (extracted/CDL), "
          f"LVS (combined devices) {r['lvs_combined']} (kpex's own, uncombined: {r['kpex_lvs']}), {r['parasitics']['capacitors']} C, {r['parasitics']['resistors']} R, "
          f"ports {' '.join(r['ports_extracted_order'])} -> {r['netlist']} [{r['runtime_s']} s]")
    return 0


if __name__ == "__main__":
    sys.exit(main())

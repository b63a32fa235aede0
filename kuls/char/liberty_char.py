"""NLDM characterisation of a two-supply level shifter (A in the VDDL domain -> X in the VDD domain) with ngspice.

One corner per call (the library's typical one: mos_tt, 27 C, VDD 1.2 V, VDDL 0.4 V). Runs, each in its own
folder under <out>/runs/ with the kit's .spiceinit beside the deck (kuls.char.spice), --jobs at a time:

- tran_s<i>_c<j>_coarse and tran_s<i>_c<j>, per table point (input transition index_1[i], load index_2[j]):
  A is an ideal linear ramp 0 <-> VDDL whose 20-80 % time is the table's input transition (full ramp =
  transition / 0.6). Four edges W = 500 ns apart (the paper's 1 MHz, 50 % duty): rise, fall, rise, fall. The
  first two only set the cell's history: the floating mirror nodes (VM/VN/VC) start from a DC operating point the
  cell does not reach while switching (on the first sizing the first rise from it was ~15 % faster than every
  later one, and the delay did not change between 50 ns and 2 us after the previous edge); edges 3 (A and X
  rise) and 4 (fall) are measured. Integration method gear (the trapezoidal one rings on the supply currents).
  The coarse pass (step <= 100 ps) finds the output edges; the fine pass repeats the run with the step held
  <= 2 ps around them (PWL corners of a dummy source), so ~50 ps transitions are sampled finely (a uniform 20 ps
  step overstated a 51 ps transition by 5 %). ngspice writes v(a), v(x) and the three source currents
  (wrdata); numpy measures:
    cell_rise/cell_fall: A crossing 50 % of VDDL -> X crossing 50 % of VDD;
    rise/fall_transition: X between 20 % and 80 % of VDD;
    internal energy per pg pin: integral of V * I(supply) over the edge's window W (the whole half period,
    leakage included, nothing else subtracted); for VDD and a rising X the load's C*VDD^2 is removed (the STA
    tool adds 1/2 C V^2 per output edge as switching power);
    input charge: integral of the current the A source delivers over the window -> C = Q / VDDL
    (rise and fall separately, averaged over all table points: it is a pin figure in Liberty).
- leak: DC operating points with A = 0 and A = VDDL; leakage per pg pin = V * I of that supply: the settled
  static state (infinite hold). The floating nodes take tens of us to get there after an edge; the supply
  powers at the end of each 500 ns window are kept in the JSON as `hold_nw` (they can be several times the DC
  figure; on the brief's first sizing the DC state at A = 0 drew 2.7 uW, reached ~100 us after a fall).

- input_voltage_range: not simulated here; the measured converting VDDL range at this corner is read from the
  committed vmin result (reports/results/vmin_<cell>.json, kuls.views.liberty.measured_vddl_range) into the JSON.

Output: <out>/char.json (every figure and each run's raw figures) and <out>/<library name>.lib (kuls.views.liberty).

    python -m kuls.char.liberty_char --cell kuls_tscwls_x1 [--netlist N] [--out DIR] [--jobs 2] [--vmin J]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kuls.char import spice

ROOT = Path(__file__).resolve().parents[2]

# the one corner of the library so far
CORNER = {"corner": "typ", "process": "mos_tt", "temp": 27.0, "vdd": 1.2, "vddl": 0.4}
# table indices: input transition (20-80 %, ns) at the low-domain pin, output load (fF).
# 6 ns = the paper's 10 ns full edge; 100 fF = the paper's load; 2 fF ~ one pin + short wire.
INDEX_SLEW_NS = [0.5, 2.0, 6.0]
INDEX_LOAD_FF = [2.0, 20.0, 100.0]
HALF_PERIOD_NS = 500.0 # edge to edge: the paper's 1 MHz square wave (the fall delay and the energies depend
                       # on the time since the previous edge: 100 / 500 / 1500 ns change t_fall by 1.5 / 0 / +1.2 %)
T0_NS = 2.0            # first edge
TSTEP_PS = 100.0       # tran step (also ngspice's maximum step)
GRID_PS = 2.0          # maximum step while X switches (fine pass)
SLEW_LO, SLEW_HI = 0.2, 0.8
PIN_NETS = {"A": "a", "X": "x", "VDD": "vdd", "VDDL": "vddl", "VSS": "vss"}


def default_netlist(cell: str) -> Path:
    """The extracted netlist when it exists, else the committed schematic one."""
    pex = ROOT / "build" / cell / "pex" / f"{cell}.pex.spice"
    if pex.is_file():
        return pex
    return ROOT / "cells" / cell / f"{cell}.spice"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell ...` (continuation lines joined), as written."""
    text = netlist.read_text(errors="replace")
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            ports = tok[2:]
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                ports += lines[j].lstrip()[1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def dut_line(netlist: Path, cell: str) -> str:
    ports = subckt_ports(netlist, cell)
    nets = []
    for p in ports:
        key = p.upper()
        if key not in PIN_NETS:
            raise ValueError(f"{netlist}: port {p} of {cell} is not one of {sorted(PIN_NETS)}")
        nets.append(PIN_NETS[key])
    if sorted(p.upper() for p in ports) != sorted(PIN_NETS):
        raise ValueError(f"{netlist}: ports {ports} of {cell} are not {sorted(PIN_NETS)}")
    return f"XDUT {' '.join(nets)} {cell}"


def area_from_lef(lef: Path, cell: str) -> tuple[float, float]:
    text = lef.read_text()
    m = re.search(r"MACRO\s+" + re.escape(cell) + r"\b(.*?)END\s+" + re.escape(cell) + r"\b", text, re.S)
    if not m:
        raise ValueError(f"{lef}: no MACRO {cell}")
    s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    if not s:
        raise ValueError(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def edge_times(slew_ns: float) -> tuple[float, float, list[float], float]:
    ramp = slew_ns / (SLEW_HI - SLEW_LO)
    w = HALF_PERIOD_NS
    starts = [T0_NS + k * w for k in range(4)]
    return ramp, w, starts, T0_NS + 4 * w


def grid_source(windows_ns: list[tuple[float, float]]) -> str:
    """A voltage source on a node of its own whose PWL corners lie GRID_PS apart inside `windows_ns`.

    ngspice stops at every PWL corner, so the solution is sampled at least every GRID_PS there (the output
    edges) while TSTEP_PS bounds the step elsewhere; the node drives nothing."""
    pts = ["0 0"]
    for a, b in sorted(windows_ns):
        n = int(math.ceil((b - a) * 1000.0 / GRID_PS))
        pts += [f"{(a * 1000.0 + k * GRID_PS):.1f}p 0" for k in range(n + 1)]
    lines = ["+ " + " ".join(pts[i:i + 10]) for i in range(0, len(pts), 10)]
    return "Vgrid kuls_grid 0 PWL(\n" + "\n".join(lines) + ")"


def tran_deck(netlist: Path, cell: str, slew_ns: float, load_ff: float, c: dict,
              fine: list[tuple[float, float]] | None = None) -> str:
    ramp, w, starts, tstop = edge_times(slew_ns)
    vl = c["vddl"]
    pts = ["0 0"]
    level = 0.0
    for k, t in enumerate(starts):
        nxt = vl if k % 2 == 0 else 0.0
        pts.append(f"{t:.6g}n {level:g}")
        pts.append(f"{t + ramp:.6g}n {nxt:g}")
        level = nxt
    return "\n".join([
        f"* kuls.char.liberty_char: {cell} transition {slew_ns:g} ns (20-80 %), load {load_ff:g} fF"
        + (", fine pass" if fine else ", coarse pass"),
        spice.lib_line(c["process"]),
        f".include {netlist.resolve()}",
        f".temp {c['temp']:g}",
        f"Vvdd vdd 0 {c['vdd']:g}",
        f"Vvddl vddl 0 {vl:g}",
        "Vvss vss 0 0",
        f"Va a 0 PWL({' '.join(pts)})",
        dut_line(netlist, cell),
        f"Cload x 0 {load_ff:g}f",
        ".option method=gear",
    ] + ([grid_source(fine)] if fine else []) + [
        ".control",
        spice.control_header().rstrip("\n"),
        f"tran {TSTEP_PS:g}p {tstop:.6g}n",
        "wrdata tran.txt v(a) v(x) i(Vvdd) i(Vvddl) i(Va)",
        ".endc",
        ".end",
    ])


def leak_deck(netlist: Path, cell: str, c: dict) -> str:
    vd, vl = c["vdd"], c["vddl"]
    return "\n".join([
        f"* kuls.char.liberty_char: {cell} DC leakage, A = 0 and A = VDDL",
        spice.lib_line(c["process"]),
        f".include {netlist.resolve()}",
        f".temp {c['temp']:g}",
        f"Vvdd vdd 0 {vd:g}",
        f"Vvddl vddl 0 {vl:g}",
        "Vvss vss 0 0",
        "Va a 0 0",
        dut_line(netlist, cell),
        ".control",
        spice.control_header().rstrip("\n"),
        "op",
        f"let leak_vdd_a0 = -{vd:g} * i(Vvdd)",
        f"let leak_vddl_a0 = -{vl:g} * i(Vvddl)",
        "let x_a0 = v(x)",
        "print leak_vdd_a0 leak_vddl_a0 x_a0",
        f"alter Va dc = {vl:g}",
        "op",
        f"let leak_vdd_a1 = -{vd:g} * i(Vvdd)",
        f"let leak_vddl_a1 = -{vl:g} * i(Vvddl)",
        "let x_a1 = v(x)",
        "print leak_vdd_a1 leak_vddl_a1 x_a1",
        ".endc",
        ".end",
    ])


# ------------------------------------------------------------------------------------------ measurement

def _cross(t, y, level: float, rising: bool, after: float) -> float:
    """First crossing of `level` in the given direction at or after time `after` (linear interpolation)."""
    import numpy as np

    i0 = int(np.searchsorted(t, after))
    yy = y[i0:] - level
    if rising:
        idx = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0]
    else:
        idx = np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if len(idx) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")
    k = i0 + int(idx[0])
    t1, t2, y1, y2 = t[k], t[k + 1], y[k] - level, y[k + 1] - level
    return float(t1 + (t2 - t1) * (-y1) / (y2 - y1))


def _integral(t, y, a: float, b: float) -> float:
    """Trapezoidal integral of y over [a, b] (end points interpolated)."""
    import numpy as np

    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt))


def measure_tran(data: dict, slew_ns: float, load_ff: float, c: dict) -> dict:
    """Figures of one table point from the wrdata columns (SI units in, ns / fF / fJ out)."""
    import numpy as np

    t = data["time"]
    va, vx = data["v(a)"], data["v(x)"]
    idd, idl, ia = data["i(vvdd)"], data["i(vvddl)"], data["i(va)"]
    vd, vl = c["vdd"], c["vddl"]
    ramp, w, starts, _ = edge_times(slew_ns)
    res: dict = {}
    for name, k, rising in (("rise", 2, True), ("fall", 3, False)):
        ts, te = starts[k] * 1e-9, (starts[k] + w) * 1e-9
        t_in = _cross(t, va, 0.5 * vl, rising, ts)
        t_out = _cross(t, vx, 0.5 * vd, rising, ts)
        lo = _cross(t, vx, (SLEW_LO if rising else SLEW_HI) * vd, rising, ts)
        hi = _cross(t, vx, (SLEW_HI if rising else SLEW_LO) * vd, rising, ts)
        if t_out > te or hi > te:
            raise ValueError(f"X did not switch within the {name} window (slew {slew_ns}, load {load_ff})")
        x_end = float(np.interp(te, t, vx))
        want = vd if rising else 0.0
        if abs(x_end - want) > 0.01 * vd:
            raise ValueError(f"X ends the {name} window at {x_end:.4f} V, not at {want:g} V")
        e_vdd = -vd * _integral(t, idd, ts, te)
        e_vddl = -vl * _integral(t, idl, ts, te)
        q_a = -_integral(t, ia, ts, te) * (1 if rising else -1)
        if rising:
            e_vdd -= load_ff * 1e-15 * vd * vd
        res[name] = {
            "delay_ns": (t_out - t_in) * 1e9,
            "t_out_ns": t_out * 1e9,
            "transition_ns": (hi - lo) * 1e9,
            "energy_fj": {"VDD": e_vdd * 1e15, "VDDL": e_vddl * 1e15},
            "cap_ff": q_a / vl * 1e15,
            "hold_nw": {"VDD": float(-vd * np.interp(te, t, idd)) * 1e9,
                        "VDDL": float(-vl * np.interp(te, t, idl)) * 1e9},
        }
    return res


# ------------------------------------------------------------------------------------------------ runner

def fine_windows(res: dict, starts: list[float]) -> list[tuple[float, float]]:
    """Windows (ns) around the measured output edges of a coarse pass: the 20-80 % span widened by
    max(0.3 ns, one transition) and by the coarse step either side."""
    win = []
    for name, k in (("rise", 2), ("fall", 3)):
        r = res[name]
        tr = r["transition_ns"]
        mid = r["t_out_ns"]
        half = 0.5 * tr + max(0.3, tr) + 2 * TSTEP_PS / 1000.0
        win.append((mid - half, mid + half))
    return win


def _run_tran(args) -> dict:
    out, netlist, cell, i, j, s, cl, c = args
    t0 = time.monotonic()
    ramp, w, starts, _ = edge_times(s)
    coarse = spice.prepare_run(out / "runs" / f"tran_s{i}_c{j}_coarse")
    spice.write_deck(coarse, tran_deck(netlist, cell, s, cl, c))
    spice.run_ngspice(coarse)
    res0 = measure_tran(spice.read_wrdata(coarse / "tran.txt"), s, cl, c)
    fine = spice.prepare_run(out / "runs" / f"tran_s{i}_c{j}")
    spice.write_deck(fine, tran_deck(netlist, cell, s, cl, c, fine=fine_windows(res0, starts)))
    spice.run_ngspice(fine)
    res = measure_tran(spice.read_wrdata(fine / "tran.txt"), s, cl, c)
    res.update({"slew_ns": s, "load_ff": cl, "runtime_s": round(time.monotonic() - t0, 2),
                "coarse": {e: {"delay_ns": res0[e]["delay_ns"], "transition_ns": res0[e]["transition_ns"]}
                           for e in ("rise", "fall")}})
    return res


def _run_leak(args) -> dict:
    out, netlist, cell, c = args
    run_dir = spice.prepare_run(out / "runs" / "leak")
    spice.write_deck(run_dir, leak_deck(netlist, cell, c))
    log = spice.run_ngspice(run_dir)
    m = spice.parse_measures(log)
    need = ["leak_vdd_a0", "leak_vddl_a0", "leak_vdd_a1", "leak_vddl_a1", "x_a0", "x_a1"]
    if any(m.get(k) is None for k in need):
        raise spice.SpiceError(f"leakage figures missing in {run_dir}/ngspice.out")
    if m["x_a0"] > 0.1 * c["vdd"] or m["x_a1"] < 0.9 * c["vdd"]:
        raise ValueError(f"DC states wrong: X = {m['x_a0']:.3f} V at A=0, {m['x_a1']:.3f} V at A=1")
    return {"VDD": {"!A": m["leak_vdd_a0"] * 1e9, "A": m["leak_vdd_a1"] * 1e9},
            "VDDL": {"!A": m["leak_vddl_a0"] * 1e9, "A": m["leak_vddl_a1"] * 1e9},
            "x_v": {"!A": m["x_a0"], "A": m["x_a1"]}}


def characterise(cell: str, netlist: Path, out: Path, jobs: int = 2, area_um2: float | None = None,
                 lef: Path | None = None, slews=None, loads=None, corner: dict | None = None,
                 vmin: Path | None = None) -> dict:
    """Run every deck, measure, and return the result dict (also written to out/char.json)."""
    from kuls.views.liberty import measured_vddl_range

    c = dict(corner or CORNER)
    vmin = Path(vmin or ROOT / "reports" / "results" / f"vmin_{cell}.json")
    if not vmin.is_file():
        raise FileNotFoundError(f"{vmin} missing: the Liberty's input_voltage_range is the measured one (make vmin)")
    vrange = measured_vddl_range(json.loads(vmin.read_text()), c["process"], c["temp"], c["vdd"], str(vmin))
    slews = list(slews or INDEX_SLEW_NS)
    loads = list(loads or INDEX_LOAD_FF)
    netlist = Path(netlist)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if area_um2 is None:
        lef = lef or ROOT / "cells" / cell / f"{cell}.lef"
        if not lef.is_file():
            raise FileNotFoundError(f"{lef} missing: the Liberty area comes from the LEF SIZE (or pass --area)")
        w_um, h_um = area_from_lef(lef, cell)
        area_um2 = w_um * h_um
        size = {"width_um": w_um, "height_um": h_um, "source": lef.name}
    else:
        size = {"source": "--area"}
    t0 = time.monotonic()
    work = [(out, netlist, cell, i, j, s, cl, c) for i, s in enumerate(slews) for j, cl in enumerate(loads)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        f_leak = ex.submit(_run_leak, (out, netlist, cell, c))
        trans = list(ex.map(_run_tran, work))
        leak = f_leak.result()
    wall = time.monotonic() - t0
    grid = {(r["slew_ns"], r["load_ff"]): r for r in trans}

    def tab(fn):
        return [[fn(grid[(s, cl)]) for cl in loads] for s in slews]

    data = dict(c)
    data.update({
        "cell": cell,
        "netlist_name": netlist.name,
        "netlist_kind": "extracted" if ".pex." in netlist.name else "schematic",
        "index_slew_ns": slews,
        "index_load_ff": loads,
        "slew_thresholds_pct": [SLEW_LO * 100, SLEW_HI * 100],
        "cell_rise": tab(lambda r: r["rise"]["delay_ns"]),
        "cell_fall": tab(lambda r: r["fall"]["delay_ns"]),
        "rise_transition": tab(lambda r: r["rise"]["transition_ns"]),
        "fall_transition": tab(lambda r: r["fall"]["transition_ns"]),
        "energy_fj": {pg: {e: tab(lambda r, pg=pg, e=e: r[e]["energy_fj"][pg]) for e in ("rise", "fall")}
                      for pg in ("VDD", "VDDL")},
        "cap_ff": {e: sum(r[e]["cap_ff"] for r in trans) / len(trans) for e in ("rise", "fall")},
        "cap_ff_per_point": {e: tab(lambda r, e=e: r[e]["cap_ff"]) for e in ("rise", "fall")},
        "leakage_nw": {pg: leak[pg] for pg in ("VDD", "VDDL")},
        "dc_x_v": leak["x_v"],
        "hold_nw": {e: tab(lambda r, e=e: r[e]["hold_nw"]) for e in ("rise", "fall")},
        **vrange,
        "area_um2": round(area_um2, 6),
        "size": size,
        "half_period_ns": HALF_PERIOD_NS,
        "tstep_ps": TSTEP_PS,
        "runs": 2 * len(work) + 1,
        "grid_ps": GRID_PS,
        "jobs": jobs,
        "wall_s": round(wall, 1),
        "run_s": {f"tran_s{i}_c{j}": grid[(s, cl)]["runtime_s"]
                  for i, s in enumerate(slews) for j, cl in enumerate(loads)},
    })
    (out / "char.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def main(argv=None) -> int:
    from kuls.views import liberty

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--netlist", type=Path, help="SPICE netlist holding .subckt <cell> (default: extracted, "
                                                 "else cells/<cell>/<cell>.spice)")
    ap.add_argument("--out", type=Path, help="output folder (default build/<cell>/char/typ)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("KULS_CHAR_JOBS", "2")))
    ap.add_argument("--lef", type=Path, help="LEF for the area (default cells/<cell>/<cell>.lef)")
    ap.add_argument("--area", type=float, help="area in um^2 instead of the LEF SIZE (development only)")
    ap.add_argument("--vmin", type=Path, help="kuls.vmin/2 result for input_voltage_range "
                                              "(default reports/results/vmin_<cell>.json)")
    a = ap.parse_args(argv)
    netlist = a.netlist or default_netlist(a.cell)
    if not netlist.is_file():
        print(f"netlist {netlist} missing", file=sys.stderr)
        return 2
    out = a.out or ROOT / "build" / a.cell / "char" / CORNER["corner"]
    data = characterise(a.cell, netlist, out, jobs=a.jobs, area_um2=a.area, lef=a.lef, vmin=a.vmin)
    name = liberty.library_name(a.cell, data["corner"], data["vdd"], data["vddl"], data["temp"])
    (out / f"{name}.lib").write_text(liberty.write_liberty(data))
    print(f"{a.cell}: {data['runs']} runs, {a.jobs} jobs, {data['wall_s']} s wall -> {out / (name + '.lib')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

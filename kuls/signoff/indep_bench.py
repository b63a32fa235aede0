"""Independent re-simulation of every bench figure in the cell's report, and a check of the report itself.

Independent of the bench on purpose: this module imports nothing from kuls (in particular neither kuls.char nor
kuls.views nor kuls.flow). It has its own deck templates (tests/indep/bench_switch.sp, tests/indep/bench_static.sp),
its own reading of the extracted netlist (it calls the extracted subckt `<cell>__pex` directly, in the port order
read from the file, not the wrapper), its own measurements (ngspice `.meas`, no waveform file) and its own supply
charge integration: F sources copy the supply currents into ideal capacitors, so the simulator integrates the
charge with the circuit (gear) and the energy is V x (difference of the integrator at the window edges); a `.meas
INTEG` of the same currents is kept as a second reading. The bench (kuls/char/bench.py) instead writes the
waveforms with wrdata and integrates them with numpy.

What it shares with the bench is the DEFINITION of each figure (read from kuls/char/bench.py's doc, not its code):
  paper bench: A 1 MHz pulse 0..VDDL, 50 % duty, 10 ns edges; 100 fF on X; VDD 1.2 V, VDDL 0.4 V; 27 C.
  "last period" [t0, t0 + T): t0 = A starts its last rising edge. This bench runs 4 periods (the bench 3) and
  measures the 4th, and the 3rd as a steady-state check.
  delay_rise_s / delay_fall_s  A through VDDL/2 -> X through VDD/2, first X crossing after A's (last period)
  delay_s      mean of the two;  edp_js = delay_s x energy_j
  duty         fraction of one period from A's 50 % rise during which X > VDD/2; x_edges = X crossings in it
  energy_rise_j / energy_fall_j  energy delivered by VDD and VDDL over [t0, t0+T/2) / [t0+T/2, t0+T) (whole
               half period, nothing subtracted, A source excluded); energy_j their mean; energy_vdd_j /
               energy_vddl_j the mean per supply
  x_at_a_high_v / x_at_a_low_v   lowest X over the last 50 ns of the A-high plateau / highest X over the last
               50 ns of the period
  static_a_high_w / static_a_low_w  VDD and VDDL power averaged over the last 10 % of a 0.1 s hold at each A
               level (A rises at 100 ns, held high, falls, held low); static_w their mean; per supply
               static_vdd_w / static_vddl_w (mean of both levels) and static_<level>_<supply>_w;
               static_x_at_<level>_v = mean X over that window
  converts     duty in [0.45, 0.55], X within 10 % of VDD of each rail (end of each plateau and after each
               hold), X follows A, exactly 2 X crossings per period, both delays positive

Compared per corner (bench JSON figure b vs this simulation s; pass iff |s - b| <= max(rel x |b|, abs)):
  see TOL below for the tolerances and why. For every comparison the result also records which wrong JSON
  values the tolerance would reject ("catches") and which it would not ("does_not_catch"): x2, x0.5, the other
  edge's value, the other input level's, the other supply's, the other corner's (min for max), 1 - duty (sense
  swapped), the other output level (sense swapped). A does_not_catch entry is a pair too close to tell apart at
  that tolerance; the JSON says so in the entry's "note".
Also checked: the bench JSON's conditions (corner, VDD, VDDL, 27 C, 1 MHz, 10 ns, 100 fF, netlist), its own
arithmetic (delay_s = mean of the edges, energy_j, edp_js, static_w), its verdict vs this bench's verdict, and
the report's bench table (reports/<cell>.md): every printed figure must equal the JSON's at the printed
precision (half a unit of the last printed digit), both corners present, "converts" matching, and the bench
conditions in the table's heading.

    python -m kuls.signoff.indep_bench --cell kuls_tscwls_x1 [--netlist N] [--jobs 2] [--report R] [--results D]
                                       [--json OUT] [--no-cache]
Run folders build/indep_bench/<cell>/<corner>/ (one per corner, the corners run in parallel, one ngspice thread
each); simulated figures cached in build/indep_bench/<cell>/sim.json by the hash of netlist + templates + setup.
Writes build/results/indep_bench_<cell>.json; exit 1 on any failed comparison.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "tests" / "indep"
TEMPLATE_FILES = ("bench_switch.sp", "bench_static.sp")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNERS = ("mos_tt", "mos_ss")

# the paper's bench (brief): the conditions every figure of the report is stated at
VDD, VDDL, TEMP = 1.2, 0.4, 27.0
FREQ_HZ, EDGE_S, LOAD_F = 1e6, 10e-9, 100e-15
PERIOD_S = 1.0 / FREQ_HZ
# this bench's own choices
TD_S = 100e-9            # first A rise
NPER = 4                 # periods simulated; the 4th is measured, the 3rd checks the steady state
PLATEAU_S = 50e-9        # output-level window at the end of each plateau (bench definition)
TSTEP_PS, TMAX_PS = 10, 50
CQ_HI_F, CQ_LO_F = 100e-15, 10e-15   # integrator capacitors (VDD, VDDL): ~1 V per 100 fC / 10 fC
HOLD_S = 0.1             # static: each A level held 0.1 s, averaged over the last 10 % (bench definition)
AVG_FRAC = 0.1
STATIC_TSTEP_US, STATIC_TMAX_US = 1.0, 10.0

# tolerances (rel, abs in SI units); the tolerance is taken on the bench JSON's figure.  Why:
#  - both benches simulate the same netlist with the same models and the same figure definitions, so a correct
#    figure agrees to far better than these: measured on the extracted netlist (and on the schematic), delays to
#    0.01 %, energies to 0.3 % (0.5 % schematic), duty to 1e-5, uncontaminated static powers to 0.001 %, plateau
#    levels to 1 uV (see "agreement" in the result: this bench's own integrator vs .meas INTEG 0.08 %, last vs
#    previous period <= 0.12 ps). The tolerances leave >= 4x room for a bench re-run with other step settings;
#  - and they stay below the gaps they must resolve: rise vs fall delay at mos_ss is only 2.5 % apart on the
#    extracted netlist (so not 5 %: 1 %), energy VDDL tt vs ss 2.7 %, duty vs 1 - duty 2.6e-3 (tt);
#  - static power: 10 % (not 20 %): the cell's static states are settled at the end of the 0.1 s holds (drift
#    last vs earlier window 1.000000 here), so there is no settling noise to absorb; 0.1 pW floor for the VDDL
#    parts at mos_ss (0.75 pW), where x0.5 must still show.
TOL = {
    # the two methods agree far closer than these (kuls_tscwls_x1, 2026-12-17: delays within 0.12 %, energies
    # within 0.41 % (0.08 fJ of a 20 fJ edge), static power within 1e-6); the tolerances sit between that and the
    # nearest wrong value they must reject: a well-balanced cell's rise and fall delays are 0.5 % apart at mos_ss
    # (each 0.26 % from their mean), and its tt and ss energies per transition 0.6 % apart
    "delay": (0.002, 2e-12),     # 0.2 % or 2 ps
    "duty": (0.0, 1e-4),         # 1e-4 = 0.1 ns of the 1 us period; duty - 0.5 = (fall - rise delay) / T, the
                                 # methods agree to 1e-5 (12 ps); 1 - duty of a 0.50018 duty is 3.5e-4 away
    "energy": (0.005, 0.01e-15), # 0.5 % or 0.01 fJ
    "edp": (0.007, 0.0),         # a delay times an energy: the two relative tolerances added
    "static": (0.10, 0.1e-12),   # 10 % or 0.1 pW
    "level": (0.0, 0.02),        # 20 mV on an output level (1.7 % of VDD); the other level is 1.2 V away
}
SWING_FRAC, DUTY_MIN, DUTY_MAX = 0.10, 0.45, 0.55
CONSIST_REL = 1e-6             # the JSON's own arithmetic (mean, product) to 1 ppm


# ------------------------------------------------------------------------------------------ netlist

def _subckts(netlist: Path) -> dict[str, list[str]]:
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    out = {}
    for m in re.finditer(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", text, re.I | re.M):
        out[m.group(1)] = [p for p in m.group(2).split() if "=" not in p]
    return out


def dut_of(netlist: Path, cell: str) -> tuple[str, list[str]]:
    """The subckt to call and its port order: the extracted `<cell>__pex` itself when present (its own port
    order, read from the file; the wrapper is not used), else `<cell>`."""
    subs = {k.lower(): (k, v) for k, v in _subckts(netlist).items()}
    for name in (f"{cell}__pex", cell):
        if name.lower() in subs:
            real, ports = subs[name.lower()]
            if sorted(p.upper() for p in ports) != ["A", "VDD", "VDDL", "VSS", "X"]:
                raise ValueError(f"{netlist}: .subckt {real} ports {ports}, expected A X VDD VDDL VSS in some order")
            return real, ports
    raise ValueError(f"{netlist}: no .subckt {cell}__pex or {cell}")


NETS = {"A": "nin", "X": "nout", "VDD": "nvdd", "VDDL": "nvddl", "VSS": "nvss"}


def _g(x: float) -> str:
    return f"{x:.10g}"


def switch_deck(netlist: Path, cell: str, corner: str) -> str:
    sub, ports = dut_of(netlist, cell)
    T = PERIOD_S
    t0 = TD_S + (NPER - 1) * T
    ns = 1e9
    return Template((TEMPLATES / "bench_switch.sp").read_text()).substitute(
        corner=corner, netlist=str(netlist.resolve()), temp=_g(TEMP), vdd=_g(VDD), vddl=_g(VDDL),
        period_ns=_g(T * ns), edge_ns=_g(EDGE_S * ns), pw_ns=_g((T / 2 - EDGE_S) * ns), td_ns=_g(TD_S * ns),
        nper=NPER, load_ff=_g(LOAD_F * 1e15), t0_ns=_g(t0 * ns), t1_ns=_g((t0 + T) * ns), th_ns=_g((t0 + T / 2) * ns),
        tp_ns=_g((t0 - T) * ns), a50_ns=_g((t0 + EDGE_S / 2) * ns), cq_hi_ff=_g(CQ_HI_F * 1e15),
        cq_lo_ff=_g(CQ_LO_F * 1e15), ports=" ".join(NETS[p.upper()] for p in ports), subckt=sub,
        tstep_ps=TSTEP_PS, tmax_ps=TMAX_PS, tstop_ns=_g((t0 + T + 2 * EDGE_S) * ns),
        vin50=_g(VDDL / 2), vout50=_g(VDD / 2), plateau_ns=_g(PLATEAU_S * ns),
        hi_from_ns=_g((t0 + T / 2 - PLATEAU_S) * ns), lo_from_ns=_g((t0 + T - PLATEAU_S) * ns))


def static_times() -> dict:
    e1 = TD_S + EDGE_S + HOLD_S           # A starts to fall
    e2 = e1 + EDGE_S + HOLD_S             # end
    w = AVG_FRAC * HOLD_S
    return {"e1": e1, "e2": e2, "w": w}


def static_deck(netlist: Path, cell: str, corner: str) -> str:
    sub, ports = dut_of(netlist, cell)
    st = static_times()
    e1, e2, w = st["e1"], st["e2"], st["w"]
    ms, ns = 1e3, 1e9
    return Template((TEMPLATES / "bench_static.sp").read_text()).substitute(
        corner=corner, netlist=str(netlist.resolve()), temp=_g(TEMP), vdd=_g(VDD), vddl=_g(VDDL),
        td_ns=_g(TD_S * ns), edge_ns=_g(EDGE_S * ns), t_hi_ns=_g((TD_S + EDGE_S) * ns), hold_ms=_g(HOLD_S * ms),
        avg_ms=_g(w * ms), early_ms=_g(3 * w * ms), load_ff=_g(LOAD_F * 1e15), e1_ms=_g(e1 * ms),
        e1f_ms=_g((e1 + EDGE_S) * ms), e2_ms=_g(e2 * ms), ports=" ".join(NETS[p.upper()] for p in ports),
        subckt=sub, tstep_us=_g(STATIC_TSTEP_US), tmax_us=_g(STATIC_TMAX_US),
        a1_from_ms=_g((e1 - w) * ms), a0_from_ms=_g((e2 - w) * ms),
        a1_early_from_ms=_g((e1 - 4 * w) * ms), a1_early_to_ms=_g((e1 - 3 * w) * ms),
        a0_early_from_ms=_g((e2 - 4 * w) * ms), a0_early_to_ms=_g((e2 - 3 * w) * ms))


# ------------------------------------------------------------------------------------------ runs

def _ngspice(folder: Path, name: str, deck: str) -> dict:
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, errors="replace", timeout=3600)
    (folder / f"{name}.out").write_text(p.stdout)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice {name}.sp failed in {folder} (rc {p.returncode})")
    vals = {}
    for key, val in re.findall(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
        vals[key] = float(val)
    return vals


def run_corner(netlist: Path, cell: str, corner: str, folder: Path) -> dict:
    """Both decks of one corner, one after the other, in one run folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    t = time.monotonic()
    sw = _ngspice(folder, "bench_switch", switch_deck(netlist, cell, corner))
    t_sw = time.monotonic() - t
    t = time.monotonic()
    st = _ngspice(folder, "bench_static", static_deck(netlist, cell, corner))
    t_st = time.monotonic() - t
    for n in ("ta_r", "ta_f", "dqhi_rise", "dqhi_fall", "dqlo_rise", "dqlo_fall", "x_hi", "x_lo",
              "ihi_rise", "ihi_fall", "ilo_rise", "ilo_fall"):
        if n not in sw:
            raise RuntimeError(f"{corner}: measure {n} missing (see {folder}/bench_switch.out)")
    for n in ("i_hi_a1", "i_lo_a1", "i_hi_a0", "i_lo_a0", "x_a1", "x_a0"):
        if n not in st:
            raise RuntimeError(f"{corner}: measure {n} missing (see {folder}/bench_static.out)")
    return {"switch": sw, "static": st, "runtime_s": {"switch": round(t_sw, 1), "static": round(t_st, 1)}}


def figures(raw: dict) -> dict:
    """The bench's figures (same keys, SI units) from one corner's measures."""
    sw, st = raw["switch"], raw["static"]
    T = PERIOD_S
    t0 = TD_S + (NPER - 1) * T
    th, t1, a50 = t0 + T / 2, t0 + T, t0 + EDGE_S / 2
    f: dict = {"vdd_v": VDD, "vddl_v": VDDL, "period_s": T}
    # a delay counts when X answers A's edge in the same half period (A crossing < X crossing < A's next edge)
    ok_r = all(sw.get(k) is not None for k in ("d_rise", "ta_r", "tx_r")) and sw["ta_r"] < sw["tx_r"] < th
    ok_f = all(sw.get(k) is not None for k in ("d_fall", "ta_f", "tx_f")) and sw["ta_f"] < sw["tx_f"] < t1
    f["delay_rise_s"] = sw["d_rise"] if ok_r else None
    f["delay_fall_s"] = sw["d_fall"] if ok_f else None
    f["delay_s"] = (f["delay_rise_s"] + f["delay_fall_s"]) / 2 \
        if f["delay_rise_s"] is not None and f["delay_fall_s"] is not None else None
    cr = [sw.get(k) for k in ("tx_c1", "tx_c2", "tx_c3")]
    inside = [c for c in cr if c is not None and c < a50 + T]
    f["x_edges"] = len(inside)          # 3 means "3 or more"
    if len(inside) == 2 and sw.get("tx_r") is not None and abs(inside[0] - sw["tx_r"]) < 1e-11 \
            and sw.get("x_high_time") is not None:
        f["duty"] = sw["x_high_time"] / T               # X low at a50, one rise then one fall in the window
    elif not inside:                                    # no edge: stuck high (1) or stuck low (0)
        f["duty"] = 1.0 if sw["x_lo"] > VDD / 2 else 0.0 if sw["x_hi"] < VDD / 2 else None
    else:
        f["duty"] = None
    f["x_at_a_high_v"], f["x_at_a_low_v"] = sw["x_hi"], sw["x_lo"]
    e = {"rise_vdd": VDD * sw["dqhi_rise"] * CQ_HI_F, "fall_vdd": VDD * sw["dqhi_fall"] * CQ_HI_F,
         "rise_vddl": VDDL * sw["dqlo_rise"] * CQ_LO_F, "fall_vddl": VDDL * sw["dqlo_fall"] * CQ_LO_F}
    f["energy_rise_j"] = e["rise_vdd"] + e["rise_vddl"]
    f["energy_fall_j"] = e["fall_vdd"] + e["fall_vddl"]
    f["energy_j"] = (f["energy_rise_j"] + f["energy_fall_j"]) / 2
    f["energy_vdd_j"] = (e["rise_vdd"] + e["fall_vdd"]) / 2
    f["energy_vddl_j"] = (e["rise_vddl"] + e["fall_vddl"]) / 2
    f["edp_js"] = f["delay_s"] * f["energy_j"] if f["delay_s"] is not None else None
    # second reading of the energy: .meas INTEG of the supply currents
    integ_rise = -VDD * sw["ihi_rise"] - VDDL * sw["ilo_rise"]
    integ_fall = -VDD * sw["ihi_fall"] - VDDL * sw["ilo_fall"]
    f["check_energy_integ_rise_j"], f["check_energy_integ_fall_j"] = integ_rise, integ_fall
    # steady state: the period before the measured one
    f["check_prev_delay_rise_s"], f["check_prev_delay_fall_s"] = sw.get("p_rise"), sw.get("p_fall")
    for lvl, k in (("a_high", "a1"), ("a_low", "a0")):
        pv, pl = -VDD * st[f"i_hi_{k}"], -VDDL * st[f"i_lo_{k}"]
        f[f"static_{lvl}_vdd_w"], f[f"static_{lvl}_vddl_w"] = pv, pl
        f[f"static_{lvl}_w"] = pv + pl
        early = -VDD * st.get(f"j_hi_{k}", float("nan")) - VDDL * st.get(f"j_lo_{k}", float("nan"))
        f[f"check_static_{lvl}_drift"] = (pv + pl) / early if early else None
        f[f"static_x_at_{lvl}_v"] = st[f"x_{k}"]
    f["static_w"] = (f["static_a_high_w"] + f["static_a_low_w"]) / 2
    f["static_vdd_w"] = (f["static_a_high_vdd_w"] + f["static_a_low_vdd_w"]) / 2
    f["static_vddl_w"] = (f["static_a_high_vddl_w"] + f["static_a_low_vddl_w"]) / 2
    return f


def verdict(f: dict) -> tuple[bool, list[str]]:
    """The paper's criterion as this bench reads it (own code)."""
    why = []
    if f.get("duty") is None or not DUTY_MIN <= f["duty"] <= DUTY_MAX:
        why.append(f"duty {f.get('duty')} outside [{DUTY_MIN}, {DUTY_MAX}]")
    for k, rail in (("x_at_a_high_v", 1), ("static_x_at_a_high_v", 1), ("x_at_a_low_v", 0), ("static_x_at_a_low_v", 0)):
        v = f.get(k)
        if v is None or (v < (1 - SWING_FRAC) * VDD if rail else v > SWING_FRAC * VDD):
            why.append(f"{k} = {v} V: not within 10 % of {'VDD' if rail else 'VSS'}")
    if f.get("x_edges") != 2:
        why.append(f"X crosses VDD/2 {f.get('x_edges')} times in the period (expected 2)")
    for k in ("delay_rise_s", "delay_fall_s"):
        if f.get(k) is None or f[k] <= 0:
            why.append(f"{k} missing or not positive")
    return not why, why


def inputs_hash(netlist: Path, corners) -> str:
    h = hashlib.sha256()
    h.update(netlist.read_bytes())
    for n in TEMPLATE_FILES:
        h.update((TEMPLATES / n).read_bytes())
    h.update(json.dumps([list(corners), VDD, VDDL, TEMP, FREQ_HZ, EDGE_S, LOAD_F, TD_S, NPER, PLATEAU_S, TSTEP_PS,
                         TMAX_PS, CQ_HI_F, CQ_LO_F, HOLD_S, AVG_FRAC, STATIC_TSTEP_US, STATIC_TMAX_US]).encode())
    return h.hexdigest()[:16]


def simulate(netlist: Path, cell: str, out: Path, corners=CORNERS, jobs: int = 2, use_cache: bool = True) -> dict:
    """Both corners in parallel (one ngspice thread each); cached in out/sim.json by the inputs' hash."""
    key = inputs_hash(netlist, corners)
    cache = out / "sim.json"
    if use_cache and cache.is_file():
        old = json.loads(cache.read_text())
        if old.get("key") == key:
            old["cached"] = True
            return old
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {c: ex.submit(run_corner, netlist, cell, c, out / c) for c in corners}
        raws = {c: f.result() for c, f in futs.items()}
    sub, ports = dut_of(netlist, cell)
    res = {"key": key, "netlist": str(netlist), "dut": {"subckt": sub, "ports": ports},
           "wall_s": round(time.monotonic() - t0, 1), "cached": False, "corners": {}}
    for c, raw in raws.items():
        f = figures(raw)
        ok, why = verdict(f)
        res["corners"][c] = {"figures": f, "converts": ok, "reasons": why, "raw": raw,
                             "runtime_s": raw["runtime_s"], "run_folder": str(out / c)}
    cache.write_text(json.dumps(res, indent=1) + "\n")
    return res


# ------------------------------------------------------------------------------------------ comparison

def within(ref: float, val: float, rel: float, abs_: float) -> bool:
    """|val - ref| <= max(rel * |ref|, abs) -- the tolerance is taken on the reference (bench JSON) figure."""
    return abs(val - ref) <= max(rel * abs(ref), abs_)


def _check(corner: str, name: str, kind: str, bench_v, sim_v, wrong: dict) -> dict:
    rel, ab = TOL[kind]
    ok = bench_v is not None and sim_v is not None and within(bench_v, sim_v, rel, ab)
    catches, misses = [], []
    if sim_v is not None:
        for why, w in wrong.items():
            if w is None:
                continue
            (misses if within(w, sim_v, rel, ab) else catches).append(why)
    c = {"corner": corner, "name": name, "kind": kind, "bench": bench_v, "simulated": sim_v,
         "diff_pct": (sim_v - bench_v) / bench_v * 100 if ok is not None and bench_v and sim_v is not None else None,
         "tolerance": f"max({rel * 100:g} %, {ab:g})", "pass": ok, "catches": catches, "does_not_catch": misses}
    if misses:
        c["note"] = ("too close to tell apart at this tolerance: " + "; ".join(
            f"{m} = {wrong[m]:.4g} vs simulated {sim_v:.4g}" for m in misses))
    return c


def _other(c: str, corners) -> str | None:
    o = [x for x in corners if x != c]
    return o[0] if len(o) == 1 else None


def compare_figures(bench: dict, sim: dict) -> list[dict]:
    """bench: {corner: bench JSON}; sim: simulate()'s result. One check per figure and corner."""
    corners = list(sim["corners"])
    checks = []
    for c in corners:
        if c not in bench:
            checks.append({"corner": c, "name": "bench JSON present", "kind": "presence", "pass": False,
                           "bench": None, "simulated": "simulated", "catches": [], "does_not_catch": []})
            continue
        b, s = bench[c]["figures"], sim["corners"][c]["figures"]
        oc = _other(c, corners)
        ob = bench[oc]["figures"] if oc and oc in bench else {}

        def std(k, extra=None, scale=True):
            v = b.get(k)
            w = {}
            if scale and v is not None:
                w.update({"x2": 2 * v, "x0.5": 0.5 * v})
            w.update(extra or {})
            if ob.get(k) is not None:
                w[f"{oc} value (corner swapped, min for max)"] = ob[k]
            return w

        def add(k, kind, extra=None, scale=True):
            checks.append(_check(c, k, kind, b.get(k), s.get(k), std(k, extra, scale)))

        add("delay_rise_s", "delay", {"delay_fall_s (edge swapped)": b.get("delay_fall_s")})
        add("delay_fall_s", "delay", {"delay_rise_s (edge swapped)": b.get("delay_rise_s")})
        add("delay_s", "delay", {"delay_rise_s for the mean": b.get("delay_rise_s"),
                                 "delay_fall_s for the mean": b.get("delay_fall_s")})
        add("duty", "duty", {"1 - duty (sense swapped)": 1 - b["duty"] if b.get("duty") is not None else None})
        add("energy_rise_j", "energy", {"energy_fall_j (edge swapped)": b.get("energy_fall_j")})
        add("energy_fall_j", "energy", {"energy_rise_j (edge swapped)": b.get("energy_rise_j")})
        add("energy_j", "energy", {"energy_rise_j for the mean": b.get("energy_rise_j"),
                                   "energy_fall_j for the mean": b.get("energy_fall_j")})
        add("energy_vdd_j", "energy", {"energy_vddl_j (supply swapped)": b.get("energy_vddl_j")})
        add("energy_vddl_j", "energy", {"energy_vdd_j (supply swapped)": b.get("energy_vdd_j")})
        add("edp_js", "edp")
        add("static_a_high_w", "static", {"static_a_low_w (input level swapped)": b.get("static_a_low_w")})
        add("static_a_low_w", "static", {"static_a_high_w (input level swapped)": b.get("static_a_high_w")})
        add("static_w", "static", {"static_a_high_w for the mean": b.get("static_a_high_w"),
                                   "static_a_low_w for the mean": b.get("static_a_low_w")})
        add("static_vdd_w", "static", {"static_vddl_w (supply swapped)": b.get("static_vddl_w")})
        add("static_vddl_w", "static", {"static_vdd_w (supply swapped)": b.get("static_vdd_w")})
        for lvl, olvl in (("a_high", "a_low"), ("a_low", "a_high")):
            for sup, osup in (("vdd", "vddl"), ("vddl", "vdd")):
                add(f"static_{lvl}_{sup}_w", "static",
                    {f"static_{olvl}_{sup}_w (input level swapped)": b.get(f"static_{olvl}_{sup}_w"),
                     f"static_{lvl}_{osup}_w (supply swapped)": b.get(f"static_{lvl}_{osup}_w")})
        add("x_at_a_high_v", "level", {"x_at_a_low_v (sense swapped)": b.get("x_at_a_low_v")}, scale=False)
        add("x_at_a_low_v", "level", {"x_at_a_high_v (sense swapped)": b.get("x_at_a_high_v")}, scale=False)
        add("static_x_at_a_high_v", "level", {"static_x_at_a_low_v (sense swapped)": b.get("static_x_at_a_low_v")},
            scale=False)
        add("static_x_at_a_low_v", "level", {"static_x_at_a_high_v (sense swapped)": b.get("static_x_at_a_high_v")},
            scale=False)
        # exact ones: the edge count, the sense, the verdict
        checks.append({"corner": c, "name": "x_edges", "kind": "exact", "bench": b.get("x_edges"),
                       "simulated": s.get("x_edges"), "pass": b.get("x_edges") == s.get("x_edges"),
                       "catches": ["any other count"], "does_not_catch": []})
        bs = b.get("x_at_a_high_v") is not None and b.get("x_at_a_low_v") is not None \
            and b["x_at_a_high_v"] > VDD / 2 > b["x_at_a_low_v"]
        ss = s["x_at_a_high_v"] > VDD / 2 > s["x_at_a_low_v"]
        checks.append({"corner": c, "name": "sense (X follows A)", "kind": "exact", "bench": bs, "simulated": ss,
                       "pass": bs and ss, "catches": ["inverted sense in the JSON or the cell"], "does_not_catch": []})
        sv = sim["corners"][c]["converts"]
        jv = bench[c].get("judge", {}).get("pass")
        checks.append({"corner": c, "name": "converts (paper criterion)", "kind": "exact", "bench": jv,
                       "simulated": sv, "pass": jv is True and sv is True,
                       "reasons": sim["corners"][c]["reasons"] + bench[c].get("judge", {}).get("reasons", []),
                       "catches": ["a verdict that disagrees", "a cell that does not convert"], "does_not_catch": []})
    return checks


def check_bench_json(bench: dict, netlist: Path, corners) -> list[dict]:
    """The JSON's conditions and its own arithmetic (so a figure edited alone shows even before simulating)."""
    checks = []
    for c in corners:
        if c not in bench:
            continue
        j, f, s = bench[c], bench[c].get("figures", {}), bench[c].get("setup", {})
        want = {"corner": c, "temp_c": TEMP, "setup.vdd": VDD, "setup.vddl": VDDL, "setup.freq_hz": FREQ_HZ,
                "setup.edge_s": EDGE_S, "setup.cload_f": LOAD_F, "setup.temp_c": TEMP, "setup.corner": c,
                "netlist_kind": "pex"}
        bad = []
        for k, v in want.items():
            got = s.get(k[6:]) if k.startswith("setup.") else j.get(k)
            ok = got == v if isinstance(v, str) else (got is not None and math.isclose(got, v, rel_tol=1e-9))
            if not ok:
                bad.append(f"{k} = {got!r} (want {v!r})")
        jn = j.get("netlist")
        jn_path = Path(jn) if jn else None
        if jn_path is not None and not jn_path.is_absolute():
            jn_path = ROOT / jn_path
        if jn_path is None or not jn_path.exists() or jn_path.resolve() != netlist.resolve():
            bad.append(f"netlist {jn!r} is not the simulated {netlist}")
        checks.append({"corner": c, "name": "bench JSON conditions (paper bench, corner, netlist)",
                       "kind": "conditions", "bench": j.get("setup"), "simulated": None, "pass": not bad,
                       "reasons": bad, "catches": ["other corner / supply / load / frequency / netlist"],
                       "does_not_catch": []})
        arith = {
            "delay_s = mean(delay_rise_s, delay_fall_s)": (f.get("delay_s"), _mean(f.get("delay_rise_s"), f.get("delay_fall_s"))),
            "energy_j = mean(energy_rise_j, energy_fall_j)": (f.get("energy_j"), _mean(f.get("energy_rise_j"), f.get("energy_fall_j"))),
            "energy_j = energy_vdd_j + energy_vddl_j": (f.get("energy_j"), _sum(f.get("energy_vdd_j"), f.get("energy_vddl_j"))),
            "edp_js = delay_s x energy_j": (f.get("edp_js"), f["delay_s"] * f["energy_j"]
                                           if f.get("delay_s") is not None and f.get("energy_j") is not None else None),
            "static_w = mean(static_a_high_w, static_a_low_w)": (f.get("static_w"), _mean(f.get("static_a_high_w"), f.get("static_a_low_w"))),
            "static_a_high_w = vdd + vddl": (f.get("static_a_high_w"), _sum(f.get("static_a_high_vdd_w"), f.get("static_a_high_vddl_w"))),
            "static_a_low_w = vdd + vddl": (f.get("static_a_low_w"), _sum(f.get("static_a_low_vdd_w"), f.get("static_a_low_vddl_w"))),
        }
        for name, (a, b) in arith.items():
            ok = a is not None and b is not None and math.isclose(a, b, rel_tol=CONSIST_REL, abs_tol=1e-30)
            checks.append({"corner": c, "name": f"bench JSON arithmetic: {name}", "kind": "consistency",
                           "bench": a, "simulated": b, "pass": ok, "tolerance": f"{CONSIST_REL:g} relative",
                           "catches": ["one figure edited alone"], "does_not_catch": []})
    return checks


def _mean(a, b):
    return (a + b) / 2 if a is not None and b is not None else None


def _sum(a, b):
    return a + b if a is not None and b is not None else None


# ------------------------------------------------------------------------------------------ the report

REPORT_COLS = {  # header text in reports/<cell>.md -> how to read the cell
    "corner": "corner", "delay ns (rise / fall)": "delay", "E/transition fJ": "energy", "static nW": "static",
    "EDP fJ·ns": "edp", "duty": "duty", "converts": "converts"}
NUM = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def parse_report(text: str) -> dict:
    """{'heading': str, 'rows': {corner: {'delay_s': '11.60', 'delay_rise_s': ..., ...}}} from the bench table.
    Values stay strings (their printed precision matters)."""
    lines = text.splitlines()
    head_i = next((i for i, ln in enumerate(lines) if ln.startswith("## Bench")), None)
    if head_i is None:
        raise ValueError("report: no '## Bench' section")
    hdr_i = next((i for i in range(head_i, len(lines)) if lines[i].startswith("| corner |")), None)
    if hdr_i is None:
        raise ValueError("report: no bench table header")
    cols = [x.strip() for x in lines[hdr_i].strip().strip("|").split("|")]
    missing = [c for c in REPORT_COLS if c not in cols]
    if missing:
        raise ValueError(f"report: bench table lacks columns {missing}")
    rows = {}
    for ln in lines[hdr_i + 2:]:
        if not ln.startswith("|"):
            break
        cells = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(cells) != len(cols):
            raise ValueError(f"report: row with {len(cells)} cells, header has {len(cols)}: {ln}")
        r = dict(zip(cols, cells))
        row = {}
        m = re.fullmatch(NUM + r"\s*\(\s*" + NUM + r"\s*/\s*" + NUM + r"\s*\)", r["delay ns (rise / fall)"])
        if not m:
            raise ValueError(f"report: delay cell {r['delay ns (rise / fall)']!r} not 'mean (rise / fall)'")
        row["delay_s"], row["delay_rise_s"], row["delay_fall_s"] = m.groups()
        for col, key in (("E/transition fJ", "energy_j"), ("static nW", "static_w"), ("EDP fJ·ns", "edp_js"),
                         ("duty", "duty")):
            if not re.fullmatch(NUM, r[col]):
                raise ValueError(f"report: {col} cell {r[col]!r} is not a number")
            row[key] = r[col]
        row["converts"] = r["converts"]
        rows[r["corner"]] = row
    return {"heading": lines[head_i], "rows": rows}


REPORT_SCALE = {"delay_s": 1e9, "delay_rise_s": 1e9, "delay_fall_s": 1e9, "energy_j": 1e15, "static_w": 1e9,
                "edp_js": 1e24, "duty": 1.0}


def _printed_matches(printed: str, value) -> tuple[bool, float]:
    """True iff `printed` is `value` rounded to the printed number of decimals (half a unit of the last digit)."""
    if value is None:
        return False, float("nan")
    dec = len(printed.split(".")[1]) if "." in printed else 0
    half = 0.5 * 10 ** (-dec)
    return abs(float(printed) - value) <= half * (1 + 1e-9) + 1e-12 * abs(value), half


def compare_report(report_text: str, bench: dict, sim: dict, corners) -> list[dict]:
    checks = []
    try:
        rep = parse_report(report_text)
    except ValueError as e:
        return [{"corner": None, "name": "report bench table readable", "kind": "report", "pass": False,
                 "bench": None, "simulated": str(e), "catches": [], "does_not_catch": []}]
    h = rep["heading"]
    want = ["1 MHz", "50 %", "10 ns edges", "100 fF", f"VDD {VDD:g} V", f"VDDL {VDDL:g} V", f"{TEMP:g} °C"]
    miss = [w for w in want if w not in h]
    checks.append({"corner": None, "name": "report bench heading states the paper bench", "kind": "report",
                   "bench": h, "simulated": ", ".join(want), "pass": not miss, "reasons": miss,
                   "catches": ["another bench condition in the heading"], "does_not_catch": []})
    extra = sorted(set(rep["rows"]) - set(corners))
    checks.append({"corner": None, "name": "report bench table has exactly the simulated corners", "kind": "report",
                   "bench": sorted(rep["rows"]), "simulated": list(corners), "pass": not extra and all(
                       c in rep["rows"] for c in corners), "catches": ["missing or extra corner row"],
                   "does_not_catch": []})
    for c in corners:
        row = rep["rows"].get(c)
        if row is None or c not in bench:
            continue
        f = bench[c]["figures"]
        oc = _other(c, corners)
        for key, scale in REPORT_SCALE.items():
            v = f.get(key)
            ok, half = _printed_matches(row[key], v * scale if v is not None else None)
            # what a wrong row would look like: the other corner's figure, x2
            wrong = {"x2": 2 * v * scale if v is not None else None}
            if oc and oc in bench and bench[oc]["figures"].get(key) is not None:
                wrong[f"{oc} value (corner swapped)"] = bench[oc]["figures"][key] * scale
            catches = [n for n, w in wrong.items() if w is not None and not _printed_matches(f"{w:.{_dec(row[key])}f}", v * scale)[0]]
            misses = [n for n in wrong if n not in catches and wrong[n] is not None]
            checks.append({"corner": c, "name": f"report {key}", "kind": "report", "bench": v * scale if v is not None else None,
                           "printed": row[key], "simulated": sim["corners"][c]["figures"].get(key, 0) * scale
                           if sim["corners"][c]["figures"].get(key) is not None else None,
                           "tolerance": f"printed precision (+-{half:g})", "pass": ok, "catches": catches,
                           "does_not_catch": misses})
        jv = bench[c].get("judge", {}).get("pass")
        want_c = "yes" if jv and sim["corners"][c]["converts"] else "NO"
        checks.append({"corner": c, "name": "report converts", "kind": "report", "bench": jv, "printed": row["converts"],
                       "simulated": sim["corners"][c]["converts"], "pass": row["converts"] == want_c,
                       "catches": ["yes for a failing bench, NO for a passing one"], "does_not_catch": []})
    return checks


def _dec(printed: str) -> int:
    return len(printed.split(".")[1]) if "." in printed else 0


# ------------------------------------------------------------------------------------------ driver

def default_netlist(cell: str) -> Path:
    return ROOT / "build" / cell / "pex" / f"{cell}.pex.spice"


def load_bench(results: Path, cell: str, corners) -> dict:
    out = {}
    for c in corners:
        p = results / f"bench_{cell}_{c}.json"
        if p.is_file():
            out[c] = json.loads(p.read_text())
    return out


def agreement(sim: dict) -> dict:
    """This bench's internal cross-checks: integrator vs .meas INTEG, last vs previous period, static drift."""
    out = {}
    for c, r in sim["corners"].items():
        f = r["figures"]
        a = {"energy_integrator_vs_integ_pct": {
                e: (f[f"energy_{e}_j"] / f[f"check_energy_integ_{e}_j"] - 1) * 100 for e in ("rise", "fall")},
             "static_drift_last_vs_earlier": {lvl: f.get(f"check_static_{lvl}_drift") for lvl in ("a_high", "a_low")}}
        if None not in (f.get("check_prev_delay_rise_s"), f.get("check_prev_delay_fall_s"), f.get("delay_rise_s"),
                        f.get("delay_fall_s")):
            a["delay_last_vs_previous_period_ps"] = {
                "rise": (f["delay_rise_s"] - f["check_prev_delay_rise_s"]) * 1e12,
                "fall": (f["delay_fall_s"] - f["check_prev_delay_fall_s"]) * 1e12}
        out[c] = a
    return out


def run(cell: str, netlist: Path, results: Path, report: Path, jobs: int = 2, corners=CORNERS,
        out: Path | None = None, use_cache: bool = True) -> dict:
    out = out or ROOT / "build" / "indep_bench" / cell
    sim = simulate(netlist, cell, out, corners, jobs, use_cache)
    bench = load_bench(results, cell, corners)
    checks = check_bench_json(bench, netlist, corners) + compare_figures(bench, sim)
    if report.is_file():
        checks += compare_report(report.read_text(), bench, sim, corners)
    else:
        checks.append({"corner": None, "name": "report present", "kind": "report", "pass": False, "bench": None,
                       "simulated": str(report), "catches": [], "does_not_catch": []})
    return {"schema": "kuls.indep_bench/1", "cell": cell, "netlist": str(netlist), "dut": sim["dut"],
            "report": str(report), "corners": list(corners), "sim_wall_s": sim["wall_s"], "sim_cached": sim["cached"],
            "runtime_s": {c: sim["corners"][c]["runtime_s"] for c in corners},
            "tolerances": {k: {"rel": r, "abs": a} for k, (r, a) in TOL.items()},
            "simulated": {c: sim["corners"][c]["figures"] for c in corners},
            "converts": {c: {"pass": sim["corners"][c]["converts"], "reasons": sim["corners"][c]["reasons"]}
                         for c in corners},
            "agreement": agreement(sim),
            "pass": all(ch["pass"] for ch in checks), "n_checks": len(checks),
            "n_failed": sum(not ch["pass"] for ch in checks), "checks": checks}


def _fmt(v) -> str:
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="independent re-simulation of the report's bench figures")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--results", type=Path, default=ROOT / "build" / "results", help="folder of bench_<cell>_<corner>.json")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-cache", action="store_true")
    ap.add_argument("--json", type=Path, help="result file (default build/results/indep_bench_<cell>.json)")
    a = ap.parse_args(argv)
    netlist = a.netlist or default_netlist(a.cell)
    if not netlist.is_file():
        print(f"indep_bench: netlist {netlist} missing (run `make pex`)", file=sys.stderr)
        return 2
    report = a.report or ROOT / "reports" / f"{a.cell}.md"
    rep = run(a.cell, netlist, a.results, report, a.jobs, use_cache=not a.no_cache)
    path = a.json or ROOT / "build" / "results" / f"indep_bench_{a.cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rep, indent=1) + "\n")
    for c in rep["checks"]:
        line = f"{'PASS' if c['pass'] else 'FAIL'} [{c['corner'] or '-'}] {c['name']}: bench {_fmt(c.get('bench'))}"
        if "printed" in c:
            line += f" printed {c['printed']}"
        line += f" sim {_fmt(c.get('simulated'))}"
        if c.get("diff_pct") is not None:
            line += f" ({c['diff_pct']:+.3f} %, tol {c['tolerance']})"
        if c.get("does_not_catch"):
            line += f"  [does not catch: {', '.join(c['does_not_catch'])}]"
        if c.get("reasons") and not c["pass"]:
            line += f"  {c['reasons']}"
        print(line)
    print(f"indep_bench {a.cell}: {'PASS' if rep['pass'] else 'FAIL'} ({rep['n_failed']} of {rep['n_checks']} failed; "
          f"sim {rep['sim_wall_s']} s{' cached' if rep['sim_cached'] else ''}) -> {path}")
    return 0 if rep["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())

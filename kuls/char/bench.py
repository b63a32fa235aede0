"""The paper's bench on a level-shifter netlist (extracted or schematic), its figures and its judge.

Bench (paper, Sec. 3): A = 1 MHz pulse 0..VDDL, 50 % duty, 10 ns edges; 100 fF on X; VDD 1.2 V, VDDL 0.4 V;
kit corners mos_tt and mos_ss at 27 C. The cell is called as `X... A X VDD VDDL VSS <cell>` (the extracted
netlist's wrapper, kuls.signoff.pex, has the same subckt name and ports as the schematic), VSS is node 0.

Runs (each in its own folder, ngspice one thread, `.option method=gear`; the default trapezoidal method leaves a
spurious decaying ~1 uA on the supply currents after every edge, which ruins the energy and plateau figures):
  tran/   transient, `periods` periods after a delay td; figures from the LAST period only (the first ones are
          start-up: the t=0 operating point with A low is not the state the cell is in after it has switched).
  static/ transient: A rises, is held high for hold_s (0.1 s), falls, is held low for hold_s. Not a DC operating
          point: with A low the node VC only floats (MC4 and MC2 both off) and the DC solution depends on the
          solver's tolerances (two different states came out of `op` on the same netlist); the long hold gives the
          state the cell reaches from its real history and shows how long it takes.

Figure definitions (SI units; "last period" = [t0, t0 + T) with t0 = td + (periods-1) T, the start of the last
rising edge of A; T = 1/f):
  delay_rise_s   A rising through VDDL/2 -> X rising through VDD/2 (last period)
  delay_fall_s   A falling through VDDL/2 -> X falling through VDD/2 (last period)
  delay_s        mean of the two
  duty           fraction of [t0 + tr/2, t0 + tr/2 + T) (one period from A's 50 % rise) during which X > VDD/2,
                 linear interpolation between time points; always defined (stuck high -> 1, stuck low -> 0)
  x_edges        number of X crossings of VDD/2 in that period (2 for a clean output)
  x_at_a_high_v  lowest X over the last 50 ns before A starts to fall (end of the A-high plateau)
  x_at_a_low_v   highest X over the last 50 ns of the last period (end of the A-low plateau)
  energy_rise_j  integral of VDD*I(VDD) + VDDL*I(VDDL) (power delivered by both supplies) over the rising-output
                 window [t0, t0 + T/2); energy_fall_j over [t0 + T/2, t0 + T). Each window starts when A starts
                 its edge and ends when A starts its next one, so it holds the whole transition (input inverter,
                 core, buffer, the 100 fF load) AND the leakage of the rest of the half period: nothing is
                 subtracted. The A source's own energy (charging the input gates) is not included: it is the
                 driver's. Negative supply current (current pushed back into a supply) counts negative.
  energy_j       mean of energy_rise_j and energy_fall_j (= energy of the whole last period / 2)
  energy_vdd_j, energy_vddl_j   the same mean, per supply
  energy_dyn_j   energy_j minus the plateau leakage of the same windows (static_tran_* x T/2 each), reported
                 beside energy_j, never instead of it
  static_a_low_w, static_a_high_w   supply power VDD*I(VDD) + VDDL*I(VDDL) averaged over the last 10 % of each
                 hold (settled); static_w = their mean; static_vdd_w / static_vddl_w per supply (mean of both
                 levels); static_<level>_vdd_w / _vddl_w per supply and level; static_<level>_drift = last-10 %
                 mean / mean over 40..50 % of the hold (1 = settled); static_x_at_<level>_v = X after the hold
  static_tran_a_low_w, static_tran_a_high_w   mean supply power over the last 50 ns of each plateau of the
                 last period (the state after half a period, i.e. what the cell dissipates while toggling)
  edp_js         delay_s x energy_j
"""
from __future__ import annotations

import argparse
import os
import json
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from kuls.char import spice

ROOT = Path(__file__).resolve().parents[2]
PLATEAU = 50e-9  # plateau sampling window at the end of each half period


@dataclass
class BenchSetup:
    corner: str = "mos_tt"
    temp_c: float = 27.0
    vdd: float = 1.2
    vddl: float = 0.4
    freq_hz: float = 1e6
    edge_s: float = 10e-9
    cload_f: float = 100e-15
    periods: int = 3
    td_s: float = 100e-9
    # static: each input level is held this long (an earlier sizing's A-low state took ~1 ms at tt, ~30 ms at ss
    # to settle; the static_*_drift figures show whether it did)
    hold_s: float = 0.1
    # 0.5 ns hid an output oscillation (starting sizes, schematic, mos_ss) that 0.1 ns and 0.02 ns both showed
    max_step_s: float = 0.1e-9

    @property
    def period_s(self) -> float:
        return 1.0 / self.freq_hz

    @property
    def t0(self) -> float:
        return self.td_s + (self.periods - 1) * self.period_s

    @property
    def tstop(self) -> float:
        # two edge times past the last period, so that the duty window (one period from A's 50 % rise) fits
        return self.td_s + self.periods * self.period_s + 2 * self.edge_s


def _header(netlist: Path, s: BenchSetup, title: str) -> str:
    return (f"* KULS bench: {title}\n"
            f"{spice.lib_line(s.corner)}\n"
            f".include {Path(netlist).resolve()}\n"
            f".temp {s.temp_c:g}\n"
            f".option method=gear\n"
            f"VDD vdd 0 DC {s.vdd:.12g}\n"
            f"VDDL vddl 0 DC {s.vddl:.12g}\n")


def tran_deck(netlist: Path, cell: str, s: BenchSetup) -> str:
    T = s.period_s
    pw = T / 2 - s.edge_s  # 50 % duty at the 50 % points
    return (_header(netlist, s, f"{cell} transient {s.corner} {s.temp_c:g}C")
            + f"VA a 0 PULSE(0 {s.vddl:.12g} {s.td_s:.12g} {s.edge_s:.12g} {s.edge_s:.12g} {pw:.12g} {T:.12g})\n"
            f"CL x 0 {s.cload_f:g}\n"
            f"XDUT a x vdd vddl 0 {cell}\n"
            ".control\n" + spice.control_header()
            + f"tran {s.max_step_s / 5:g} {s.tstop:.12g} 0 {s.max_step_s:g}\n"
            "wrdata tran.txt v(a) v(x) i(vdd) i(vddl)\n"
            ".endc\n.end\n")


# integration tolerances for the static deck, tried in turn while ngspice stops with "Timestep too small": with
# the 25 us maximum step of the holds, 7 of 250 local-mismatch samples of kuls_tscwls_x1 stopped at an output edge
# at ngspice's default 1e-3, 3 of 250 at 1e-4, none of those at 1e-5 (a numerical failure, not the cell's: the
# same samples converted in the bench transient); each result records the tolerance it ran with
STATIC_RELTOLS = (1e-4, 1e-5, 1e-6)


def run_static(run_dir: Path, deck_for) -> tuple[str, float]:
    """Run the static deck deck_for(reltol) in run_dir at each STATIC_RELTOLS value until ngspice does not stop
    with "Timestep too small"; returns (log, reltol). Any other failure is raised at once."""
    for i, rt in enumerate(STATIC_RELTOLS):
        d = spice.prepare_run(run_dir)
        spice.write_deck(d, deck_for(rt))
        try:
            return spice.run_ngspice(d), rt
        except spice.SpiceError as e:
            if "Timestep too small" not in str(e) or i == len(STATIC_RELTOLS) - 1:
                raise
    raise AssertionError("unreachable")


def static_deck(netlist: Path, cell: str, s: BenchSetup, reltol: float = STATIC_RELTOLS[0]) -> str:
    """A held high for hold_s after a rising edge, then low for hold_s after a falling edge (edges as the bench)."""
    h, td, tr = s.hold_s, s.td_s, s.edge_s
    pts = [(0, 0), (td, 0), (td + tr, s.vddl), (td + tr + h, s.vddl), (td + 2 * tr + h, 0), (td + 2 * (tr + h), 0)]
    pwl = " ".join(f"{t:.12g} {v:.12g}" for t, v in pts)  # 12 digits: 0.1 s + 10 ns must stay apart
    return (_header(netlist, s, f"{cell} static (long holds) {s.corner} {s.temp_c:g}C")
            + f".option reltol={reltol:g}\n"
            + f"VA a 0 PWL({pwl})\n"
            f"CL x 0 {s.cload_f:g}\n"
            f"XDUT a x vdd vddl 0 {cell}\n"
            ".control\n" + spice.control_header()
            + f"tran {s.max_step_s:g} {td + 2 * (tr + h):.12g} 0 {h / 4000:g}\n"
            "wrdata static.txt v(a) v(x) i(vdd) i(vddl)\n"
            ".endc\n.end\n")


# ---------------------------------------------------------------- waveform analysis (numpy, no simulator)

def crossings(t, v, level):
    """[(time, +1 rising / -1 falling)] of v through level, linearly interpolated."""
    import numpy as np

    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        v0, v1 = v[i], v[i + 1]
        tc = t[i] + (level - v0) * (t[i + 1] - t[i]) / (v1 - v0) if v1 != v0 else t[i]
        out.append((float(tc), 1 if v1 > v0 else -1))
    return out


def _first(cr, direction, after, before):
    for tc, d in cr:
        if d == direction and after <= tc < before:
            return tc
    return None


def _integral(t, y, a, b):
    """Trapezoidal integral of y over [a, b] on the simulator's own time points (interpolated at the ends)."""
    import numpy as np

    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt)) if hasattr(np, "trapezoid") else float(np.trapz(yy, tt))


def _high_fraction(t, v, level, a, b):
    """Fraction of [a, b) during which v > level (linear interpolation between points)."""
    import numpy as np

    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[m], [np.interp(b, t, v)]))
    high = 0.0
    for i in range(len(tt) - 1):
        v0, v1, dt = vv[i] - level, vv[i + 1] - level, tt[i + 1] - tt[i]
        if v0 > 0 and v1 > 0:
            high += dt
        elif v0 > 0 or v1 > 0:
            high += dt * (max(v0, v1) / abs(v1 - v0))
    return high / (b - a)


def analyse_tran(w: dict, s: BenchSetup) -> dict:
    import numpy as np

    t, va, vx = w["time"], w["v(a)"], w["v(x)"]
    p_vdd = -s.vdd * w["i(vdd)"]    # ngspice: source current flows + -> -, so a supplying source reads negative
    p_vddl = -s.vddl * w["i(vddl)"]
    T, t0, tr = s.period_s, s.t0, s.edge_s
    t_fall0 = t0 + T / 2  # A starts to fall
    ca, cx = crossings(t, va, s.vddl / 2), crossings(t, vx, s.vdd / 2)
    ta_r = _first(ca, +1, t0, t0 + T / 2)
    ta_f = _first(ca, -1, t_fall0, t0 + T)
    tx_r = _first(cx, +1, ta_r, t_fall0) if ta_r is not None else None
    tx_f = _first(cx, -1, ta_f, t0 + T) if ta_f is not None else None
    d_r = tx_r - ta_r if tx_r is not None else None
    d_f = tx_f - ta_f if tx_f is not None else None
    a50 = t0 + tr / 2
    if t[-1] < a50 + T:
        raise spice.SpiceError(f"transient ends at {t[-1]:.4g} s, before the duty window ends ({a50 + T:.4g} s)")
    duty = _high_fraction(t, vx, s.vdd / 2, a50, a50 + T)
    x_edges = sum(1 for tc, _ in cx if a50 <= tc < a50 + T)
    hi_m = (t >= t_fall0 - PLATEAU) & (t <= t_fall0)
    lo_m = (t >= t0 + T - PLATEAU) & (t <= t0 + T)
    e = {}
    for name, p in (("vdd", p_vdd), ("vddl", p_vddl)):
        e[f"rise_{name}"] = _integral(t, p, t0, t_fall0)
        e[f"fall_{name}"] = _integral(t, p, t_fall0, t0 + T)
    e_rise = e["rise_vdd"] + e["rise_vddl"]
    e_fall = e["fall_vdd"] + e["fall_vddl"]
    p_tot = p_vdd + p_vddl
    st_hi = _integral(t, p_tot, t_fall0 - PLATEAU, t_fall0) / PLATEAU
    st_lo = _integral(t, p_tot, t0 + T - PLATEAU, t0 + T) / PLATEAU
    energy = (e_rise + e_fall) / 2
    delay = (d_r + d_f) / 2 if d_r is not None and d_f is not None else None
    return {
        "vdd_v": s.vdd, "vddl_v": s.vddl, "period_s": T,
        "delay_rise_s": d_r, "delay_fall_s": d_f, "delay_s": delay,
        "duty": duty, "x_edges": x_edges,
        "x_at_a_high_v": float(np.min(vx[hi_m])), "x_at_a_low_v": float(np.max(vx[lo_m])),
        "energy_rise_j": e_rise, "energy_fall_j": e_fall, "energy_j": energy,
        "energy_vdd_j": (e["rise_vdd"] + e["fall_vdd"]) / 2,
        "energy_vddl_j": (e["rise_vddl"] + e["fall_vddl"]) / 2,
        "energy_dyn_j": energy - (st_hi + st_lo) / 2 * (T / 2),
        "static_tran_a_high_w": st_hi, "static_tran_a_low_w": st_lo,
        "edp_js": delay * energy if delay is not None else None,
    }


def analyse_static(w: dict, s: BenchSetup) -> dict:
    """Mean supply power over the last 10 % of each hold; drift = that mean / the mean over 40..50 % of the hold
    (close to 1 when the hold was long enough to settle)."""
    import numpy as np

    t = w["time"]
    p_vdd = -s.vdd * w["i(vdd)"]
    p_vddl = -s.vddl * w["i(vddl)"]
    h, td, tr = s.hold_s, s.td_s, s.edge_s
    res = {"static_hold_s": h}
    for level, t_end in (("a_high", td + tr + h), ("a_low", td + 2 * (tr + h))):
        a, b = t_end - 0.1 * h, t_end
        pv = _integral(t, p_vdd, a, b) / (b - a)
        pl = _integral(t, p_vddl, a, b) / (b - a)
        early = _integral(t, p_vdd + p_vddl, t_end - 0.6 * h, t_end - 0.5 * h) / (0.1 * h)
        m = (t >= a) & (t <= b)
        res[f"static_{level}_w"] = pv + pl
        res[f"static_{level}_vdd_w"] = pv
        res[f"static_{level}_vddl_w"] = pl
        res[f"static_{level}_drift"] = (pv + pl) / early if early else None
        res[f"static_x_at_{level}_v"] = float(np.mean(w["v(x)"][m]))
    res["static_w"] = (res["static_a_low_w"] + res["static_a_high_w"]) / 2
    res["static_vdd_w"] = (res["static_a_low_vdd_w"] + res["static_a_high_vdd_w"]) / 2
    res["static_vddl_w"] = (res["static_a_low_vddl_w"] + res["static_a_high_vddl_w"]) / 2
    return res


# ---------------------------------------------------------------- judge

DUTY_MIN, DUTY_MAX = 0.45, 0.55
SWING_FRAC = 0.10


@dataclass
class Verdict:
    ok: bool
    reasons: list[str] = field(default_factory=list)

    def __bool__(self) -> bool:
        return self.ok


def judge(f: dict, edges: bool = True) -> Verdict:
    """Pass iff duty in [0.45, 0.55] (inclusive), X within 10 % of VDD of each rail (full swing; in the last
    period and, when the static run's figures are present, after each long hold) and X follows A
    (X high while A is high, low while A is low, and X answers each A edge within its half period).

    With edges=True (the gate) X must also cross VDD/2 exactly twice per period: an output that rings through
    mid-rail after its edge (seen on the schematic at mos_ss and under mismatch) is a double edge downstream.
    edges=False is the paper's criterion alone (duty, swing), reported beside the gate by the VDDL sweep."""
    why: list[str] = []
    vdd = f.get("vdd_v")
    duty = f.get("duty")
    hi, lo = f.get("x_at_a_high_v"), f.get("x_at_a_low_v")
    if vdd is None or duty is None or hi is None or lo is None:
        return Verdict(False, ["figures incomplete: need vdd_v, duty, x_at_a_high_v, x_at_a_low_v"])
    if not DUTY_MIN <= duty <= DUTY_MAX:
        why.append(f"duty {duty:.4f} outside [{DUTY_MIN}, {DUTY_MAX}]")
    if hi < vdd - SWING_FRAC * vdd:
        why.append(f"X high level {hi:.4f} V below VDD - 10 % ({vdd - SWING_FRAC * vdd:.4f} V): not full swing")
    if lo > SWING_FRAC * vdd:
        why.append(f"X low level {lo:.4f} V above VSS + 10 % ({SWING_FRAC * vdd:.4f} V): not full swing")
    for key, rail in (("static_x_at_a_high_v", "high"), ("static_x_at_a_low_v", "low")):
        v = f.get(key)  # after the long holds of the static run, when it was made
        if v is not None and (v < vdd - SWING_FRAC * vdd if rail == "high" else v > SWING_FRAC * vdd):
            why.append(f"X {rail} level after the static hold {v:.4f} V is more than 10 % off its rail")
    if not (hi > vdd / 2 > lo):
        why.append(f"X does not follow A (X={hi:.3f} V while A high, {lo:.3f} V while A low)")
    n_edges = f.get("x_edges")
    if edges and n_edges is not None and n_edges != 2:
        why.append(f"X crosses VDD/2 {n_edges} times in one period (expected 2)"
                   + (": output rings through mid-rail" if n_edges > 2 else ""))
    for k in ("delay_rise_s", "delay_fall_s"):
        if k in f and (f[k] is None or f[k] <= 0):
            why.append(f"{k} missing or not positive: X did not answer A's edge within the half period")
    return Verdict(not why, why)


# ---------------------------------------------------------------- runner

def run_bench(netlist: str | Path, cell: str, s: BenchSetup, run_root: str | Path, static: bool = True) -> dict:
    """Run the transient and (if static) the static decks; return {"figures", "runtime_s"}."""
    run_root = Path(run_root)
    rt = {}
    t = time.monotonic()
    d = spice.prepare_run(run_root / "tran")
    spice.write_deck(d, tran_deck(Path(netlist), cell, s))
    spice.run_ngspice(d)
    fig = analyse_tran(spice.read_wrdata(d / "tran.txt"), s)
    rt["tran"] = time.monotonic() - t
    if not static:
        return {"figures": fig, "runtime_s": rt}
    t = time.monotonic()
    _, reltol = run_static(run_root / "static", lambda rt: static_deck(Path(netlist), cell, s, rt))
    fig.update(analyse_static(spice.read_wrdata(run_root / "static" / "static.txt"), s))
    fig["static_reltol"] = reltol
    rt["static"] = time.monotonic() - t
    return {"figures": fig, "runtime_s": rt}


# the figures' time step: the supply current's spike at an output edge needs 20 ps steps for the energy per edge
# to settle within 0.05 % (kuls_tscwls_x2's fall edge: 23.36 fJ at 100 ps, 23.21 at 50 ps, 23.17 at 20 ps, the
# independent bench's charge integrator 23.17); delays and duty move by < 0.02 % from 100 ps, so the conversion
# runs (vmin, mc, sizing: the judge only) keep BenchSetup's 100 ps
FIGURE_MAX_STEP_S = 20e-12


def bench_result(netlist: str | Path, cell: str, corner: str, build: Path, kind: str = "pex",
                 **setup_kw) -> dict:
    setup_kw.setdefault("max_step_s", FIGURE_MAX_STEP_S)
    s = BenchSetup(corner=corner, **setup_kw)
    res = run_bench(netlist, cell, s, build / cell / "char" / f"bench_{kind}_{corner}")
    v = judge(res["figures"])
    return {"schema": "kuls.bench/1", "cell": cell, "corner": corner, "temp_c": s.temp_c,
            "netlist": str(netlist), "netlist_kind": kind, "setup": asdict(s) | {"period_s": s.period_s},
            "figures": res["figures"], "judge": {"pass": v.ok, "reasons": v.reasons},
            "runtime_s": res["runtime_s"]}


def report_copy(r: dict) -> dict:
    """The committed copy of a bench result: the same kuls.bench/1 fields, without raw per-point arrays
    (any list longer than 4 values) and with the netlist path relative to the repository."""
    def short(x):
        if isinstance(x, dict):
            return {k: short(v) for k, v in x.items() if not (isinstance(v, (list, tuple)) and len(v) > 4)}
        return x
    out = short(r)
    try:
        out["netlist"] = str(Path(r["netlist"]).resolve().relative_to(ROOT))
    except ValueError:
        pass
    return out


# --check: how far a fresh figure may lie from the committed one. The same netlist and deck give the same figures
# on one machine; another CPU's floating point moves them in the 10th digit, a changed cell or bench by far more.
CHECK_RELTOL = 1e-3
CHECK_ABSTOL = {"x_at_a_low_v": 1e-3, "static_x_at_a_low_v": 1e-3, "x_at_a_high_v": 1e-3,
                "static_x_at_a_high_v": 1e-3}   # volts at a rail: relative to 0 V means nothing


def check_against(committed: dict, fresh: dict) -> list[str]:
    """Differences between a committed bench record and a fresh one (same cell, corner, setup; every figure
    within CHECK_RELTOL, or CHECK_ABSTOL volts for a rail level; the judge's verdict equal)."""
    out = []
    for k in ("schema", "cell", "corner", "netlist_kind", "setup"):
        if committed.get(k) != fresh.get(k):
            out.append(f"{k}: committed {committed.get(k)!r}, fresh {fresh.get(k)!r}")
    cf, ff = committed.get("figures", {}), fresh.get("figures", {})
    for k in sorted(set(cf) | set(ff)):
        a, b = cf.get(k), ff.get(k)
        if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
            tol = CHECK_ABSTOL.get(k, CHECK_RELTOL * max(abs(a), abs(b)))
            if abs(a - b) > tol:
                out.append(f"figures.{k}: committed {a:.6g}, fresh {b:.6g} (tolerance {tol:.3g})")
        elif a != b:
            out.append(f"figures.{k}: committed {a!r}, fresh {b!r}")
    if committed.get("judge", {}).get("pass") != fresh.get("judge", {}).get("pass"):
        out.append(f"judge: committed {committed.get('judge')}, fresh {fresh.get('judge')}")
    return out


def _fmt(f: dict) -> str:
    def g(k, scale, unit, fmt="{:.3f}"):
        v = f.get(k)
        return f"{k}={'n/a' if v is None else fmt.format(v * scale)}{unit}"
    return "  ".join([g("delay_s", 1e9, " ns"), g("delay_rise_s", 1e9, " ns"), g("delay_fall_s", 1e9, " ns"),
                      g("duty", 1, ""), g("energy_j", 1e15, " fJ"), g("static_w", 1e9, " nW"),
                      g("edp_js", 1e24, " fJ*ns"), g("x_at_a_high_v", 1, " V"), g("x_at_a_low_v", 1, " V")])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the paper's bench on the extracted (or schematic) netlist")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--netlist", help="default build/<cell>/pex/<cell>.pex.spice")
    ap.add_argument("--kind", default=None, help="pex or schematic (default: from the file name)")
    ap.add_argument("--corners", nargs="+", default=["mos_tt", "mos_ss"])
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--vddl", type=float, default=0.4)
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "1")),
                    help="corners simulated at a time, one ngspice thread each (default NUM_CORES)")
    ap.add_argument("--report", help="also copy each corner's result to DIR/bench_<cell>_<corner>.json "
                    "(the committed copy; pex netlist only)")
    ap.add_argument("--check", metavar="DIR", help="compare each corner's fresh result with the committed "
                    "DIR/bench_<cell>_<corner>.json (figures within %g relative) and fail on a difference; "
                    "writes nothing there (CI's gate)" % CHECK_RELTOL)
    ap.add_argument("--vmin", action="store_true", help="instead: kuls.char.vmin (lowest converting VDDL)")
    args, rest = ap.parse_known_args(argv)
    if args.vmin:  # kept for the sizing notes' command line; kuls.char.vmin is the tool
        from kuls.char import vmin
        fwd = ["--cell", args.cell, "--build", args.build] + (["--netlist", args.netlist] if args.netlist else [])
        return vmin.main(fwd + (["--kind", args.kind] if args.kind else []) + rest)
    if rest:
        ap.error(f"unrecognized arguments: {' '.join(rest)}")
    build = Path(args.build)
    try:
        netlist = spice.cell_netlist(build, args.cell, args.netlist)
    except FileNotFoundError as e:
        print(f"bench: {e}", file=sys.stderr)
        return 2
    kind = args.kind or ("pex" if ".pex." in netlist.name else "schematic")
    if (args.report or args.check) and kind != "pex":
        print(f"bench: --report takes the extracted netlist's figures only (this one is {kind})", file=sys.stderr)
        return 2
    out = build / "results"
    out.mkdir(parents=True, exist_ok=True)
    nfail = 0
    from concurrent.futures import ThreadPoolExecutor

    def one(corner):
        return bench_result(netlist, args.cell, corner, build, kind, vdd=args.vdd, vddl=args.vddl, temp_c=args.temp)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        results = list(ex.map(one, args.corners))      # each corner in its own run folder
    for corner, r in zip(args.corners, results):
        suffix = "" if kind == "pex" else f"_{kind}"
        path = out / f"bench_{args.cell}_{corner}{suffix}.json"
        path.write_text(json.dumps(r, indent=1) + "\n")
        ok = r["judge"]["pass"]
        nfail += not ok
        if args.report:
            rp = Path(args.report) / f"bench_{args.cell}_{corner}.json"
            rp.parent.mkdir(parents=True, exist_ok=True)
            rp.write_text(json.dumps(report_copy(r), indent=1) + "\n")
        print(f"bench {args.cell} {corner} ({kind}): {'PASS' if ok else 'FAIL'}  {_fmt(r['figures'])}"
              f"  [{sum(r['runtime_s'].values()):.1f} s] -> {path}")
        for why in r["judge"]["reasons"]:
            print(f"   {why}")
        if args.check:
            cp = Path(args.check) / f"bench_{args.cell}_{corner}.json"
            if not cp.is_file():
                print(f"   check: no committed {cp}")
                nfail += 1
                continue
            diffs = check_against(json.loads(cp.read_text()), json.loads(json.dumps(report_copy(r))))
            nfail += bool(diffs)
            print(f"   check against {cp}: {'equal within tolerance' if not diffs else 'DIFFERS'}")
            for d in diffs:
                print(f"     {d}")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice sizing bench of a KULS level shifter (the paper's bench), plain Python (runs in either venv).

Bench: A is a 1 MHz, 50 % pulse 0..VDDL with 10 ns edges (three periods, then A held high 20 us and low 20 us
for the static power), 100 fF on X, VDD 1.2 V. Kit models through `.lib cornerMOSlv.lib <corner>`, the kit's
.spiceinit copied beside the deck, one thread. The DUT is the x-style SPICE netlist of the cell
(subckt ports A X VDD VDDL VSS).

Measured on periods 1 and 2 (period 0 settles the state):
  delay     mean of A->X rise and fall delays (A at VDDL/2, X at VDD/2)
  duty      X high time / X period (X at VDD/2)
  edges     exactly one rising and one falling X crossing (VDD/2) per period, no glitch
  swing     X settled levels (last 100 ns of each half period) within 10 % of each rail
  energy    energy drawn from VDD and VDDL over each half period after an input edge (500 ns window, one output
            transition each), averaged over the rising and falling output edges
  static    mean supply power over the last 500 ns of the 20 us holds, A high and A low, averaged
    python -m kuls.circuits.bench NETLIST.spice [--vddl 0.4] [--corner mos_tt] [--temp 27] [--vdd 1.2]
    python -m kuls.circuits.bench NETLIST.spice --lowest [--corner mos_sf --temp -25 --vdd 1.32 --vddl-scale 0.9]
--lowest walks the nominal VDDL down from 0.45 V in 12.5 mV steps (applied VDDL = nominal * vddl-scale) and
reports the last nominal VDDL before the first failure.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

PERIOD = 1e-6
EDGE = 10e-9
T0 = 100e-9           # first rising edge of A starts here
NPER = 3              # pulse periods; measured: 1 and 2
HOLD = 20e-6          # static holds (5 us left the A-high leakage 30 % high; 20 us is within 1 % of 100 us)
CLOAD = 100e-15
DUTY_OK = (0.45, 0.55)
SWING_FRAC = 0.10


@dataclass
class Result:
    corner: str
    temp: float
    vdd: float
    vddl: float
    ok: bool = False
    why: str = ""
    delay_rise: float | None = None     # s, A rising -> X rising
    delay_fall: float | None = None
    delay: float | None = None
    duty: float | None = None
    x_high: float | None = None         # lowest settled X level while high, V
    x_low: float | None = None          # highest settled X level while low, V
    energy_rise: float | None = None    # J, per half period containing the X rise
    energy_fall: float | None = None
    energy: float | None = None         # J, mean per transition
    static_high: float | None = None    # W, A held high
    static_low: float | None = None
    static: float | None = None
    edp: float | None = None            # J*s
    notes: list = field(default_factory=list)


def pwl_a(vddl: float) -> str:
    """PWL of A: NPER pulses, then a high hold and a low hold of HOLD each."""
    pts = [(0.0, 0.0)]
    t = T0
    for _ in range(NPER):
        pts += [(t, 0.0), (t + EDGE, vddl), (t + PERIOD / 2, vddl), (t + PERIOD / 2 + EDGE, 0.0)]
        t += PERIOD
    pts += [(t, 0.0), (t + EDGE, vddl), (t + HOLD, vddl), (t + HOLD + EDGE, 0.0), (t + 2 * HOLD, 0.0)]
    return " ".join(f"{a:.10g} {b:.6g}" for a, b in pts)


def t_end() -> float:
    return T0 + NPER * PERIOD + 2 * HOLD


def deck(netlist: Path, subckt: str, vddl: float, corner: str = "mos_tt", temp: float = 27.0,
         vdd: float = 1.2, data: str = "out.txt") -> str:
    return f"""* KULS sizing bench: {subckt} {corner} {temp}C VDD={vdd} VDDL={vddl}
.lib cornerMOSlv.lib {corner}
.include {Path(netlist).resolve()}
.temp {temp}
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VSS vss 0 0
VA a 0 PWL({pwl_a(vddl)})
Xdut a x vdd vddl vss {subckt}
CL x 0 {CLOAD}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.2n {t_end():.10g} 0 2n
wrdata {data} v(a) v(x) i(VDD) i(VDDL)
quit
.endc
.end
"""


def _read(path: Path):
    rows = path.read_text().split("\n")
    head = rows[0].lower().split()
    cols = {n: [] for n in head}
    for r in rows[1:]:
        f = r.split()
        if len(f) != len(head):
            continue
        for n, v in zip(head, f):
            cols[n].append(float(v))
    return cols


def _crossings(t, y, level, rising, t_from=0.0):
    out = []
    for i in range(1, len(t)):
        if t[i] < t_from:
            continue
        a, b = y[i - 1] - level, y[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i])
    return out


def _integral(t, y, t1, t2):
    s = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t1), min(t[i], t2)
        if b <= a:
            continue
        # linear interpolation of y on [t[i-1], t[i]]
        def yi(x):
            return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        s += (yi(a) + yi(b)) / 2 * (b - a)
    return s


def _window(t, y, t1, t2, fn):
    vals = [v for tt, v in zip(t, y) if t1 <= tt <= t2]
    return fn(vals) if vals else None


def measure(cols, r: Result) -> Result:
    t = cols["time"]
    va, vx = cols["v(a)"], cols["v(x)"]
    # supply power = -V*I (ngspice branch current flows into the + terminal)
    p = [-(r.vdd * i1 + r.vddl * i2) for i1, i2 in zip(cols["i(vdd)"], cols["i(vddl)"])]
    half = r.vdd / 2
    rises, falls, drs, dfs, duties, hi, lo, erise, efall = [], [], [], [], [], [], [], [], []
    for k in (1, 2):
        ta_r = T0 + k * PERIOD + EDGE / 2
        ta_f = ta_r + PERIOD / 2
        xr = _crossings(t, vx, half, True, ta_r)
        xf = _crossings(t, vx, half, False, ta_f)
        if not xr or not xf or xr[0] > ta_f or xf[0] > ta_r + PERIOD:
            r.why = f"period {k}: X does not follow A"
            return r
        n_r = len([x for x in xr if x < ta_r + PERIOD])
        n_f = len([x for x in _crossings(t, vx, half, False, ta_r) if x < ta_r + PERIOD])
        if n_r != 1 or n_f != 1:
            r.why = f"period {k}: X glitches ({n_r} rising, {n_f} falling crossings)"
            return r
        drs.append(xr[0] - ta_r)
        dfs.append(xf[0] - ta_f)
        xr2 = _crossings(t, vx, half, True, xf[0])
        if not xr2:
            r.why = f"period {k}: no next X rise"
            return r
        duties.append((xf[0] - xr[0]) / (xr2[0] - xr[0]))
        hi.append(_window(t, vx, ta_f - EDGE / 2 - 100e-9, ta_f - EDGE / 2, min))
        lo.append(_window(t, vx, ta_r - EDGE / 2 + PERIOD - 100e-9, ta_r - EDGE / 2 + PERIOD, max))
        erise.append(_integral(t, p, ta_r - EDGE / 2, ta_f - EDGE / 2))
        efall.append(_integral(t, p, ta_f - EDGE / 2, ta_r - EDGE / 2 + PERIOD))
    th = T0 + NPER * PERIOD
    hi.append(_window(t, vx, th + HOLD - 500e-9, th + HOLD, min))
    lo.append(_window(t, vx, th + 2 * HOLD - 500e-9, th + 2 * HOLD, max))
    r.static_high = _integral(t, p, th + HOLD - 500e-9, th + HOLD) / 500e-9
    r.static_low = _integral(t, p, th + 2 * HOLD - 500e-9, th + 2 * HOLD) / 500e-9
    r.static = (r.static_high + r.static_low) / 2
    r.delay_rise, r.delay_fall = sum(drs) / 2, sum(dfs) / 2
    r.delay = (r.delay_rise + r.delay_fall) / 2
    r.duty = min(duties, key=lambda d: -abs(d - 0.5))  # the worse of the two periods
    r.x_high, r.x_low = min(hi), max(lo)
    r.energy_rise, r.energy_fall = sum(erise) / 2, sum(efall) / 2
    r.energy = (r.energy_rise + r.energy_fall) / 2
    r.edp = r.energy * r.delay
    bad = []
    if not DUTY_OK[0] <= r.duty <= DUTY_OK[1]:
        bad.append(f"duty {r.duty:.3f}")
    if r.x_high < (1 - SWING_FRAC) * r.vdd:
        bad.append(f"X high only {r.x_high:.3f} V")
    if r.x_low > SWING_FRAC * r.vdd:
        bad.append(f"X low {r.x_low:.3f} V")
    r.ok = not bad
    r.why = "; ".join(bad)
    return r


def run(netlist, subckt: str, vddl: float, corner: str = "mos_tt", temp: float = 27.0, vdd: float = 1.2,
        workdir: Path | None = None, keep: bool = False) -> Result:
    """Simulate and measure. Runs in `workdir` (default: a fresh temp dir, removed unless keep)."""
    r = Result(corner=corner, temp=temp, vdd=vdd, vddl=vddl)
    tmp = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="kuls_bench_"))
    tmp.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(SPICEINIT, tmp / ".spiceinit")
        (tmp / "bench.cir").write_text(deck(netlist, subckt, vddl, corner, temp, vdd))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
        p = subprocess.run([NGSPICE, "-b", "bench.cir"], cwd=tmp, env=env, capture_output=True, text=True,
                           timeout=600)
        (tmp / "ngspice.out").write_text(p.stdout + p.stderr)
        out = tmp / "out.txt"
        if p.returncode != 0 or not out.exists():
            r.why = f"ngspice failed (rc {p.returncode}): {(p.stdout + p.stderr)[-400:]}"
            return r
        return measure(_read(out), r)
    finally:
        if not keep and not workdir:
            shutil.rmtree(tmp, ignore_errors=True)


LOWEST_GRID = [round(0.45 - 0.0125 * k, 4) for k in range(25)]  # 0.45 .. 0.15 V


def lowest(netlist, subckt: str, corner: str = "mos_tt", temp: float = 27.0, vdd: float = 1.2,
           vddl_scale: float = 1.0, grid=LOWEST_GRID):
    """Lowest nominal VDDL of `grid` (descending) such that it and every grid point above it pass."""
    low, results = None, []
    for v in grid:
        r = run(netlist, subckt, round(v * vddl_scale, 6), corner, temp, vdd)
        results.append((v, r))
        if not r.ok:
            break
        low = v
    return low, results


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kuls.circuits.bench", description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--subckt", help="default: the netlist's file stem")
    ap.add_argument("--vddl", type=float, default=0.4)
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--workdir", type=Path)
    ap.add_argument("--lowest", action="store_true", help="find the lowest working nominal VDDL")
    ap.add_argument("--vddl-scale", type=float, default=1.0, help="applied VDDL = nominal * this (--lowest)")
    a = ap.parse_args(argv)
    if a.lowest:
        low, rs = lowest(a.netlist, a.subckt or a.netlist.stem, a.corner, a.temp, a.vdd, a.vddl_scale)
        for v, r in rs:
            d = "-" if r.delay is None else f"{r.delay * 1e9:.3g} ns"
            du = "-" if r.duty is None else f"{r.duty:.3f}"
            print(f"VDDL {v:.4f} (applied {r.vddl:.4f}): {'ok  ' if r.ok else 'FAIL'} delay {d} duty {du} {r.why}")
        print(f"lowest working VDDL ({a.corner} {a.temp} C, VDD {a.vdd}, scale {a.vddl_scale}): {low}")
        return 0 if low is not None else 1
    r = run(a.netlist, a.subckt or a.netlist.stem, a.vddl, a.corner, a.temp, a.vdd, a.workdir)
    print(json.dumps(asdict(r), indent=1))
    return 0 if r.ok else 1


if __name__ == "__main__":
    raise SystemExit(main())

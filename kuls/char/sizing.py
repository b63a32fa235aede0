"""Seeded sizing search of a level shifter on its schematic: a fixed count of candidates, no time limit.

    build/venv/bin/python -m kuls.char.sizing --cell kuls_tscwls_x1 [--jobs N]

The space is data: cells/<cell>/search.yaml names, per device, a total-width range (um, drawn log-uniformly)
and the lengths to choose from, plus the screen points, the counts and the seed. The topology is the cell's own
Hdl21 export (cells/<cell>/<cell>.spice): a candidate is that netlist with the w/l/ng of its device lines
rewritten, so the search can never drift from the circuit it sizes.

Every candidate's netlist also gets `allowance_ff` on each internal node (a stand-in for the wiring the layout
adds; the extracted netlists of earlier layouts carried 0.5 to 1.9 fF per node).

Stages (all counts fixed in search.yaml; random.Random(seed) draws every candidate):
  0. start    the hand sizing named in search.yaml, if any;
  1. random   `random` candidates from the whole space;
  2. refine   `rounds` rounds: each keeps the `keep` best so far and draws `per_round` neighbours of them
              (one to three devices changed by a factor in [1/1.6, 1.6] on W, or one step of L);
  3. vmin     the `finalists` best are bisected for their lowest converting VDDL at every screen case, with
              kuls.char.vmin's spot check above it.
A search.yaml may add `check` points (case -> nominal VDDLs above the screen): a candidate must convert there
too, judged as at the screen (a pull-down that wins only at low VDDL converts in a window and fails above it).
A candidate is judged at the screen points (VDDL below the targets by the margin set in search.yaml) with the
bench's own judge (kuls.char.bench.judge), then at VDDL 0.4 V, mos_tt for delay and energy. Its cost ranks it:
the summed duty excess over 0.5 +- duty_slack at the screen points (the judge's other failures count 1 each),
then delay, energy and an estimate of the PMOS row length it needs (the cell's width is set by its VDD PMOS).
The report (reports/sizing_<cell>.md) states the size of the search and lists the finalists. It is written from
the committed summary reports/results/sizing_<cell>.json (every number it prints, with the constants the search
ran with), so that `make figcheck` can trace it; build/sizing/<cell>/search.json keeps every candidate.
`--from-json build/sizing/<cell>/search.json` rewrites the summary and the report from a finished search.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import random
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

from kuls.char import bench, spice, vmin

ROOT = Path(__file__).resolve().parents[2]
GRID = 0.005          # kit grid, um: every finger width and length is a multiple of it
# widest finger the frame's device rows hold: NMOS rows 0.48..1.44, PMOS rows 2.06..3.42 (docs/frame.md)
FINGER_MAX = {"n": 0.96, "p": 1.36}

DUTY_CENTER = 0.5     # the ideal duty the screen's cost measures from
FIGURE_CASE, FIGURE_VDDL = "tt_27C", 0.4   # the point of the delay, energy and static figures: the paper's bench
VMIN_RESOLUTION = 0.005                    # V, the finalists' lowest-VDDL bisection
VMIN_SPOT_V = 0.025                        # V, ... and its spot check above the bisection point

# screen cases: (corner, temp C, VDD, factor on the nominal VDDL) -- the issue's three corners
CASES = {
    "tt_27C": ("mos_tt", 27.0, 1.2, 1.0),
    "ss_27C": ("mos_ss", 27.0, 1.2, 1.0),
    "sf_m25C_vddl-10pc_vdd+10pc": ("mos_sf", -25.0, 1.32, 0.9),
}


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    w: float   # total width, um
    l: float   # length, um
    ng: int

    def text(self) -> str:
        return f"{self.w:g}/{self.l:g}" + (f" ({self.ng})" if self.ng > 1 else "")


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 3)


def make_size(w: float, l: float, kind: str = "n") -> Size:
    """Total width w split into the fewest fingers of <= FINGER_MAX[kind], each on the kit grid (>= 0.15 um)."""
    ng = max(1, math.ceil(w / FINGER_MAX[kind[0]] - 1e-9))
    fw = max(0.15, snap(w / ng))
    return Size(round(fw * ng, 3), l, ng)


# ------------------------------------------------------------------------------------------ netlist

DEV_LINE = re.compile(r"^(x(\w+)\n\+ [^\n]*\n\+ \S+\n\+ )w='[^']*' l='[^']*' ng='[^']*'", re.M)


def template_devices(template: str) -> list[str]:
    return [m.group(2) for m in DEV_LINE.finditer(template)]


def netlist(template: str, sizes: dict[str, Size], allowance_ff: float, internal: list[str]) -> str:
    """The cell's Hdl21 netlist with the device sizes replaced (every device must be given) and the allowance."""
    seen = set()

    def sub(m):
        dev = m.group(2)
        if dev not in sizes:
            raise SearchError(f"no size for device {dev}")
        seen.add(dev)
        s = sizes[dev]
        return f"{m.group(1)}w='{s.w:g}u' l='{s.l:g}u' ng='{s.ng}'"

    out = DEV_LINE.sub(sub, template)
    extra = set(sizes) - seen
    if extra:
        raise SearchError(f"sizes for devices not in the netlist: {sorted(extra)}")
    if allowance_ff:
        caps = "".join(f"Callow_{n} {n} VSS {allowance_ff:g}f\n" for n in internal)
        out = out.replace("\n.ENDS", "\n" + caps + ".ENDS", 1)
    return out


def internal_nets(template: str, ports: tuple[str, ...] = ("A", "X", "VDD", "VDDL", "VSS")) -> list[str]:
    nets = set()
    for m in re.finditer(r"^x\w+\n\+ ([^\n]*)\n", template, re.M):
        nets.update(m.group(1).split())
    return sorted(nets - set(ports))


# ------------------------------------------------------------------------------------------ space

@dataclass
class Space:
    devices: dict          # name -> {"w": [lo, hi], "l": [choices]} or {"fixed": [w, l]}
    seed: int
    n_random: int
    rounds: int
    per_round: int
    keep: int
    finalists: int
    allowance_ff: float
    screen: dict           # case -> nominal VDDL
    duty_slack: float
    targets: dict          # delay_s, energy_j at tt 0.4 V: soft limits for the cost
    start: dict | None = None   # a first candidate (name -> [w, l]), evaluated before the random draws
    check: dict | None = None   # case -> nominal VDDLs above the screen where the candidate must convert too

    @classmethod
    def load(cls, path: Path) -> "Space":
        d = yaml.safe_load(Path(path).read_text())
        try:
            sp = cls(devices=d["devices"], seed=int(d["seed"]), n_random=int(d["random"]),
                     rounds=int(d["refine"]["rounds"]), per_round=int(d["refine"]["per_round"]),
                     keep=int(d["refine"]["keep"]), finalists=int(d["finalists"]),
                     allowance_ff=float(d["allowance_ff"]), screen={k: float(v) for k, v in d["screen"].items()},
                     duty_slack=float(d["duty_slack"]), targets=d["targets"], start=d.get("start"),
                     check={k: [float(v) for v in vs] for k, vs in (d.get("check") or {}).items()})
        except (KeyError, TypeError) as e:
            raise SearchError(f"{path}: missing or malformed field {e}") from None
        for case in list(sp.screen) + list(sp.check):
            if case not in CASES:
                raise SearchError(f"{path}: unknown screen case {case!r} (cases: {', '.join(CASES)})")
        for name, dv in sp.devices.items():
            if "fixed" not in dv and not ("w" in dv and "l" in dv):
                raise SearchError(f"{path}: device {name} needs w and l ranges, or fixed")
        return sp

    def draw(self, rng: random.Random, kinds: dict[str, str]) -> dict[str, Size]:
        out = {}
        for name, dv in self.devices.items():
            if "fixed" in dv:
                out[name] = make_size(*dv["fixed"], kinds[name])
                continue
            lo, hi = dv["w"]
            w = math.exp(rng.uniform(math.log(lo), math.log(hi)))
            out[name] = make_size(w, rng.choice(dv["l"]), kinds[name])
        return out

    def neighbour(self, base: dict[str, Size], rng: random.Random, kinds: dict[str, str]) -> dict[str, Size]:
        out = dict(base)
        free = [n for n, dv in self.devices.items() if "fixed" not in dv]
        for name in rng.sample(free, rng.randint(1, 3)):
            dv = self.devices[name]
            s = out[name]
            if rng.random() < 0.7:
                lo, hi = dv["w"]
                w = min(hi, max(lo, s.w * math.exp(rng.uniform(-math.log(1.6), math.log(1.6)))))
                out[name] = make_size(w, s.l, kinds[name])
            else:
                ls = sorted(dv["l"])
                i = ls.index(s.l) if s.l in ls else 0
                j = min(len(ls) - 1, max(0, i + rng.choice((-1, 1))))
                out[name] = make_size(s.w, ls[j], kinds[name])
        return out


def key(sizes: dict[str, Size]) -> str:
    return " ".join(f"{n}={s.w:g}/{s.l:g}/{s.ng}" for n, s in sorted(sizes.items()))


# ------------------------------------------------------------------------------------------ evaluation

def run_point(net: Path, cell: str, case: str, vnom: float, run_dir: Path) -> dict:
    corner, temp, vdd, fac = CASES[case]
    s = bench.BenchSetup(corner=corner, temp_c=temp, vdd=vdd, vddl=round(vnom * fac, 6), periods=2)
    try:
        f = bench.run_bench(net, cell, s, run_dir, static=False)["figures"]
    except spice.SpiceError as e:
        return {"pass": False, "duty": None, "reasons": [f"simulation failed: {str(e).splitlines()[0]}"]}
    v = bench.judge(f)
    return {"pass": v.ok, "reasons": v.reasons, "duty": f["duty"], "delay_s": f["delay_s"],
            "delay_rise_s": f["delay_rise_s"], "delay_fall_s": f["delay_fall_s"], "energy_j": f["energy_j"]}


def pmos_row_estimate(sizes: dict[str, Size], kinds: dict[str, str]) -> float:
    """Gate pitches of the VDD PMOS (finger count x (0.38 + L) um): the cell's width grows with it."""
    return round(sum(s.ng * (0.38 + s.l) for n, s in sizes.items() if kinds.get(n) == "p"), 3)


HOPELESS = 20.0       # cost of a screen point where X does not behave (stuck, partial swing, rings)
HALF_PERIOD = 500e-9  # the bench's half period: an edge must be answered within it


def point_cost(p: dict, slack: float) -> float:
    """0 when the point converts with duty within 0.5 +- slack; else 10 x the duty's excess while X behaves
    (full swing, follows A, two edges), HOPELESS/2 when it does not (an oscillating or stuck X can show a
    duty near 0.5: it must not rank well). Plus the slower edge as a fraction of the half period: faster edges
    leave more room at lower VDDL, which is what the search is after."""
    d = p.get("duty")
    if d is None:
        return HOPELESS
    slow = min(1.0, max(p.get("delay_rise_s") or HALF_PERIOD, p.get("delay_fall_s") or HALF_PERIOD) / HALF_PERIOD)
    if any(not r.startswith("duty") for r in p["reasons"]):
        return HOPELESS / 2 + slow
    excess = max(0.0, abs(d - DUTY_CENTER) - slack)
    return round(10 * excess + slow if excess else 0.1 * slow, 4)


def evaluate(sp: Space, template: str, internal: list[str], cell: str, sizes: dict[str, Size], run_dir: Path,
             kinds: dict[str, str]) -> dict:
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / f"{cell}.spice"
    net.write_text(netlist(template, sizes, sp.allowance_ff, internal))
    rec = {"sizes": {n: [s.w, s.l, s.ng] for n, s in sizes.items()}, "points": {}, "cost": 0.0}
    bad = 0.0
    # worst case first: most candidates fail there and need nothing more
    for case, vnom in sorted(sp.screen.items(), key=lambda kv: not kv[0].startswith("sf")):
        p = run_point(net, cell, case, vnom, run_dir / case)
        rec["points"][case] = p
        bad += point_cost(p, sp.duty_slack)
        if bad >= HOPELESS:      # skip the rest: the cost stays comparable (large)
            break
    # check points above the screen: a cell that converts at the screen's low VDDL can still fail higher up
    # (a pull-down that wins at low VDDL only); each is judged like a screen point
    for case, vs in (sp.check or {}).items():
        for v in vs:
            if bad >= HOPELESS:
                break
            p = run_point(net, cell, case, v, run_dir / f"check_{case}_{v:g}")
            rec["points"][check_key(case, v)] = p
            bad += point_cost(p, sp.duty_slack)
    owed = list(sp.screen) + [check_key(c, v) for c, vs in (sp.check or {}).items() for v in vs]
    screened = [rec["points"][k] for k in owed if k in rec["points"]]
    rec["screen_pass"] = len(screened) == len(owed) and all(
        p["pass"] and abs(p["duty"] - DUTY_CENTER) <= sp.duty_slack for p in screened)
    cost = bad
    if bad < HOPELESS:
        p = run_point(net, cell, FIGURE_CASE, FIGURE_VDDL, run_dir / "tt_0p4")
        rec["points"]["tt_0p4"] = p
        if p["pass"]:
            t = sp.targets
            cost += 10 * max(0.0, p["delay_s"] / float(t["delay_s"]) - 1)
            cost += 10 * max(0.0, p["energy_j"] / float(t["energy_j"]) - 1)
        else:
            cost += HOPELESS
    rec["pmos_row_um"] = pmos_row_estimate(sizes, kinds)
    cost += max(0.0, rec["pmos_row_um"] - float(sp.targets["pmos_row_um"]))
    rec["cost"] = round(cost, 4)
    return rec


def rank(records) -> list[dict]:
    """The candidates from the least cost up, by value (ties by id), whatever order they were evaluated in."""
    return sorted(records, key=lambda x: (x["cost"], x["id"]))


def check_key(case: str, v: float) -> str:
    return f"check_{case}_{v:g}"


def lowest_vddl(net: Path, cell: str, case: str, run_dir: Path) -> dict:
    """The finalist's lowest converting VDDL (nominal) by kuls.char.vmin's procedure: bisection to 5 mV on
    [0.10, 0.60] V, then every 25 mV above it must convert too (else the figure moves up to where they all do).
    For ranking the finalists; `make vmin` on the extracted netlist gives the cell's figure."""
    r = vmin.find_vmin(lambda v: run_point(net, cell, case, v, run_dir / f"{case}_{v:.4f}"),
                       resolution=VMIN_RESOLUTION, spot_step=VMIN_SPOT_V)
    return {"lowest_v": r["lowest_vddl_nominal_v"], "spot_check_pass": r["spot_check_pass"],
            "points": [(p["vddl_nominal_v"], p["pass"]) for p in r["points"]]}


def device_kinds(template: str) -> dict[str, str]:
    """Device -> "p" (a PMOS in the VDD well), "pl" (a PMOS in the VDDL well) or "n"."""
    out = {}
    for m in re.finditer(r"^x(\w+)\n\+ ([^\n]*)\n\+ (\S+)", template, re.M):
        bulk = m.group(2).split()[3]
        out[m.group(1)] = "n" if m.group(3).endswith("nmos") else ("pl" if bulk == "VDDL" else "p")
    return out


def search(cell: str, space_path: Path, out_dir: Path, jobs: int) -> dict:
    sp = Space.load(space_path)
    template = (ROOT / "cells" / cell / f"{cell}.spice").read_text()
    devs = template_devices(template)
    missing = set(devs) ^ set(sp.devices)
    if missing:
        raise SearchError(f"{space_path}: devices differ from the netlist's: {sorted(missing)}")
    kinds = device_kinds(template)
    internal = internal_nets(template)
    rng = random.Random(sp.seed)
    done: dict[str, dict] = {}
    t0 = time.monotonic()
    n_total = bool(sp.start) + sp.n_random + sp.rounds * sp.per_round

    def batch(cands: list[dict], stage: str) -> None:
        todo = []
        for c in cands:
            k = key(c)
            if k not in done and k not in {key(x) for x in todo}:
                todo.append(c)
        base = len(done)

        def one(ic):
            i, c = ic
            r = evaluate(sp, template, internal, cell, c, out_dir / "runs" / f"c{base + i:04d}", kinds)
            r["id"], r["stage"] = base + i, stage
            return r

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            for n, r in enumerate(ex.map(one, enumerate(todo)), 1):
                done[key({k: Size(*v) for k, v in r["sizes"].items()})] = r
                if n % 20 == 0 or n == len(todo):
                    best = rank(done.values())[0]
                    print(f"sizing {cell} {stage}: {n}/{len(todo)} (all {len(done)}/{n_total}), "
                          f"screen passes {sum(x['screen_pass'] for x in done.values())}, best cost "
                          f"{best['cost']} [{time.monotonic() - t0:.0f} s]", flush=True)

    if sp.start:
        batch([{n: make_size(*wl, kinds[n]) for n, wl in sp.start.items()}], "start")
    batch([sp.draw(rng, kinds) for _ in range(sp.n_random)], "random")
    for rd in range(sp.rounds):
        best = rank(done.values())[:sp.keep]
        cands = [sp.neighbour({k: Size(*v) for k, v in rng.choice(best)["sizes"].items()}, rng, kinds)
                 for _ in range(sp.per_round)]
        batch(cands, f"refine{rd + 1}")
    ranked = rank(done.values())
    finals = []

    def vmins(r):
        net = out_dir / "runs" / f"c{r['id']:04d}" / f"{cell}.spice"
        vm = {case: lowest_vddl(net, cell, case, out_dir / "vmin" / f"c{r['id']:04d}")["lowest_v"]
              for case in sp.screen}
        # the static power after long holds (the screen's transients cannot show a node that droops in 0.1 s)
        s = bench.BenchSetup(corner=CASES[FIGURE_CASE][0], temp_c=CASES[FIGURE_CASE][1], vdd=CASES[FIGURE_CASE][2],
                             vddl=FIGURE_VDDL)
        try:
            st = bench.run_bench(net, cell, s, out_dir / "static" / f"c{r['id']:04d}")["figures"]["static_w"]
        except spice.SpiceError:
            st = None
        return vm, st

    chosen = ranked[:sp.finalists] + [r for r in ranked[sp.finalists:] if r["stage"] == "start"]
    for i, r in enumerate(ranked, 1):
        r["rank"] = i
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for r, (vm, st) in zip(chosen, ex.map(vmins, chosen)):
            r["vmin"], r["static_w_tt_0p4"] = vm, st
            finals.append(r)
            print(f"sizing {cell} finalist c{r['id']:04d}: lowest VDDL {vm}, static {st} W", flush=True)
    return {"schema": "kuls.sizing/1", "cell": cell, "space": str(space_path.relative_to(ROOT)), "seed": sp.seed,
            "counts": {"random": sp.n_random, "refine": sp.rounds * sp.per_round, "evaluated": len(done),
                       "screen_pass": sum(x["screen_pass"] for x in done.values()), "finalists": len(finals)},
            "screen": sp.screen, "check": sp.check or {}, "allowance_ff": sp.allowance_ff, "duty_slack": sp.duty_slack,
            "runtime_s": round(time.monotonic() - t0, 1), "finalists": finals, "vmin_spot_v": VMIN_SPOT_V,
            "all": sorted(done.values(), key=lambda x: x["id"])}


def summary(res: dict) -> dict:
    """The committed summary of a search (reports/results/sizing_<cell>.json): what the report prints, and the
    constants the search ran with; the candidates' run folders and the other candidates stay in search.json."""
    corner, temp, vdd, _ = CASES[FIGURE_CASE]
    keep = ("id", "rank", "stage", "cost", "vmin", "static_w_tt_0p4", "pmos_row_um", "sizes")
    return {"schema": "kuls.sizing-summary/1", "cell": res["cell"], "space": res["space"], "seed": res["seed"],
            "counts": res["counts"], "screen": res["screen"], "check": res.get("check", {}),
            "allowance_ff": res["allowance_ff"],
            "duty_slack": res["duty_slack"], "duty_center": DUTY_CENTER, "duty_gate": [bench.DUTY_MIN, bench.DUTY_MAX],
            "vmin_resolution_v": VMIN_RESOLUTION, "vmin_spot_v": res.get("vmin_spot_v"),
            "figure_point": {"case": FIGURE_CASE, "corner": corner, "temp_c": temp, "vdd_v": vdd,
                             "vddl_v": FIGURE_VDDL},
            "finalists": [{**{k: r.get(k) for k in keep},
                           "delay_s": r["points"].get("tt_0p4", {}).get("delay_s"),
                           "energy_j": r["points"].get("tt_0p4", {}).get("energy_j")} for r in res["finalists"]]}


def report(s: dict) -> str:
    """reports/sizing_<cell>.md from the summary alone."""
    cell = s["cell"]
    c = s["counts"]
    cases = list(s["screen"])
    fp = s["figure_point"]
    tag = f"{fp['vddl_v']:g} V {fp['corner'].removeprefix('mos_')}"
    out = [f"# {cell}: sizing search (schematic)", "",
           f"Generated by `make sizing` (kuls.char.sizing) from `{s['space']}`: seed {s['seed']}, "
           f"{c['random']} random candidates + {c['refine']} refinement neighbours ({c['evaluated']} distinct "
           f"evaluated), {c['screen_pass']} passed every screen point; the {c['finalists']} best bisected for "
           f"their lowest VDDL ({s['vmin_resolution_v'] * 1e3:g} mV) and run through the bench's long static holds "
           f"at {fp['corner']}, VDDL {fp['vddl_v']:g} V. Each internal node carries {s['allowance_ff']:g} fF for "
           f"wiring. Candidate c0000 is search.yaml's `start`; its rank and figures are listed below whether or not "
           f"it is a finalist. The cell's Hdl21 source (cells/{cell}/{cell}.py) says which sizing it took.",
           *([] if not s.get("vmin_spot_v") else [
               "", f"Each finalist's lowest VDDL is also run every {s['vmin_spot_v'] * 1e3:g} mV above its bisection "
               "point up to 0.6 V (kuls.char.vmin's procedure); where one fails, the figure moves up above it."]),
           *([] if not s.get("check") else [
               "", "Check points above the screen, judged the same way (a candidate must convert there too): "
               + "; ".join(f"{k} " + ", ".join(f"{v:g}" for v in vs) + " V" for k, vs in s["check"].items())
               + "."]),
           "",
           "Screen points (nominal VDDL): " + ", ".join(f"{k} {v:g} V" for k, v in s["screen"].items())
           + f"; duty must lie within {s['duty_center']:g} +- {s['duty_slack']:g} "
           "for the search's cost to be zero there (the bench's gate is "
           f"{s['duty_gate'][0]:g}..{s['duty_gate'][1]:g}).",
           "", "| rank | id | cost | " + " | ".join(f"lowest VDDL {k} V" for k in cases)
           + f" | delay ns ({tag}) | energy fJ | static nW ({tag}) | PMOS row um | sizes W/L (ng), um |",
           "|---" * (8 + len(cases)) + "|"]
    for r in s["finalists"]:
        d, e, st = r["delay_s"], r["energy_j"], r["static_w_tt_0p4"]
        sizes = ", ".join(f"{n} {Size(*v).text()}" for n, v in r["sizes"].items())
        vm = " | ".join("-" if r["vmin"][k] is None else f"{r['vmin'][k]:.3f}" for k in cases)
        out.append(f"| {r['rank']} | c{r['id']:04d} | {r['cost']} | {vm} | {'-' if d is None else f'{d * 1e9:.2f}'} | "
                   f"{'-' if e is None else f'{e * 1e15:.1f}'} | {'-' if st is None else f'{st * 1e9:.2f}'} | "
                   f"{r['pmos_row_um']} | {sizes} |")
    return "\n".join(out) + "\n"


def write_outputs(res: dict, cell: str) -> tuple[Path, Path]:
    """The committed summary and the report written from it."""
    summ = summary(res)
    dest = ROOT / "reports" / "results" / f"sizing_{cell}.json"
    dest.write_text(json.dumps(summ, indent=1) + "\n")
    rep = ROOT / "reports" / f"sizing_{cell}.md"
    rep.write_text(report(json.loads(dest.read_text())))
    return dest, rep


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="seeded sizing search on the schematic")
    ap.add_argument("--cell", default="kuls_tscwls_x1")
    ap.add_argument("--space", default=None, help="default cells/<cell>/search.yaml")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    ap.add_argument("--out", default=None, help="run folder (default build/sizing/<cell>)")
    ap.add_argument("--from-json", type=Path, help="no search: rewrite the report (and the summary, from a "
                    "search.json) from a finished search's search.json or the committed summary")
    a = ap.parse_args(argv)
    if a.from_json:
        res = json.loads(a.from_json.read_text())
        if res.get("cell") != a.cell or res.get("schema") not in ("kuls.sizing/1", "kuls.sizing-summary/1"):
            print(f"sizing: {a.from_json} is no search or summary of {a.cell}", file=sys.stderr)
            return 2
        if res["schema"] == "kuls.sizing/1":
            dest, rep = write_outputs(res, a.cell)
        else:
            dest, rep = a.from_json, ROOT / "reports" / f"sizing_{a.cell}.md"
            rep.write_text(report(res))
        print(f"sizing {a.cell}: {rep.relative_to(ROOT)} from {dest}")
        return 0
    space = Path(a.space) if a.space else ROOT / "cells" / a.cell / "search.yaml"
    out = Path(a.out) if a.out else ROOT / "build" / "sizing" / a.cell
    try:
        res = search(a.cell, space.resolve(), out, a.jobs)
    except (SearchError, FileNotFoundError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    (out / "search.json").write_text(json.dumps(res, indent=1, default=float) + "\n")
    dest, rep = write_outputs(json.loads((out / "search.json").read_text()), a.cell)
    print(f"sizing {a.cell}: {res['counts']} in {res['runtime_s']} s -> {out / 'search.json'}, {dest}, {rep}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

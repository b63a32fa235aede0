"""Driver of block lsbus4: ORFS flow on ihp-sg13g2, then the checks, each written as JSON under
build/results/block_<step>.json and each failing (exit 1) on a miss.

    build/venv/bin/python -m kuls.block.run all [--num-cores 2]
    steps: spec flow corners placement timing route drc lvs vddl record (all = every step in that order; a
    failed step does not stop the later ones, so every result is written; the exit code is non-zero if any
    failed)

corners and timing judge what the flow read and what it built, from its own logs and OpenSTA, against
spec.yaml; placement reads back which cell sits where (routed DEF, ODB and merged GDS); record writes the
record reports/results/block_lsbus4.json that tests/test_block_signoff.py judges, from the results of this run's
steps (each stamped with the SHA-256 of the 6_final.gds it judged; a stale one is refused).

Views: each cell of spec.yaml `cells` brings its own LEF/GDS/Liberty/CDL (kuls.block.views.resolve); a
missing file fails every step, naming it. There is no stand-in.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kuls.block import judge, readback, spec, views
from kuls.signoff import drc as signoff_drc
from kuls.signoff import lvs as signoff_lvs

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DIR = ROOT / "block" / "lsbus4"
BUILD = ROOT / "build" / "block"
RESULTS = ROOT / "build" / "results"
TOP = "kuls_lsbus4"
NICK = "lsbus4"
PLATFORM = "ihp-sg13g2"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CDL = FLOW_HOME / "platforms" / PLATFORM / "cdl" / "sg13g2_stdcell.cdl"
STEPS = ("spec", "flow", "corners", "placement", "timing", "route", "drc", "lvs", "vddl", "record")
# steps whose results go into the record, each stamped with the 6_final.gds it judged
RECORD_PARTS = ("placement", "timing", "route", "drc", "lvs", "vddl")
RECORD = ROOT / "reports" / "results" / "block_lsbus4.json"


class Ctx:
    def __init__(self, a):
        self.num_cores = int(a.num_cores)
        self.spec = spec.load_spec()
        self.cells = list(self.spec["cells"])
        self.row_cells = list(self.spec["row_cells"])
        # MissingViews names every missing file, of a shifter or of a row cell
        self.all_views = views.resolve([*self.cells, *self.row_cells], ROOT)
        self.views = {k: self.all_views[k] for k in self.cells}
        self.row_views = {k: self.all_views[k] for k in self.row_cells}
        self.work = BUILD / "work"
        self.res = self.work / "results" / PLATFORM / NICK / "base"
        self.rep = self.work / "reports" / PLATFORM / NICK / "base"
        self.logs = self.work / "logs" / PLATFORM / NICK / "base"
        self.n = self.spec["n_shifters"]

    def view_info(self) -> dict:
        """{cell: {lef, gds, lib, cdl}} of every cell, shifters then row cells."""
        return {c: {k: str(p) for k, p in v.items()} for c, v in self.all_views.items()}

    def view_libs(self) -> dict[str, str]:
        """cell -> its Liberty as the flow's logs name it (readback.norm)."""
        return {c: readback.norm(v["lib"]) for c, v in self.all_views.items()}

    def gds_sha(self) -> str | None:
        g = self.res / "6_final.gds"
        return hashlib.sha256(g.read_bytes()).hexdigest() if g.exists() else None


def _env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(PDK_ROOT)
    env["OMP_NUM_THREADS"] = "1"
    return env


def _write(step: str, res: dict, c: Ctx | None = None) -> bool:
    """build/results/block_<step>.json; with `c`, stamped with the SHA-256 of the 6_final.gds it judged."""
    RESULTS.mkdir(parents=True, exist_ok=True)
    res = {"step": step, **res}
    if c is not None:
        res["final_gds_sha256"] = c.gds_sha()
    (RESULTS / f"block_{step}.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    verdict = "PASS" if res["pass"] else "FAIL"
    print(f"[block {step}] {verdict}" + "".join(f"\n    {r}" for r in res.get("reasons", [])), flush=True)
    return bool(res["pass"])


def _read(p: Path) -> str | None:
    return p.read_text(errors="replace") if p.exists() else None


# ------------------------------------------------------------------ steps
def step_spec(c: Ctx) -> bool:
    # also the corners and RC files as ORFS's own Makefile expands them for the command the flow step runs
    r = spec.check_all(views=c.view_info(), orfs_cmd=flow_cmd(c))
    vrows = views.check_all_views(c.views)
    r["views"] = c.view_info()
    r["view_checks"] = vrows
    r["failures"] += [{"what": v["what"], "spec": True, "actual": v["actual"]} for v in vrows if not v["pass"]]
    r["pass"] = not r["failures"]
    r["reasons"] = [f"{f['what']}: spec {f['spec']!r} actual {f['actual']!r}" for f in r["failures"]]
    return _write("spec", r)


def flow_cmd(c: Ctx) -> list[str]:
    """The ORFS make command without its target: step flow adds `finish`, step spec `print-VAR` targets, so
    the variables checked before the run are the ones the run gets."""
    return spec.orfs_command(c.view_info(), c.work, c.num_cores)


def _metrics(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return {}


def step_flow(c: Ctx) -> bool:
    if c.work.exists():  # fresh WORK_HOME every run
        shutil.rmtree(c.work)
    c.work.mkdir(parents=True)
    cmd = [*flow_cmd(c), "finish"]
    t0 = time.monotonic()
    with open(c.work / "flow.log", "w") as log:
        p = subprocess.run(cmd, cwd=ROOT, env=_env(), stdout=log, stderr=subprocess.STDOUT)
    dt = time.monotonic() - t0
    limit = spec.load_spec()["flow"]["max_runtime_s"]
    reasons = []
    if p.returncode != 0:
        reasons.append(f"ORFS make exited {p.returncode} (see {c.work / 'flow.log'})")
    for f in ("6_final.gds", "6_final.odb", "6_final.def"):
        if not (c.res / f).exists():
            reasons.append(f"no {f}")
    if dt > limit:
        reasons.append(f"flow took {dt:.0f} s > {limit} s")
    fin = _metrics(c.logs / "6_report.json")
    timing = {k: fin.get(k) for k in ("finish__timing__setup__ws", "finish__timing__hold__ws",
                                      "finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                                      "finish__timing__drv__max_fanout", "finish__design__instance__count")}
    return _write("flow", {"pass": not reasons, "runtime_s": round(dt, 1), "num_cores": c.num_cores,
                           "command": " ".join(cmd), "views": c.view_info(), "finish_metrics": timing,
                           "reasons": reasons})


def step_corners(c: Ctx) -> bool:
    """What the flow read, from its logs: Liberty per step and corner, RC file, OpenRCX rules (judge_corners)."""
    if not (c.logs / "6_report.log").exists():
        return _write("corners", {"pass": False, "reasons": [f"no {c.logs / '6_report.log'}"]})
    logs = readback.read_flow_logs(c.logs)
    files = sorted({f for s in logs["openroad"].values() for _, f in s["liberty"]} |
                   {f for fs in logs["yosys"].values() for f in fs})
    headers = readback.liberty_headers(files)
    r = judge.judge_corners(logs, headers, c.spec, c.view_libs())
    return _write("corners", {**r, "logs": logs, "liberty_headers": headers, "log_dir": str(c.logs)})


def read_placement(c: Ctx, odb: Path, out_dir: Path) -> dict:
    """Which cell sits where, read back three ways: the routed DEF as text, the ODB through OpenDB
    (placement.tcl), and the merged GDS through KLayout."""
    d = readback.parse_def_placement(_read(c.res / "6_final.def") or "", c.cells, c.spec["site"])
    env = _env()
    env.update({"KULS_ODB": str(odb), "KULS_LS_MASTERS": " ".join(c.cells), "KULS_LS_SITE": c.spec["site"],
                "KULS_ROW_MASTERS": " ".join(c.row_cells)})
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(Path(__file__).with_name("placement.tcl"))],
                       cwd=out_dir, env=env, capture_output=True, text=True)
    (out_dir / "placement_odb.log").write_text(p.stdout + p.stderr)
    gds = c.res / "6_final.gds"
    def_text = _read(c.res / "6_final.def") or ""
    rows = {"def": readback.parse_def_placement(def_text, c.row_cells, c.spec["site"]),
            "odb": readback.parse_odb_rows(p.stdout),
            "gds": readback.read_gds_placement(gds, TOP, c.row_cells) if gds.exists() else [],
            "width_um": {cell: readback.lef_width(v["lef"], cell) for cell, v in c.row_views.items()}}
    for k in ("rows", "lo_nets", "units"):
        rows["def"].pop(k, None)       # the rows are in the shifters' part already
    return {"def": d, "odb": readback.parse_odb_placement(p.stdout),
            "gds": readback.read_gds_placement(gds, TOP, c.cells) if gds.exists() else [],
            "row_cells": rows, "odb_exit_code": p.returncode}


def step_placement(c: Ctx) -> bool:
    """Which cell sits where in the routed block (read_placement) against spec `shifters` (judge_placement)."""
    missing = [str(c.res / f) for f in ("6_final.def", "6_final.odb", "6_final.gds") if not (c.res / f).exists()]
    if missing:
        return _write("placement", {"pass": False, "reasons": [f"missing {m}" for m in missing]}, c)
    out = BUILD / "placement"
    out.mkdir(parents=True, exist_ok=True)
    place = read_placement(c, c.res / "6_final.odb", out)
    r = judge.judge_placement(place, c.spec)
    if place["odb_exit_code"] != 0:
        r = {**r, "pass": False, "reasons": r["reasons"] + [f"placement.tcl: openroad exited {place['odb_exit_code']}"]}
    return _write("placement", {**r, "record_part": {k: place[k] for k in ("def", "odb", "gds", "row_cells")}}, c)


def _tcl_list(words: list[str]) -> str:
    return " ".join("{" + w + "}" for w in words)


def run_sta(c: Ctx, libs: list[list[str]], sourced: list[str], out_dir: Path) -> str:
    """sta_signoff.tcl on 6_final.odb/.sdc/.spef with the Liberty [corner, file] pairs and the files sourced
    after the SDC (derate, RC) that the flow's finish step read; returns OpenROAD's output."""
    env = _env()
    env.update({"KULS_ODB": str(c.res / "6_final.odb"), "KULS_SDC": str(c.res / "6_final.sdc"),
                "KULS_SPEF": str(c.res / "6_final.spef"), "KULS_RC": _tcl_list(sourced),
                "KULS_LIBS": _tcl_list([_tcl_list(pair) for pair in libs])})
    tcl = Path(__file__).with_name("sta_signoff.tcl")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=out_dir, env=env,
                       capture_output=True, text=True)
    text = p.stdout + p.stderr
    (out_dir / "sta_signoff.log").write_text(text)
    if p.returncode != 0:
        text += f"\nKULS error openroad exited {p.returncode}\n"
    return text


def step_timing(c: Ctx) -> bool:
    """The routed design in OpenSTA, set up as the finish step read it (its Liberty files and corners, its
    RC file, 6_final.sdc as the flow wrote it, the extracted 6_final.spef): worst setup/hold slack, the
    largest slew/capacitance/fanout and violators against spec (judge_timing), the constraints as OpenSTA
    held them against spec (compare_sdc_flow). Its facts go into the record (step record)."""
    s = c.spec
    missing = [str(c.res / f) for f in ("6_final.odb", "6_final.sdc", "6_final.spef") if not (c.res / f).exists()]
    if not (c.logs / "6_report.log").exists():
        missing.append(str(c.logs / "6_report.log"))
    if missing:
        return _write("timing", {"pass": False, "reasons": [f"missing {m}" for m in missing]}, c)
    out = BUILD / "timing"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    logs = readback.read_flow_logs(c.logs)
    fin = logs["openroad"].get("6_report", {})
    libs = [[k, str(readback.denorm(f))] for k, f in fin.get("liberty", [])]
    sourced = [str(readback.denorm(f)) for f in (fin.get("sourced_after_sdc") or [])]
    sta = readback.parse_sta(run_sta(c, libs, sourced, out))
    metrics = readback.flow_metrics(c.logs / "6_report.json")
    flow_sdc = spec.read_sdc(c.res / "6_final.sdc")
    files = sorted({f for st in logs["openroad"].values() for _, f in st["liberty"]} |
                   {f for fs in logs["yosys"].values() for f in fs})
    part = {"logs": logs, "liberty_headers": readback.liberty_headers(files), "flow_sdc": flow_sdc, "sta": sta,
            "flow_metrics": metrics}
    r = judge.judge_timing(sta, metrics, s)
    cmp = spec.Comparison(s["tolerance"]["rel"])
    spec.compare_sdc_flow(s, flow_sdc, sta["ports"], cmp)
    reasons = r["reasons"] + [f"{f['what']}: spec {f['spec']!r} flow {f['actual']!r}" for f in cmp.failures]
    return _write("timing", {**r, "pass": not reasons, "reasons": reasons, "sdc_rows": cmp.rows,
                             "flow_metrics": metrics, "sta_log": str(out / "sta_signoff.log"), "record_part": part}, c)


def step_route(c: Ctx) -> bool:
    m = _metrics(c.logs / "5_2_route.json")
    metric = m.get("detailedroute__route__drc_errors")
    r = judge.judge_route(_read(c.rep / "5_route_drc.rpt"), None if metric is None else int(metric))
    part = {k: r[k] for k in ("pass", "report_violations", "metric_drc_errors")}
    return _write("route", {**r, "report": str(c.rep / "5_route_drc.rpt"), "record_part": part}, c)


def gds_for_drc(gds: Path, run_dir: Path) -> tuple[Path, int]:
    """The GDS to give the kit deck: the flow's own, or (if it holds pin shapes on datatype 16, which the
    deck does not read) a copy under run_dir with those shapes also on datatype 20. Returns (path, shapes
    copied)."""
    import klayout.db as db  # noqa: PLC0415

    ly = db.Layout()
    ly.read(str(gds))
    src = [li for li in ly.layer_indexes() if ly.get_info(li).datatype == 16]
    n = 0
    for li in src:
        info = ly.get_info(li)
        dst = ly.layer(info.layer, 20)
        for cell in ly.each_cell():
            for sh in cell.shapes(li).each():
                if not sh.is_text():
                    cell.shapes(dst).insert(sh)
                    n += 1
    if n == 0:
        return gds, 0
    out = run_dir / gds.name
    ly.write(str(out))
    return out, n


def step_drc(c: Ctx) -> bool:
    if not (c.res / "6_final.gds").exists():
        return _write("drc", {"pass": False, "reasons": [f"no {c.res / '6_final.gds'}"]}, c)
    gds_dir = BUILD / "drc_in"
    if gds_dir.exists():
        shutil.rmtree(gds_dir)
    gds_dir.mkdir(parents=True)
    gds, copied = gds_for_drc(c.res / "6_final.gds", gds_dir)
    res = signoff_drc.run_drc(gds, TOP, BUILD / "drc", mp=c.num_cores)
    db = next((Path(d) for d in res["reports"] if d.endswith("_full.lyrdb")),
              Path(res["reports"][0]) if res["reports"] else None)
    r = judge.judge_kit_drc(_read(db) if db else None)
    if res["exit_code"] != 0 and r["pass"]:
        r = {**r, "pass": False, "reasons": [f"run_drc.py exited {res['exit_code']} with a clean report"]}
    part = {"pass": r["pass"], "items": r["items"], "by_rule": r["by_rule"], "exit_code": res["exit_code"],
            "deck": "run_drc.py (kit), full deck"}
    return _write("drc", {**r, "exit_code": res["exit_code"], "runtime_s": res["seconds"], "report": str(db),
                          "attempts": res["attempts"], "pin_datatype16_shapes_copied_to_20": copied,
                          "command": res["command"], "record_part": part}, c)


def step_lvs(c: Ctx) -> bool:
    odb, gds = c.res / "6_final.odb", c.res / "6_final.gds"
    run_dir = BUILD / "lvs"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if not (odb.exists() and gds.exists()):
        return _write("lvs", {"pass": False, "reasons": ["no 6_final.odb/.gds"]}, c)
    cdls = [v["cdl"] for v in c.all_views.values()]
    top_cdl = run_dir / f"{TOP}_top.cdl"
    tcl = run_dir / "write_cdl.tcl"
    tcl.write_text(f"read_db {{{odb}}}\n"
                   f"write_cdl -include_fillers -masters {{{' '.join(str(x) for x in [KIT_CDL, *cdls])}}} {{{top_cdl}}}\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=run_dir, env=_env(),
                       capture_output=True, text=True)
    if p.returncode != 0 or not top_cdl.exists():
        return _write("lvs", {"pass": False, "reasons": [f"write_cdl failed: {p.stdout[-500:]} {p.stderr[-500:]}"]}, c)
    # the row cells' instances in the netlist LVS compares against (write_cdl -include_fillers)
    import re  # noqa: PLC0415

    top_text = top_cdl.read_text()
    cdl_rows = {cell: len(re.findall(rf"^X\S+\s.*\s{re.escape(cell)}\s*$", top_text, re.M)) for cell in c.row_cells}
    ref = run_dir / f"{TOP}.cdl"
    ref.write_text("\n".join([top_cdl.read_text(), KIT_CDL.read_text(), *(x.read_text() for x in cdls)]))
    res = signoff_lvs.run_lvs(gds, ref, TOP, BUILD / "lvs" / "run")
    run = Path(res["run_dir"])
    expected = judge.lvs_expectation(c.spec)
    r = judge.judge_lvs(_read(run / f"{gds.stem}.log"), _read(run / f"{gds.stem}_extracted.cir"), TOP, expected)
    # control: the same LVS on a copy of the GDS without the top cell's VDDL stripes and straps must fail
    ctrl_in = run_dir / "control_in"
    ctrl_in.mkdir()
    cut = cut_vddl_stripes(gds, ctrl_in / f"{TOP}_nostripes.gds")
    ctrl = None
    if cut:
        cres = signoff_lvs.run_lvs(ctrl_in / f"{TOP}_nostripes.gds", ref, TOP, run_dir / "control_no_vddl_stripes")
        cdir = Path(cres["run_dir"])
        ctrl = judge.judge_lvs(_read(cdir / f"{TOP}_nostripes.log"),
                               _read(cdir / f"{TOP}_nostripes_extracted.cir"), TOP, expected)
    reasons = list(r["reasons"])
    circuits = lvs_circuit_status(run / f"{gds.stem}.lvsdb")
    bad = {k: v for k, v in circuits.items() if v not in ("Match", "Skipped")}
    if bad:
        reasons.append(f"LVS circuits not matching: {bad}")
    for cell, n in cdl_rows.items():
        if n == 0:
            reasons.append(f"LVS netlist: no instance of row cell {cell}")
    if ctrl is None:
        reasons.append("control: no VDDL stripe found to cut in the merged GDS")
    elif ctrl["pass"]:
        reasons.append("control (VDDL stripes and straps cut) passed LVS: LVS does not see the VDDL connection")
    part = {"pass": not reasons, "match": r["match"], "shifters": r["shifters"], "expected": expected,
            "top_ports": r["top_ports"], "circuits": circuits, "control_stripes_cut": cut, "cdl_row_cells": cdl_rows,
            "control_failed_as_expected": bool(ctrl and not ctrl["pass"]), "exit_code": res["exit_code"],
            "deck": "run_lvs.py (kit), --run_mode=deep"}
    return _write("lvs", {**r, "pass": not reasons, "reasons": reasons, "exit_code": res["exit_code"],
                          "runtime_s": res["seconds"], "views": c.view_info(), "circuits": circuits,
                          "control_stripes_cut": cut, "control_failed_as_expected": bool(ctrl and not ctrl["pass"]),
                          "control_reasons": ctrl["reasons"] if ctrl else None,
                          "log": str(run / f"{gds.stem}.log"), "command": res["command"], "record_part": part}, c)


def lvs_circuit_status(lvsdb: Path) -> dict[str, str]:
    """Per-circuit verdict of a KLayout LVS database (layout name -> Match/NoMatch/Skipped/...), to tell a
    block-level mismatch from one inside a cell."""
    if not lvsdb.exists():
        return {}
    import klayout.db as db  # noqa: PLC0415

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    out = {}
    for cp in lvs.xref().each_circuit_pair():
        a, b = cp.first(), cp.second()
        out[(a or b).name] = str(cp.status()).split(".")[-1]
    return out


def cut_vddl_stripes(gds: Path, out: Path) -> int:
    """Copy of `gds` without the VDDL grid drawn in the top cell: the Metal3 stripes (height = spec
    vddl_m3 width, longer than 10 rows) and the Metal4 straps (width = spec vddl_m4 width, taller than 10
    rows). Both go: a shifter under a strap also meets it through a Via3 onto its own Metal3 pin.
    Returns the number of shapes removed."""
    import klayout.db as db  # noqa: PLC0415

    st = spec.load_spec()["pdn"]["stripes"]
    w3, w4 = st["vddl_m3"]["width"], st["vddl_m4"]["width"]
    long_ = 10 * 7.56
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    if top is None:
        return 0
    n = 0
    for (lay, dt), pick in (((30, 0), lambda b: abs(b.height() - w3) < 1e-6 and b.width() > long_),
                            ((50, 0), lambda b: abs(b.width() - w4) < 1e-6 and b.height() > long_)):
        li = ly.find_layer(lay, dt)
        if li is None:
            continue
        gone = [sh for sh in top.shapes(li).each()   # the writer draws stripes as paths (or boxes)
                if (sh.is_box() or sh.is_path()) and pick(sh.dbbox())]
        for sh in gone:
            top.shapes(li).erase(sh)
        n += len(gone)
    ly.write(str(out))
    return n


def run_vddl_check(odb: Path, out_dir: Path, tag: str, cells: list[str]) -> dict:
    env = _env()
    env.update({"KULS_ODB": str(odb), "KULS_LS_MASTERS": " ".join(cells), "KULS_SUPPLY": "VDDL",
                "KULS_ERR": str(out_dir / f"vddl_psm_{tag}.rpt"), "KULS_LO_PORTS": "in_lo*"})
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(Path(__file__).with_name("vddl_check.tcl"))],
                       cwd=out_dir, env=env, capture_output=True, text=True)
    (out_dir / f"vddl_{tag}.log").write_text(p.stdout + p.stderr)
    facts = judge.parse_vddl(p.stdout)
    if p.returncode != 0:
        facts.setdefault("errors", []).append(f"openroad exited {p.returncode}: {p.stderr.strip()[-300:]}")
    return facts


def step_vddl(c: Ctx) -> bool:
    """(d) on 6_final.odb: pin-on-stripe geometry + PSM connectivity for every shifter, and the low-domain
    input nets reach only shifter data pins (judge.judge_vddl). Then a control: the same check on a copy
    with one shifter moved 0.42 um up (its VDDL pins off the stripes) must fail, else the step fails."""
    odb = c.res / "6_final.odb"
    out = BUILD / "vddl"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    if not odb.exists():
        return _write("vddl", {"pass": False, "reasons": [f"no {odb}"]}, c)
    r = judge.judge_vddl(run_vddl_check(odb, out, "final", c.cells), c.n, c.cells, require_lo_nets=True)
    bad = out / "control_displaced.odb"
    tcl = out / "displace.tcl"
    tcl.write_text(f"read_db {{{odb}}}\nset b [ord::get_db_block]\nset i [$b findInst u_ls0]\n"
                   "set l [$i getLocation]\n$i setPlacementStatus PLACED\n"
                   "$i setLocation [lindex $l 0] [expr {[lindex $l 1] + 420}]\n"
                   f"write_db {{{bad}}}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=out, env=_env(),
                   capture_output=True, text=True)
    ctrl = (judge.judge_vddl(run_vddl_check(bad, out, "control", c.cells), c.n, c.cells, require_lo_nets=True)
            if bad.exists() else None)
    reasons = list(r["reasons"])
    if ctrl is None:
        reasons.append("control odb not written")
    elif ctrl["pass"]:
        reasons.append("control (u_ls0 moved off the VDDL stripe) passed: the check does not discriminate")
    part = {"pass": not reasons, "psm_connected": r["psm_connected"], "instances": r["instances"],
            "lo_nets": r["lo_nets"], "control_failed_as_expected": bool(ctrl and not ctrl["pass"])}
    return _write("vddl", {**r, "pass": not reasons, "reasons": reasons, "record_part": part,
                           "control_failed_as_expected": bool(ctrl and not ctrl["pass"]),
                           "control_reasons": ctrl["reasons"] if ctrl else None,
                           "method": "odb: each shifter's VDDL iterm on net VDDL and >=1 of its Metal3 VDDL pin "
                                     "rects on a VDDL special-wire stripe; PSM check_power_grid -net VDDL; every "
                                     "in_lo port drives one shifter A pin only; control with a displaced shifter "
                                     "must fail. LVS (step lvs) shows each shifter's VDDL pin on the VDDL port, "
                                     "with a control GDS whose VDDL stripes/straps are cut that must fail."}, c)


def step_record(c: Ctx) -> bool:
    """reports/results/block_lsbus4.json (commit it) from this run's step results: the cells and their views,
    the timing facts (flow logs, Liberty headers, SDC as the flow wrote it, OpenSTA, flow metrics), which cell
    sits where, and the route / kit DRC / kit LVS / VDDL verdicts with their figures. Every part must carry the
    SHA-256 of the current 6_final.gds (a result of an earlier run is refused); the record is written even when
    a part failed its judge (tests/cases/block holds such records), never with a part missing or stale."""
    sha = c.gds_sha()
    reasons, parts = [], {}
    if sha is None:
        return _write("record", {"pass": False, "reasons": [f"no {c.res / '6_final.gds'}: nothing to record"]}, c)
    for step in RECORD_PARTS:
        try:
            res = json.loads((RESULTS / f"block_{step}.json").read_text())
        except (OSError, ValueError):
            reasons.append(f"no result of step {step}")
            continue
        if res.get("final_gds_sha256") != sha or "record_part" not in res:
            reasons.append(f"step {step}: result is not of this run's 6_final.gds (run it again)")
            continue
        parts[step] = res["record_part"]
    if reasons:
        return _write("record", {"pass": False, "reasons": reasons}, c)
    timing = parts.pop("timing")
    record = {"schema": readback.SCHEMA, "block": NICK, "written_by": "make block (kuls.block.run step record)",
              "cells": c.cells, "view_libs": c.view_libs(),
              "views": {cell: {k: readback.norm(p) for k, p in v.items()} for cell, v in c.all_views.items()},
              **timing, "placement": parts.pop("placement"), "signoff": parts}
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return _write("record", {"pass": True, "record": str(RECORD), "reasons": []}, c)


FUNCS = {"spec": step_spec, "flow": step_flow, "corners": step_corners, "placement": step_placement,
         "timing": step_timing, "route": step_route, "drc": step_drc, "lvs": step_lvs, "vddl": step_vddl,
         "record": step_record}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuls.block.run")
    ap.add_argument("steps", nargs="+", choices=(*STEPS, "all"))
    ap.add_argument("--num-cores", default=os.environ.get("NUM_CORES", "2"))
    a = ap.parse_args(argv)
    steps = STEPS if "all" in a.steps else a.steps
    try:
        c = Ctx(a)
    except views.MissingViews as e:
        # no stand-in: every requested step fails, naming the missing files
        for s in steps:
            _write(s, {"pass": False, "reasons": [f"missing view: {cell} {key} {path}" for cell, key, path in e.missing]})
        print(f"[block] FAIL: {e}", file=sys.stderr, flush=True)
        return 1
    print(f"[block] cells: {c.cells}; views: {json.dumps(c.view_info())}", flush=True)
    ok = True
    t0 = time.monotonic()
    for s in steps:
        ok = FUNCS[s](c) and ok
    print(f"[block] {'PASS' if ok else 'FAIL'} ({time.monotonic() - t0:.0f} s)", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
